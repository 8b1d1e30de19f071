* ----------------------------------------------------------------------------
* passive_case.spice  MIM units and resistors matched by their nets, for tests
* ----------------------------------------------------------------------------
.subckt passive_case T A B C R1 R2 R3 VSS
*.PININFO T:B A:B B:B C:B R1:B R2:B R3:B VSS:B
XCA T A sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCB T B sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XCC T C sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2
XCD VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=4
XRA R1 R2 VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRB R3 R2 VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRD VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=2
XMT T R1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
