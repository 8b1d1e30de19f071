* ----------------------------------------------------------------------------
* row_case.spice  Row of four groups and unmatched devices, for tests
* ----------------------------------------------------------------------------
.subckt row_case DA DB DC DE DS GA GS S VSS
*.PININFO DA:B DB:B DC:B DE:B DS:B GA:B GS:B S:B VSS:B
XMA DA GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=2
XMB DB GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=2
XMC DC GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=2
XME DE GA S VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=2
XMD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=2 m=2
XMS DS GS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 m=2
XMSD VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 m=2
XMP YP GS VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=2 m=1
XML VDD GS YL VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.84 nf=2 m=1
XMLD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=2 m=2
.ends
