v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias, replica cascode bias and start-up} -120 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -820 0 0 {name=MQR L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -820 0 0 {name=l1 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 -820 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -720 0 0 {name=MQCR L=2 W=48 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -720 0 0 {name=l3 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 20 -720 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 20 -850 20 -900 {}
C {lab_pin.sym} 20 -770 0 1 {name=l5 sig_type=std_logic lab=XQR}
N 20 -790 20 -770 {}
N 20 -770 20 -750 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -820 0 0 {name=MQ1 L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -820 0 0 {name=l6 sig_type=std_logic lab=PB}
C {lab_pin.sym} 260 -820 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -720 0 0 {name=MQ1C L=2 W=48 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -720 0 0 {name=l8 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 260 -720 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 260 -850 260 -900 {}
C {lab_pin.sym} 260 -770 0 1 {name=l10 sig_type=std_logic lab=XQ1}
N 260 -790 260 -770 {}
N 260 -770 260 -750 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -820 0 0 {name=MQ2 L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 -820 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -820 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -720 0 0 {name=MQ2C L=2 W=48 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 460 -720 0 0 {name=l13 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 500 -720 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 500 -850 500 -900 {}
C {lab_pin.sym} 500 -770 0 1 {name=l15 sig_type=std_logic lab=XQ2}
N 500 -790 500 -770 {}
N 500 -770 500 -750 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -820 0 0 {name=MQ3 L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -820 0 0 {name=l16 sig_type=std_logic lab=PB}
C {lab_pin.sym} 740 -820 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -720 0 0 {name=MQ3C L=2 W=48 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 -720 0 0 {name=l18 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 740 -720 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 740 -850 740 -900 {}
C {lab_pin.sym} 740 -770 0 1 {name=l20 sig_type=std_logic lab=XQ3}
N 740 -790 740 -770 {}
N 740 -770 740 -750 {}
N -100 -900 20 -900 {}
N 20 -900 260 -900 {}
N 260 -900 500 -900 {}
N 500 -900 740 -900 {}
N 740 -900 980 -900 {}
N 980 -900 1460 -900 {}
C {lab_pin.sym} -100 -900 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MB2 L=2 W=1 nf=2 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 -200 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 20 -690 20 -450 {}
N 20 -450 20 -230 {}
C {lab_pin.sym} 20 -450 0 1 {name=l24 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 240 -200 0 0 {name=MB1 L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} 260 -200 0 1 {name=l26 sig_type=std_logic lab=VSS}
N 260 -690 260 -450 {}
N 260 -450 260 -230 {}
C {lab_pin.sym} 260 -450 0 1 {name=l27 sig_type=std_logic lab=NB}
N 260 -170 260 400 {}
C {sky130_fd_pr/res_high_po.sym} 20 -100 0 0 {name=RS0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -100 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 20 -20 0 0 {name=RS1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -20 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -150 0 1 {name=l30 sig_type=std_logic lab=RS}
N 20 -170 20 -150 {}
N 20 -150 20 -130 {}
C {lab_pin.sym} 20 -60 0 1 {name=l31 sig_type=std_logic lab=RS_1}
N 20 -70 20 -60 {}
N 20 -60 20 -50 {}
N 20 10 20 400 {}
C {lab_pin.sym} 500 -690 0 1 {name=l32 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MRN L=1.5 W=5 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -400 0 0 {name=l33 sig_type=std_logic lab=VBCN}
C {lab_pin.sym} 740 -400 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 740 -690 740 -550 {}
N 740 -550 740 -430 {}
C {lab_pin.sym} 740 -550 0 1 {name=l35 sig_type=std_logic lab=VBCN}
C {sky130_fd_pr/res_high_po.sym} 740 -300 0 0 {name=RBN0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -300 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -350 0 1 {name=l37 sig_type=std_logic lab=YN}
N 740 -370 740 -350 {}
N 740 -350 740 -330 {}
C {sky130_fd_pr/res_high_po.sym} 740 -220 0 0 {name=RBN1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -220 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -260 0 1 {name=l39 sig_type=std_logic lab=RBN_1}
N 740 -270 740 -260 {}
N 740 -260 740 -250 {}
C {sky130_fd_pr/res_high_po.sym} 740 -140 0 0 {name=RBN2 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -140 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -180 0 1 {name=l41 sig_type=std_logic lab=RBN_2}
N 740 -190 740 -180 {}
N 740 -180 740 -170 {}
C {sky130_fd_pr/res_high_po.sym} 740 -60 0 0 {name=RBN3 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -60 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -100 0 1 {name=l43 sig_type=std_logic lab=RBN_3}
N 740 -110 740 -100 {}
N 740 -100 740 -90 {}
C {sky130_fd_pr/res_high_po.sym} 740 20 0 0 {name=RBN4 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 20 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -20 0 1 {name=l45 sig_type=std_logic lab=RBN_4}
N 740 -30 740 -20 {}
N 740 -20 740 -10 {}
N 740 50 740 400 {}
C {sky130_fd_pr/res_high_po.sym} 980 -820 0 0 {name=RBP0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -820 0 0 {name=l46 sig_type=std_logic lab=VSS}
N 980 -900 980 -850 {}
C {sky130_fd_pr/res_high_po.sym} 980 -740 0 0 {name=RBP1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -740 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -780 0 1 {name=l48 sig_type=std_logic lab=RBP_1}
N 980 -790 980 -780 {}
N 980 -780 980 -770 {}
C {sky130_fd_pr/res_high_po.sym} 980 -660 0 0 {name=RBP2 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -660 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -700 0 1 {name=l50 sig_type=std_logic lab=RBP_2}
N 980 -710 980 -700 {}
N 980 -700 980 -690 {}
C {sky130_fd_pr/res_high_po.sym} 980 -580 0 0 {name=RBP3 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -580 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -620 0 1 {name=l52 sig_type=std_logic lab=RBP_3}
N 980 -630 980 -620 {}
N 980 -620 980 -610 {}
C {sky130_fd_pr/res_high_po.sym} 980 -500 0 0 {name=RBP4 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 -500 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -540 0 1 {name=l54 sig_type=std_logic lab=RBP_4}
N 980 -550 980 -540 {}
N 980 -540 980 -530 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -350 0 0 {name=MRP L=2 W=48 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 -350 0 0 {name=l55 sig_type=std_logic lab=VBCP}
C {lab_pin.sym} 980 -350 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -425 0 1 {name=l57 sig_type=std_logic lab=YP}
N 980 -470 980 -425 {}
N 980 -425 980 -380 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=MB4 L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -200 0 0 {name=l58 sig_type=std_logic lab=NB}
C {lab_pin.sym} 980 -200 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -275 0 1 {name=l60 sig_type=std_logic lab=VBCP}
N 980 -320 980 -275 {}
N 980 -275 980 -230 {}
N 980 -170 980 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MB3 L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -200 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 -200 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -230 0 1 {name=l63 sig_type=std_logic lab=VBP}
N 1220 -170 1220 400 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -500 0 0 {name=MS3 L=20 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -500 0 0 {name=l64 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1460 -500 0 1 {name=l65 sig_type=std_logic lab=VDD}
N 1460 -530 1460 -900 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -200 0 0 {name=MS2 L=1 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 0 {name=l66 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1460 -200 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 -385 0 1 {name=l68 sig_type=std_logic lab=SU}
N 1460 -470 1460 -385 {}
N 1460 -385 1460 -300 {}
N 1460 -300 1460 -230 {}
N 1460 -170 1460 400 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MS1 L=1 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1660 -200 0 0 {name=l69 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1700 -200 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -230 0 1 {name=l71 sig_type=std_logic lab=PB}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MS4 L=1 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -200 0 0 {name=l72 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1920 -200 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -230 0 1 {name=l74 sig_type=std_logic lab=VBCP}
N 1700 -170 1700 400 {}
N 1920 -170 1920 400 {}
N -100 400 20 400 {}
N 20 400 260 400 {}
N 260 400 740 400 {}
N 740 400 980 400 {}
N 980 400 1220 400 {}
N 1220 400 1460 400 {}
N 1460 400 1700 400 {}
N 1700 400 1920 400 {}
C {lab_pin.sym} -100 400 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {row-end dummies} 2140 -900 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -820 0 0 {name=MQD L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -820 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -820 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -850 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -790 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -720 0 0 {name=MQDC L=2 W=48 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -720 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -720 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -750 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -690 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -500 0 0 {name=MRD L=2 W=48 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 -500 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -500 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -530 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -470 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -350 0 0 {name=MSD L=1.5 W=5 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -350 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -350 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -380 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -320 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MBD L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -200 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -230 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -170 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2220 -60 0 0 {name=RD0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2200 -60 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -90 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 -30 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2220 40 0 0 {name=RD1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 2200 40 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 10 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 70 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {iopin.sym} -420 -860 0 0 {name=p1 lab=VBP}
C {iopin.sym} -420 -840 0 0 {name=p2 lab=VBN}
C {iopin.sym} -420 -820 0 0 {name=p3 lab=VBCP}
C {iopin.sym} -420 -800 0 0 {name=p4 lab=VBCN}
C {iopin.sym} -420 -780 0 0 {name=p5 lab=VDD}
C {iopin.sym} -420 -760 0 0 {name=p6 lab=VSS}
