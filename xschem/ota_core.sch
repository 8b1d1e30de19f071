v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA core: PMOS input pair, NMOS sinks driven by CMC} -120 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -740 0 0 {name=MPR L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -740 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -740 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MPCR L=2 W=96 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -640 0 0 {name=l3 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 20 -770 20 -820 {}
C {lab_pin.sym} 20 -690 0 1 {name=l5 sig_type=std_logic lab=XPR}
N 20 -710 20 -690 {}
N 20 -690 20 -670 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -740 0 0 {name=MPT L=2 W=16 nf=2 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 240 -740 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 280 -740 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -640 0 0 {name=MPTC L=2 W=96 nf=2 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 240 -640 0 0 {name=l8 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 280 -640 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 280 -770 280 -820 {}
C {lab_pin.sym} 280 -690 0 1 {name=l10 sig_type=std_logic lab=XPT}
N 280 -710 280 -690 {}
N 280 -690 280 -670 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -740 0 0 {name=MPN L=2 W=16 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -740 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 640 -740 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -640 0 0 {name=MPNC L=2 W=96 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 600 -640 0 0 {name=l13 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 640 -640 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 640 -770 640 -820 {}
C {lab_pin.sym} 640 -690 0 1 {name=l15 sig_type=std_logic lab=XPN}
N 640 -710 640 -690 {}
N 640 -690 640 -670 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -740 0 0 {name=MPP L=2 W=16 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -740 0 0 {name=l16 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 -740 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -640 0 0 {name=MPPC L=2 W=96 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -640 0 0 {name=l18 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 920 -640 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 920 -770 920 -820 {}
C {lab_pin.sym} 920 -690 0 1 {name=l20 sig_type=std_logic lab=XPP}
N 920 -710 920 -690 {}
N 920 -690 920 -670 {}
N -100 -820 20 -820 {}
N 20 -820 280 -820 {}
N 280 -820 640 -820 {}
N 640 -820 920 -820 {}
C {lab_pin.sym} -100 -820 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -610 0 1 {name=l22 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -460 0 0 {name=MIP L=2 W=16 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 360 -460 0 0 {name=l23 sig_type=std_logic lab=INP}
C {lab_pin.sym} 400 -460 0 1 {name=l24 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -460 0 0 {name=MIN L=2 W=16 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -460 0 0 {name=l25 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 -460 0 1 {name=l26 sig_type=std_logic lab=TAIL}
N 280 -610 280 -520 {}
N 280 -520 400 -520 {}
N 400 -520 520 -520 {}
N 400 -520 400 -490 {}
N 520 -520 520 -490 {}
C {lab_pin.sym} 280 -540 0 1 {name=l27 sig_type=std_logic lab=TAIL}
N 280 -540 280 -541 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNCR L=1.5 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l28 sig_type=std_logic lab=VBCN}
C {lab_pin.sym} 20 -300 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MNR L=4 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -180 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -180 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -255 0 1 {name=l32 sig_type=std_logic lab=XNR}
N 20 -270 20 -255 {}
N 20 -255 20 -240 {}
C {lab_pin.sym} 20 -225 0 1 {name=l33 sig_type=std_logic lab=XNR}
N 20 -240 20 -225 {}
N 20 -225 20 -210 {}
N 20 -150 20 -80 {}
C {lab_pin.sym} 20 -330 0 1 {name=l34 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 620 -300 0 0 {name=MNNC L=1.5 W=5 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -300 0 0 {name=l35 sig_type=std_logic lab=VBCN}
C {lab_pin.sym} 640 -300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -180 0 0 {name=MNN L=4 W=12 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 -180 0 0 {name=l37 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 640 -180 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -255 0 1 {name=l39 sig_type=std_logic lab=FN}
N 640 -270 640 -255 {}
N 640 -255 640 -240 {}
C {lab_pin.sym} 640 -225 0 1 {name=l40 sig_type=std_logic lab=FN}
N 640 -240 640 -225 {}
N 640 -225 640 -210 {}
N 640 -150 640 -80 {}
N 640 -610 640 -330 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MNPC L=1.5 W=5 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l41 sig_type=std_logic lab=VBCN}
C {lab_pin.sym} 920 -300 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -180 0 0 {name=MNP L=4 W=12 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -180 0 0 {name=l43 sig_type=std_logic lab=CMC}
C {lab_pin.sym} 920 -180 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -255 0 1 {name=l45 sig_type=std_logic lab=FP}
N 920 -270 920 -255 {}
N 920 -255 920 -240 {}
C {lab_pin.sym} 920 -225 0 1 {name=l46 sig_type=std_logic lab=FP}
N 920 -240 920 -225 {}
N 920 -225 920 -210 {}
N 920 -150 920 -80 {}
N 920 -610 920 -330 {}
N -100 -80 20 -80 {}
N 20 -80 640 -80 {}
N 640 -80 920 -80 {}
C {lab_pin.sym} -100 -80 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -480 0 1 {name=l48 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 -480 0 1 {name=l49 sig_type=std_logic lab=OUTP}
N 400 -430 400 -240 {}
N 400 -240 640 -240 {}
N 520 -430 520 -400 {}
N 520 -400 1000 -400 {}
N 1000 -400 1000 -240 {}
N 1000 -240 920 -240 {}
C {lab_pin.sym} 400 -300 0 1 {name=l50 sig_type=std_logic lab=FN}
C {lab_pin.sym} 1000 -320 0 1 {name=l51 sig_type=std_logic lab=FP}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -740 0 0 {name=MPD L=2 W=16 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -740 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -740 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -770 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -710 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -640 0 0 {name=MPDC L=2 W=96 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -640 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -640 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -670 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 -610 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 -460 0 0 {name=MID L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -460 0 0 {name=l60 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1260 -460 0 1 {name=l61 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1260 -490 0 1 {name=l62 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1260 -430 0 1 {name=l63 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=MNDC L=1.5 W=5 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -300 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -300 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -330 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -270 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -180 0 0 {name=MND L=4 W=12 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -180 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -210 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -150 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {row-end dummies} 1180 -820 0 0 0.25 0.25 {}
C {iopin.sym} -420 -760 0 0 {name=p1 lab=INP}
C {iopin.sym} -420 -740 0 0 {name=p2 lab=INN}
C {iopin.sym} -420 -720 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -420 -700 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -420 -680 0 0 {name=p5 lab=CMC}
C {iopin.sym} -420 -660 0 0 {name=p6 lab=VBP}
C {iopin.sym} -420 -640 0 0 {name=p7 lab=VBN}
C {iopin.sym} -420 -620 0 0 {name=p8 lab=VBCP}
C {iopin.sym} -420 -600 0 0 {name=p9 lab=VBCN}
C {iopin.sym} -420 -580 0 0 {name=p10 lab=VDD}
C {iopin.sym} -420 -560 0 0 {name=p11 lab=VSS}
