v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode OTA core, PMOS input pair, CMC drives the NMOS sinks} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MPR L=2 W=16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=lMPRt lab=VDD}
C {lab_pin.sym} -20 -560 0 0 {name=lMPRg lab=VBP}
C {lab_pin.sym} 20 -530 0 1 {name=lMPRs lab=XPR}
C {lab_pin.sym} 20 -560 0 1 {name=lMPRb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MPCR L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=lMPCRt lab=XPR}
C {lab_pin.sym} -20 -440 0 0 {name=lMPCRg lab=VBCP}
C {lab_pin.sym} 20 -410 0 1 {name=lMPCRs lab=VBP}
C {lab_pin.sym} 20 -440 0 1 {name=lMPCRb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -560 0 0 {name=MPT L=2 W=16 nf=2 mult=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -590 0 1 {name=lMPTt lab=VDD}
C {lab_pin.sym} 220 -560 0 0 {name=lMPTg lab=VBP}
C {lab_pin.sym} 260 -530 0 1 {name=lMPTs lab=XPT}
C {lab_pin.sym} 260 -560 0 1 {name=lMPTb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -440 0 0 {name=MPTC L=2 W=32 nf=2 mult=8 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -470 0 1 {name=lMPTCt lab=XPT}
C {lab_pin.sym} 220 -440 0 0 {name=lMPTCg lab=VBCP}
C {lab_pin.sym} 260 -410 0 1 {name=lMPTCs lab=TAIL}
C {lab_pin.sym} 260 -440 0 1 {name=lMPTCb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -560 0 0 {name=MPP L=2 W=16 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -590 0 1 {name=lMPPt lab=VDD}
C {lab_pin.sym} 460 -560 0 0 {name=lMPPg lab=VBP}
C {lab_pin.sym} 500 -530 0 1 {name=lMPPs lab=XPP}
C {lab_pin.sym} 500 -560 0 1 {name=lMPPb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -440 0 0 {name=MPPC L=2 W=32 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -470 0 1 {name=lMPPCt lab=XPP}
C {lab_pin.sym} 460 -440 0 0 {name=lMPPCg lab=VBCP}
C {lab_pin.sym} 500 -410 0 1 {name=lMPPCs lab=OUTP}
C {lab_pin.sym} 500 -440 0 1 {name=lMPPCb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -560 0 0 {name=MPN L=2 W=16 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -590 0 1 {name=lMPNt lab=VDD}
C {lab_pin.sym} 700 -560 0 0 {name=lMPNg lab=VBP}
C {lab_pin.sym} 740 -530 0 1 {name=lMPNs lab=XPN}
C {lab_pin.sym} 740 -560 0 1 {name=lMPNb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -440 0 0 {name=MPNC L=2 W=32 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -470 0 1 {name=lMPNCt lab=XPN}
C {lab_pin.sym} 700 -440 0 0 {name=lMPNCg lab=VBCP}
C {lab_pin.sym} 740 -410 0 1 {name=lMPNCs lab=OUTN}
C {lab_pin.sym} 740 -440 0 1 {name=lMPNCb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -560 0 0 {name=MPD L=2 W=16 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -590 0 1 {name=lMPDt lab=VDD}
C {lab_pin.sym} 940 -560 0 0 {name=lMPDg lab=VDD}
C {lab_pin.sym} 980 -530 0 1 {name=lMPDs lab=VDD}
C {lab_pin.sym} 980 -560 0 1 {name=lMPDb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -440 0 0 {name=MPDC L=2 W=32 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -470 0 1 {name=lMPDCt lab=VDD}
C {lab_pin.sym} 940 -440 0 0 {name=lMPDCg lab=VDD}
C {lab_pin.sym} 980 -410 0 1 {name=lMPDCs lab=VDD}
C {lab_pin.sym} 980 -440 0 1 {name=lMPDCb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MIP L=2 W=16 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=lMIPt lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=lMIPg lab=INP}
C {lab_pin.sym} 20 -270 0 1 {name=lMIPs lab=FN}
C {lab_pin.sym} 20 -300 0 1 {name=lMIPb lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -300 0 0 {name=MIN L=2 W=16 nf=2 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=lMINt lab=TAIL}
C {lab_pin.sym} 220 -300 0 0 {name=lMINg lab=INN}
C {lab_pin.sym} 260 -270 0 1 {name=lMINs lab=FP}
C {lab_pin.sym} 260 -300 0 1 {name=lMINb lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=MID L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=lMIDt lab=TAIL}
C {lab_pin.sym} 460 -300 0 0 {name=lMIDg lab=TAIL}
C {lab_pin.sym} 500 -270 0 1 {name=lMIDs lab=TAIL}
C {lab_pin.sym} 500 -300 0 1 {name=lMIDb lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MNCR L=1.5 W=5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=lMNCRt lab=VBN}
C {lab_pin.sym} -20 -160 0 0 {name=lMNCRg lab=VBCN}
C {lab_pin.sym} 20 -130 0 1 {name=lMNCRs lab=XNR}
C {lab_pin.sym} 20 -160 0 1 {name=lMNCRb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MNR L=4 W=12 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=lMNRt lab=XNR}
C {lab_pin.sym} -20 -40 0 0 {name=lMNRg lab=VBN}
C {lab_pin.sym} 20 -10 0 1 {name=lMNRs lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=lMNRb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=MNPC L=1.5 W=5 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -190 0 1 {name=lMNPCt lab=OUTP}
C {lab_pin.sym} 220 -160 0 0 {name=lMNPCg lab=VBCN}
C {lab_pin.sym} 260 -130 0 1 {name=lMNPCs lab=FP}
C {lab_pin.sym} 260 -160 0 1 {name=lMNPCb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 0 {name=MNP L=4 W=12 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=lMNPt lab=FP}
C {lab_pin.sym} 220 -40 0 0 {name=lMNPg lab=CMC}
C {lab_pin.sym} 260 -10 0 1 {name=lMNPs lab=VSS}
C {lab_pin.sym} 260 -40 0 1 {name=lMNPb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=MNNC L=1.5 W=5 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -190 0 1 {name=lMNNCt lab=OUTN}
C {lab_pin.sym} 460 -160 0 0 {name=lMNNCg lab=VBCN}
C {lab_pin.sym} 500 -130 0 1 {name=lMNNCs lab=FN}
C {lab_pin.sym} 500 -160 0 1 {name=lMNNCb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -40 0 0 {name=MNN L=4 W=12 nf=2 mult=6 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=lMNNt lab=FN}
C {lab_pin.sym} 460 -40 0 0 {name=lMNNg lab=CMC}
C {lab_pin.sym} 500 -10 0 1 {name=lMNNs lab=VSS}
C {lab_pin.sym} 500 -40 0 1 {name=lMNNb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=MNDC L=1.5 W=5 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -190 0 1 {name=lMNDCt lab=VSS}
C {lab_pin.sym} 700 -160 0 0 {name=lMNDCg lab=VSS}
C {lab_pin.sym} 740 -130 0 1 {name=lMNDCs lab=VSS}
C {lab_pin.sym} 740 -160 0 1 {name=lMNDCb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -40 0 0 {name=MND L=4 W=12 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -70 0 1 {name=lMNDt lab=VSS}
C {lab_pin.sym} 700 -40 0 0 {name=lMNDg lab=VSS}
C {lab_pin.sym} 740 -10 0 1 {name=lMNDs lab=VSS}
C {lab_pin.sym} 740 -40 0 1 {name=lMNDb lab=VSS}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -300 -540 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=CMC}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=VBP}
C {iopin.sym} -300 -480 0 0 {name=p7 lab=VBN}
C {iopin.sym} -300 -460 0 0 {name=p8 lab=VBCP}
C {iopin.sym} -300 -440 0 0 {name=p9 lab=VBCN}
C {iopin.sym} -300 -420 0 0 {name=p10 lab=VDD}
C {iopin.sym} -300 -400 0 0 {name=p11 lab=VSS}
