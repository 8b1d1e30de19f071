v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* bootstrap.sch  Bootstrapped input switches of one half
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Bootstrap: CB charged to VDD while PH1D is low, placed between IN and GATE while PH1D is high} -40 -620 0 0 0.3 0.3 {}
T {clock inverter} -40 -520 0 0 0.25 0.25 {}
T {charge, pass and hold} 260 -520 0 0 0.25 0.25 {}
T {gate discharge through MNP, whose gate at VDD shields MND} 860 -520 0 0 0.25 0.25 {}
T {input switches, one for each unit} 1160 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=PH1DB}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=PH1D}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=PH1DB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=PH1D}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPJ L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -370 0 1 {name=l63 lab=PH1DD}
C {lab_pin.sym} -320 -400 0 0 {name=l64 lab=PH1DB}
C {lab_pin.sym} -280 -430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -280 -400 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 -200 0 0 {name=MNJ L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l67 lab=PH1DD}
C {lab_pin.sym} -320 -200 0 0 {name=l68 lab=PH1DB}
C {lab_pin.sym} -280 -170 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} -280 -200 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPC L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 1 {name=l9 lab=TOP}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=GATE}
C {lab_pin.sym} 320 -430 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=TOP}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPX L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l13 lab=PASS}
C {lab_pin.sym} 580 -400 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 620 -430 0 1 {name=l15 lab=TOP}
C {lab_pin.sym} 620 -400 0 1 {name=l16 lab=TOP}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=MPG L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -370 0 1 {name=l17 lab=GATE}
C {lab_pin.sym} 880 -400 0 0 {name=l18 lab=PASS}
C {lab_pin.sym} 920 -430 0 1 {name=l19 lab=TOP}
C {lab_pin.sym} 920 -400 0 1 {name=l20 lab=TOP}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNX L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=PASS}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=PH1DD}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=BOTTOM}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=PASS}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=GATE}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=BOTTOM}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB L=0.15 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l29 lab=BOTTOM}
C {lab_pin.sym} 280 0 0 0 {name=l30 lab=PH1DB}
C {lab_pin.sym} 320 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNT L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l33 lab=BOTTOM}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=GATE}
C {lab_pin.sym} 320 230 0 1 {name=l35 lab=IN}
C {lab_pin.sym} 320 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MNP L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l37 lab=GATE}
C {lab_pin.sym} 880 -200 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 920 -170 0 1 {name=l39 lab=GUARD}
C {lab_pin.sym} 920 -200 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MND L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l41 lab=GUARD}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=PH1DB}
C {lab_pin.sym} 920 30 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l45 lab=B0}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 lab=GATE}
C {lab_pin.sym} 1220 -370 0 1 {name=l47 lab=IN}
C {lab_pin.sym} 1220 -400 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 lab=B1}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 lab=GATE}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 lab=IN}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l53 lab=B2}
C {lab_pin.sym} 1180 0 0 0 {name=l54 lab=GATE}
C {lab_pin.sym} 1220 30 0 1 {name=l55 lab=IN}
C {lab_pin.sym} 1220 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l57 lab=B3}
C {lab_pin.sym} 1180 200 0 0 {name=l58 lab=GATE}
C {lab_pin.sym} 1220 230 0 1 {name=l59 lab=IN}
C {lab_pin.sym} 1220 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CB model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -230 0 1 {name=l61 lab=TOP}
C {lab_pin.sym} 300 -170 0 1 {name=l62 lab=BOTTOM}
C {iopin.sym} -220 -460 0 0 {name=p1 lab=IN}
C {iopin.sym} -220 -440 0 0 {name=p2 lab=B0}
C {iopin.sym} -220 -420 0 0 {name=p3 lab=B1}
C {iopin.sym} -220 -400 0 0 {name=p4 lab=B2}
C {iopin.sym} -220 -380 0 0 {name=p5 lab=B3}
C {iopin.sym} -220 -360 0 0 {name=p6 lab=PH1D}
C {iopin.sym} -220 -340 0 0 {name=p7 lab=VDD}
C {iopin.sym} -220 -320 0 0 {name=p8 lab=VSS}
