v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* mim_pair4.sch  MIM array, differential pair of 4 um units
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Differential pair of groups of 4 um MIM units, AbAb over BaBa} -160 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CAP model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=AP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CAN model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l3 sig_type=std_logic lab=TN}
C {lab_pin.sym} 160 30 0 1 {name=l4 sig_type=std_logic lab=AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CBP model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=TP}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CBN model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=TN}
C {lab_pin.sym} 480 30 0 1 {name=l8 sig_type=std_logic lab=BN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=16 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=TP}
C {iopin.sym} -200 -140 0 0 {name=p2 lab=TN}
C {iopin.sym} -200 -120 0 0 {name=p3 lab=AP}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=AN}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=BP}
C {iopin.sym} -200 -60 0 0 {name=p6 lab=BN}
C {iopin.sym} -200 -40 0 0 {name=p7 lab=VSS}
