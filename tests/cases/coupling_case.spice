* ----------------------------------------------------------------------------
* coupling_case.spice  Hand-made extracted bootstrap for the coupling reader
* ----------------------------------------------------------------------------
.subckt bootstrap IN B0__label2 B1 B2 B3 PH1D VDD VSS
X1 B0__label2 gate__a_1t0 IN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 gate__a_1t0 B0__label2 20a
Cw1 B0__label2 gate__a_1n2 5e-18
Cw2 gate__a_1t0 VSS__label0 1.5f
Cw3 VSS gate__a_1n2
+ 0.5f
Cw4 gate__a_1t0 top__w_1 0.25f
Cw5 top__w_1 VSS 3f
Cw6 gate__a_1t0 gate__a_1n2 1f
.ends
