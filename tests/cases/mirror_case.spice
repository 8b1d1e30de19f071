* ----------------------------------------------------------------------------
* mirror_case.spice  Mirror netlist in the form xschem writes, for tests
* ----------------------------------------------------------------------------
.subckt mirror_case IIN IOUT VBC VSS
*.PININFO IIN:B IOUT:B VBC:B VSS:B
XMR XR IIN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=2 m=2
XMO XO IIN VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=2 m=4
XMD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=2 m=2
XMCR IIN VBC XR VSS sky130_fd_pr__nfet_01v8 L=1.5 W=2 nf=2 m=2
XMCO IOUT VBC XO VSS sky130_fd_pr__nfet_01v8 L=1.5 W=2 nf=2 m=4
XMDC VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=2 nf=2 m=2
.ends
