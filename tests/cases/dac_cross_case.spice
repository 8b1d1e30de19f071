* ----------------------------------------------------------------------------
* dac_cross_case.spice  DAC array with BP1 coupled to XN, for tests
* ----------------------------------------------------------------------------
.subckt dac_array XP XN SP SN FP FN BP0 BP1 BP2 BP3 BN0 BN1 BN2 BN3 VSS
*.PININFO XP:B XN:B SP:B SN:B FP:B FN:B BP0:B BP1:B BP2:B BP3:B BN0:B BN1:B BN2:B BN3:B VSS:B
XCP0 XP BP0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCP1 XP BP1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCP2 XP BP2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCP3 XP BP3 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCN0 XN BN0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCN1 XN BN1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCN2 XN BN2 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCN3 XN BN3 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=1
XCIP SP FP sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=5
XCIN SN FN sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=5
XCD VSS VSS sky130_fd_pr__cap_mim_m3_1 W=8 L=8 m=22
CX1 BP1 XN 2f
.ends
