v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential pair, A and B interdigitated with dummies at the ends} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MA L=0.5 W=4 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=DA}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GA}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MB L=0.5 W=4 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=DB}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 260 30 0 1 {name=l7 lab=S}
C {lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MD L=0.5 W=4 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 500 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l12 lab=VSS}
C {iopin.sym} -160 -120 0 0 {name=p1 lab=DA}
C {iopin.sym} -160 -100 0 0 {name=p2 lab=DB}
C {iopin.sym} -160 -80 0 0 {name=p3 lab=GA}
C {iopin.sym} -160 -60 0 0 {name=p4 lab=GB}
C {iopin.sym} -160 -40 0 0 {name=p5 lab=S}
C {iopin.sym} -160 -20 0 0 {name=p6 lab=VSS}
