* ----------------------------------------------------------------------------
* bootstrap_case.spice  Bootstrapped switch in the form xschem writes, for tests
* ----------------------------------------------------------------------------
.subckt bootstrap_case IN B0 B1 B2 B3 PH1D VDD VSS
*.PININFO IN:B B0:B B1:B B2:B B3:B PH1D:B VDD:B VSS:B
XMPI PH1DB PH1D VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMNI PH1DB PH1D VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPJ PH1DD PH1DB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMNJ PH1DD PH1DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPC TOP GATE VDD TOP sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 m=1
XMPX PASS GATE TOP TOP sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPG GATE PASS TOP TOP sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 m=1
XMNX PASS PH1DD BOTTOM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNH PASS GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMNB BOTTOM PH1DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 m=1
XMNT BOTTOM GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XMNP GATE VDD GUARD VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMND GUARD PH1DB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMS0 B0 GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMS1 B1 GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMS2 B2 GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XMS3 B3 GATE IN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XCB TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
