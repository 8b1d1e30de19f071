v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* tg_ref.sch  DAC reference switch pair, VREFP or VREFN to a bottom plate
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Two matched transmission gates, A and B, on one clock pair, DABBAD in each row} -40 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=OUTA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPA L=0.15 W=1.68 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=INA}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=CLKB}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=OUTA}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MNB L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=OUTB}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=INB}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPB L=0.15 W=1.68 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 1 {name=l13 lab=INB}
C {lab_pin.sym} 700 0 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 740 30 0 1 {name=l15 lab=OUTB}
C {lab_pin.sym} 740 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MND L=0.15 W=0.84 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 980 30 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPD L=0.15 W=1.68 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
C {iopin.sym} -160 -160 0 0 {name=p1 lab=INA}
C {iopin.sym} -160 -140 0 0 {name=p2 lab=OUTA}
C {iopin.sym} -160 -120 0 0 {name=p3 lab=INB}
C {iopin.sym} -160 -100 0 0 {name=p4 lab=OUTB}
C {iopin.sym} -160 -80 0 0 {name=p5 lab=CLK}
C {iopin.sym} -160 -60 0 0 {name=p6 lab=CLKB}
C {iopin.sym} -160 -40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -160 -20 0 0 {name=p8 lab=VSS}
