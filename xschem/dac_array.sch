v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC and integration capacitors of the first integrator, one common-centroid array} -160 -260 0 0 0.3 0.3 {}
T {N_i integration units per half: MF of CIP and CIN} -160 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CP0 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=XP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=BP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CP1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l3 sig_type=std_logic lab=XP}
C {lab_pin.sym} 160 30 0 1 {name=l4 sig_type=std_logic lab=BP1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CP2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=XP}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=BP2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CP3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=XP}
C {lab_pin.sym} 480 30 0 1 {name=l8 sig_type=std_logic lab=BP3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CN0 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l9 sig_type=std_logic lab=XN}
C {lab_pin.sym} 640 30 0 1 {name=l10 sig_type=std_logic lab=BN0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CN1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l11 sig_type=std_logic lab=XN}
C {lab_pin.sym} 800 30 0 1 {name=l12 sig_type=std_logic lab=BN1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CN2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 130 0 1 {name=l13 sig_type=std_logic lab=XN}
C {lab_pin.sym} 0 190 0 1 {name=l14 sig_type=std_logic lab=BN2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 160 0 0 {name=CN3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 130 0 1 {name=l15 sig_type=std_logic lab=XN}
C {lab_pin.sym} 160 190 0 1 {name=l16 sig_type=std_logic lab=BN3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 160 0 0 {name=CIP model=cap_mim_m3_1 W=8 L=8 MF=8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 1 {name=l17 sig_type=std_logic lab=SP}
C {lab_pin.sym} 320 190 0 1 {name=l18 sig_type=std_logic lab=FP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 160 0 0 {name=CIN model=cap_mim_m3_1 W=8 L=8 MF=8 spiceprefix=X}
C {lab_pin.sym} 480 130 0 1 {name=l19 sig_type=std_logic lab=SN}
C {lab_pin.sym} 480 190 0 1 {name=l20 sig_type=std_logic lab=FN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 160 0 0 {name=CD model=cap_mim_m3_1 W=8 L=8 MF=32 spiceprefix=X}
C {lab_pin.sym} 640 130 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 190 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -180 0 0 {name=p1 lab=XP}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=XN}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=SP}
C {iopin.sym} -200 -120 0 0 {name=p4 lab=SN}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=FP}
C {iopin.sym} -200 -80 0 0 {name=p6 lab=FN}
C {iopin.sym} -200 -60 0 0 {name=p7 lab=BP0}
C {iopin.sym} -200 -40 0 0 {name=p8 lab=BP1}
C {iopin.sym} -200 -20 0 0 {name=p9 lab=BP2}
C {iopin.sym} -200 0 0 0 {name=p10 lab=BP3}
C {iopin.sym} -200 20 0 0 {name=p11 lab=BN0}
C {iopin.sym} -200 40 0 0 {name=p12 lab=BN1}
C {iopin.sym} -200 60 0 0 {name=p13 lab=BN2}
C {iopin.sym} -200 80 0 0 {name=p14 lab=BN3}
C {iopin.sym} -200 100 0 0 {name=p15 lab=VSS}
