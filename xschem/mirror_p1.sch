v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode current mirror, IOUT = IIN, cascode gates on VBC} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMRt lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lMRg lab=IIN}
C {lab_pin.sym} 20 30 0 1 {name=lMRs lab=XR}
C {lab_pin.sym} 20 0 0 1 {name=lMRb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MO L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=lMOt lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=lMOg lab=IIN}
C {lab_pin.sym} 260 30 0 1 {name=lMOs lab=XO}
C {lab_pin.sym} 260 0 0 1 {name=lMOb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MD L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=lMDt lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=lMDg lab=VDD}
C {lab_pin.sym} 500 30 0 1 {name=lMDs lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=lMDb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MCR L=1.5 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMCRt lab=XR}
C {lab_pin.sym} -20 200 0 0 {name=lMCRg lab=VBC}
C {lab_pin.sym} 20 230 0 1 {name=lMCRs lab=IIN}
C {lab_pin.sym} 20 200 0 1 {name=lMCRb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MCO L=1.5 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=lMCOt lab=XO}
C {lab_pin.sym} 220 200 0 0 {name=lMCOg lab=VBC}
C {lab_pin.sym} 260 230 0 1 {name=lMCOs lab=IOUT}
C {lab_pin.sym} 260 200 0 1 {name=lMCOb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MDC L=1.5 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=lMDCt lab=VDD}
C {lab_pin.sym} 460 200 0 0 {name=lMDCg lab=VDD}
C {lab_pin.sym} 500 230 0 1 {name=lMDCs lab=VDD}
C {lab_pin.sym} 500 200 0 1 {name=lMDCb lab=VDD}
C {iopin.sym} -160 -320 0 0 {name=p1 lab=IIN}
C {iopin.sym} -160 -300 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -160 -280 0 0 {name=p3 lab=VBC}
C {iopin.sym} -160 -260 0 0 {name=p4 lab=VDD}
