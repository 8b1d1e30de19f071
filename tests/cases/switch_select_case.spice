* ----------------------------------------------------------------------------
* switch_select_case.spice  Extracted-style cell for the selection by nets
* ----------------------------------------------------------------------------
.subckt scase IN B0 B1 PH1D VDD VSS
X0 B0__label2xt0 gate__a_190_1054t6 IN__label1xt1 VSS__label0xt2 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 IN__label1xt3 gate__a_190_1054t1 B1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 VDD__label7xt2 gate__a_190_1054t7 top__w_n36_2232t1 top__w_n36_2232t0 sky130_fd_pr__pfet_01v8 w=2 l=0.3
X3 B1 PH1D__label6xt0 IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 B0 gateb__a_12_40t0 IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 bottom gate inner VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 top bottom__a_238_4823t2 sky130_fd_pr__cap_mim_m3_1 l=14 w=14
R0 gate__a_190_1054t6 gate__a_190_1054t1 12.5
C0 gate__a_190_1054t7 VSS 0.91f
.ends
