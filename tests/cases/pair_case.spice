* ----------------------------------------------------------------------------
* pair_case.spice  Pair netlist in the form xschem writes, for tests
* ----------------------------------------------------------------------------
.subckt pair_case DA DB GA GB S VSS
*.PININFO DA:B DB:B GA:B GB:B S:B VSS:B
XMA DA GA S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=2
XMB DB GB S VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=2
XMD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 m=2
.ends
