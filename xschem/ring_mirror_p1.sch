v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror in a p-tap guard ring on VSS} -100 -120 0 0 0.3 0.3 {}
C {mirror_p1.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=IIN}
C {iopin.sym} -300 0 0 0 {name=p1 lab=IIN}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=IOUT}
C {iopin.sym} -300 20 0 0 {name=p2 lab=IOUT}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=VBC}
C {iopin.sym} -300 40 0 0 {name=p3 lab=VBC}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=VDD}
C {iopin.sym} -300 60 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 100 0 0 {name=p9 lab=VSS}
