v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* cmfb_caps.sch  Capacitors of the switched-capacitor CMFB
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Cc to CMC on each output, never switched, and the switched Cs, ABaabA in one row} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CCP model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=CCN model=cap_mim_m3_1 W=4 L=4 MF=2 spiceprefix=X}
C {lab_pin.sym} 160 -30 0 1 {name=l3 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 160 30 0 1 {name=l4 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CSP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=CSPT}
C {lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=CSPB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=CSN model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 1 {name=l7 sig_type=std_logic lab=CSNT}
C {lab_pin.sym} 480 30 0 1 {name=l8 sig_type=std_logic lab=CSNB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CD model=cap_mim_m3_1 W=4 L=4 MF=18 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -200 -160 0 0 {name=p3 lab=CMC}
C {iopin.sym} -200 -140 0 0 {name=p4 lab=CSPT}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=CSPB}
C {iopin.sym} -200 -100 0 0 {name=p6 lab=CSNT}
C {iopin.sym} -200 -80 0 0 {name=p7 lab=CSNB}
C {iopin.sym} -200 -60 0 0 {name=p8 lab=VSS}
