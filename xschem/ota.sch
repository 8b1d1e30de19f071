v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fully differential folded-cascode OTA with its constant-gm bias} -40 -200 0 0 0.3 0.3 {}
C {ota_core.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -100 0 0 0 {name=lc0 lab=INP}
C {lab_pin.sym} -100 20 0 0 {name=lc1 lab=INN}
C {lab_pin.sym} -100 40 0 0 {name=lc2 lab=OUTP}
C {lab_pin.sym} -100 60 0 0 {name=lc3 lab=OUTN}
C {lab_pin.sym} -100 80 0 0 {name=lc4 lab=CMC}
C {lab_pin.sym} -100 100 0 0 {name=lc5 lab=VBP}
C {lab_pin.sym} -100 120 0 0 {name=lc6 lab=VBN}
C {lab_pin.sym} -100 140 0 0 {name=lc7 lab=VBCP}
C {lab_pin.sym} -100 160 0 0 {name=lc8 lab=VBCN}
C {lab_pin.sym} -100 180 0 0 {name=lc9 lab=VDD}
C {lab_pin.sym} -100 200 0 0 {name=lc10 lab=VSS}
C {ota_bias.sym} 400 0 0 0 {name=xbias}
C {lab_pin.sym} 300 0 0 0 {name=lb0 lab=VBP}
C {lab_pin.sym} 300 20 0 0 {name=lb1 lab=VBN}
C {lab_pin.sym} 300 40 0 0 {name=lb2 lab=VBCP}
C {lab_pin.sym} 300 60 0 0 {name=lb3 lab=VBCN}
C {lab_pin.sym} 300 80 0 0 {name=lb4 lab=VDD}
C {lab_pin.sym} 300 100 0 0 {name=lb5 lab=VSS}
C {iopin.sym} -300 -160 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -140 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -300 -100 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=CMC}
C {iopin.sym} -300 -60 0 0 {name=p6 lab=VBN}
C {iopin.sym} -300 -40 0 0 {name=p7 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p8 lab=VSS}
