v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* cmfb.sch  Switched-capacitor CMFB of the OTA
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Cs charged to VCMO less VBN in PH1 and laid across Cc in PH2, four matched switch pairs} -160 -300 0 0 0.3 0.3 {}
C {cmfb_caps.sym} 0 0 0 0 {name=xcaps}
C {lab_pin.sym} -100 0 0 0 {name=lc1 lab=OUTP}
C {lab_pin.sym} -100 20 0 0 {name=lc2 lab=OUTN}
C {lab_pin.sym} -100 40 0 0 {name=lc3 lab=CMC}
C {lab_pin.sym} -100 60 0 0 {name=lc4 lab=CSPT}
C {lab_pin.sym} -100 80 0 0 {name=lc5 lab=CSPB}
C {lab_pin.sym} -100 100 0 0 {name=lc6 lab=CSNT}
C {lab_pin.sym} -100 120 0 0 {name=lc7 lab=CSNB}
C {lab_pin.sym} -100 140 0 0 {name=lc8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN1A L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=CSPT}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=PH1}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=VCMO}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=MP1A L=0.15 W=1.26 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l13 lab=VCMO}
C {lab_pin.sym} 220 400 0 0 {name=l14 lab=PH1B}
C {lab_pin.sym} 260 430 0 1 {name=l15 lab=CSPT}
C {lab_pin.sym} 260 400 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MN1B L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l17 lab=CSNT}
C {lab_pin.sym} 460 400 0 0 {name=l18 lab=PH1}
C {lab_pin.sym} 500 430 0 1 {name=l19 lab=VCMO}
C {lab_pin.sym} 500 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MP1B L=0.15 W=1.26 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 370 0 1 {name=l21 lab=VCMO}
C {lab_pin.sym} 700 400 0 0 {name=l22 lab=PH1B}
C {lab_pin.sym} 740 430 0 1 {name=l23 lab=CSNT}
C {lab_pin.sym} 740 400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 400 0 0 {name=MN1D L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 940 400 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 980 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 980 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP1D L=0.15 W=1.26 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 430 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 400 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MN2A L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l33 lab=CSPB}
C {lab_pin.sym} -20 560 0 0 {name=l34 lab=PH1}
C {lab_pin.sym} 20 590 0 1 {name=l35 lab=VBN}
C {lab_pin.sym} 20 560 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 560 0 0 {name=MP2A L=0.15 W=4.2 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 530 0 1 {name=l37 lab=VBN}
C {lab_pin.sym} 220 560 0 0 {name=l38 lab=PH1B}
C {lab_pin.sym} 260 590 0 1 {name=l39 lab=CSPB}
C {lab_pin.sym} 260 560 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 560 0 0 {name=MN2B L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l41 lab=CSNB}
C {lab_pin.sym} 460 560 0 0 {name=l42 lab=PH1}
C {lab_pin.sym} 500 590 0 1 {name=l43 lab=VBN}
C {lab_pin.sym} 500 560 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 560 0 0 {name=MP2B L=0.15 W=4.2 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 530 0 1 {name=l45 lab=VBN}
C {lab_pin.sym} 700 560 0 0 {name=l46 lab=PH1B}
C {lab_pin.sym} 740 590 0 1 {name=l47 lab=CSNB}
C {lab_pin.sym} 740 560 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 560 0 0 {name=MN2D L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 940 560 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 980 590 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 980 560 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 560 0 0 {name=MP2D L=0.15 W=4.2 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1180 560 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1220 590 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 560 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN3A L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l57 lab=CSPT}
C {lab_pin.sym} -20 720 0 0 {name=l58 lab=PH2}
C {lab_pin.sym} 20 750 0 1 {name=l59 lab=OUTP}
C {lab_pin.sym} 20 720 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 720 0 0 {name=MP3A L=0.15 W=1.26 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 690 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 220 720 0 0 {name=l62 lab=PH2B}
C {lab_pin.sym} 260 750 0 1 {name=l63 lab=CSPT}
C {lab_pin.sym} 260 720 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 720 0 0 {name=MN3B L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 690 0 1 {name=l65 lab=CSNT}
C {lab_pin.sym} 460 720 0 0 {name=l66 lab=PH2}
C {lab_pin.sym} 500 750 0 1 {name=l67 lab=OUTN}
C {lab_pin.sym} 500 720 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MP3B L=0.15 W=1.26 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 0 1 {name=l69 lab=OUTN}
C {lab_pin.sym} 700 720 0 0 {name=l70 lab=PH2B}
C {lab_pin.sym} 740 750 0 1 {name=l71 lab=CSNT}
C {lab_pin.sym} 740 720 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=MN3D L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 940 720 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 980 750 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 980 720 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MP3D L=0.15 W=1.26 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1180 720 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1220 750 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1220 720 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MN4A L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l81 lab=CSPB}
C {lab_pin.sym} -20 880 0 0 {name=l82 lab=PH2}
C {lab_pin.sym} 20 910 0 1 {name=l83 lab=CMC}
C {lab_pin.sym} 20 880 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 880 0 0 {name=MP4A L=0.15 W=4.2 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 850 0 1 {name=l85 lab=CMC}
C {lab_pin.sym} 220 880 0 0 {name=l86 lab=PH2B}
C {lab_pin.sym} 260 910 0 1 {name=l87 lab=CSPB}
C {lab_pin.sym} 260 880 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 880 0 0 {name=MN4B L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 850 0 1 {name=l89 lab=CSNB}
C {lab_pin.sym} 460 880 0 0 {name=l90 lab=PH2}
C {lab_pin.sym} 500 910 0 1 {name=l91 lab=CMC}
C {lab_pin.sym} 500 880 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 880 0 0 {name=MP4B L=0.15 W=4.2 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 0 1 {name=l93 lab=CMC}
C {lab_pin.sym} 700 880 0 0 {name=l94 lab=PH2B}
C {lab_pin.sym} 740 910 0 1 {name=l95 lab=CSNB}
C {lab_pin.sym} 740 880 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=MN4D L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 940 880 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 980 910 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 980 880 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=MP4D L=0.15 W=4.2 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 850 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1220 910 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1220 880 0 1 {name=l104 lab=VDD}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -300 -240 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -300 -220 0 0 {name=p3 lab=CMC}
C {iopin.sym} -300 -200 0 0 {name=p4 lab=VCMO}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=VBN}
C {iopin.sym} -300 -160 0 0 {name=p6 lab=PH1}
C {iopin.sym} -300 -140 0 0 {name=p7 lab=PH1B}
C {iopin.sym} -300 -120 0 0 {name=p8 lab=PH2}
C {iopin.sym} -300 -100 0 0 {name=p9 lab=PH2B}
C {iopin.sym} -300 -80 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -60 0 0 {name=p11 lab=VSS}
