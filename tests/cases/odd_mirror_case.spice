* ----------------------------------------------------------------------------
* odd_mirror_case.spice  Mirror of one unit against two groups of seven
* ----------------------------------------------------------------------------
.subckt odd_mirror_case VBN VBC CMC OUTP OUTN FP FN VSS
*.PININFO VBN:B VBC:B CMC:B OUTP:B OUTN:B FP:B FN:B VSS:B
XMCR VBN VBC XR VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=1
XMR XR VBN VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=2 m=1
XMPC OUTP VBC FP VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=7
XMP FP CMC VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=2 m=7
XMNC OUTN VBC FN VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=7
XMN FN CMC VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=2 m=7
XMDC VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2 m=2
XMD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=6 nf=2 m=2
.ends
