* ----------------------------------------------------------------------------
* mim_case.spice  MIM array of two differential groups, for tests
* ----------------------------------------------------------------------------
.subckt mim_case TP TN AP AN BP BN VSS
*.PININFO TP:B TN:B AP:B AN:B BP:B BN:B VSS:B
XCAP TP AP sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2
XCAN TN AN sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2
XCBP TP BP sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2
XCBN TN BN sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=2
XCD VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=16
.ends
