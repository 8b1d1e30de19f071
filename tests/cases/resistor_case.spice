* ----------------------------------------------------------------------------
* resistor_case.spice  Resistor strings in the form xschem writes, for tests
* ----------------------------------------------------------------------------
.subckt resistor_case TOP MID OUT VSS
*.PININFO TOP:B MID:B OUT:B VSS:B
XRA0 RA_1 TOP VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRA1 MID RA_1 VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRB0 RB_1 MID VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRB1 RB_2 RB_1 VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRB2 OUT RB_2 VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRD0 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po W=0.69 L=4 mult=1 m=1
XMT TOP RB_1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
