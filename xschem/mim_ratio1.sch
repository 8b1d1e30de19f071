v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* mim_ratio1.sch  MIM array, ratio 1 of 6 um units
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Two groups of four 6 um MIM units on one top plate net, ABBA over BAAB} -160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA model=cap_mim_m3_1 W=6 L=6 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=T}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=A}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CB model=cap_mim_m3_1 W=6 L=6 MF=4 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l3 sig_type=std_logic lab=T}
C {lab_pin.sym} 160 30 0 1 {name=l4 sig_type=std_logic lab=B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CD model=cap_mim_m3_1 W=6 L=6 MF=16 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=T}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=A}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=B}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=VSS}
