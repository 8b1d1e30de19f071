* ----------------------------------------------------------------------------
* tgate_case.spice  Transmission-gate pair in the form xschem writes, for tests
* ----------------------------------------------------------------------------
.subckt tgate_case INA OUTA INB OUTB CLK CLKB VDD VSS
*.PININFO INA:B OUTA:B INB:B OUTB:B CLK:B CLKB:B VDD:B VSS:B
XMNA OUTA CLK INA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=2
XMPA INA CLKB OUTA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=2
XMNB OUTB CLK INB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=2
XMPB OUTB CLKB INB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=2
XMND VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=2 m=2
XMPD VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 m=2
.ends
