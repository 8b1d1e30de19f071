* ----------------------------------------------------------------------------
* lvt_mirror_case.spice  PMOS mirror with lvt cascodes, for tests
* ----------------------------------------------------------------------------
.subckt lvt_mirror_case IIN IOUT ITAP VG VBC VDD
*.PININFO IIN:B IOUT:B ITAP:B VG:B VBC:B VDD:B
XMR XR IIN VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=1
XMO XO VG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=2
XMT XT VG VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=2
XMD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=4 nf=2 m=2
XMCR IIN VBC XR VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=1
XMCO IOUT VBC XO VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=2
XMCT ITAP VBC XT VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=2
XMDC VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=2 m=2
.ends
