v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair over deep n-well, n-well ring on VDD, p-tap rings on VSS} -100 -120 0 0 0.3 0.3 {}
C {pair_n2.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=DA}
C {iopin.sym} -300 0 0 0 {name=p1 lab=DA}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=DB}
C {iopin.sym} -300 20 0 0 {name=p2 lab=DB}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=GA}
C {iopin.sym} -300 40 0 0 {name=p3 lab=GA}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=GB}
C {iopin.sym} -300 60 0 0 {name=p4 lab=GB}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=S}
C {iopin.sym} -300 80 0 0 {name=p5 lab=S}
C {lab_pin.sym} -100 100 0 0 {name=l6 lab=VSS}
C {iopin.sym} -300 100 0 0 {name=p6 lab=VSS}
C {iopin.sym} -300 200 0 0 {name=p9 lab=VDD}
