* ----------------------------------------------------------------------------
* voltage_case.spice  Hand-made cell for the device voltage check
* ----------------------------------------------------------------------------
.subckt vcase A B G1 G2 VDD VSS
XM1 A G1 MID VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 MID G2 B VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XR1 B VDD VSS sky130_fd_pr__res_high_po W=0.69 L=18 mult=1 m=1
.ends
