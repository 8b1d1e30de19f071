v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias with start-up and replica cascode bias} -40 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=MQR L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=lMQRt lab=VDD}
C {lab_pin.sym} -20 -560 0 0 {name=lMQRg lab=PB}
C {lab_pin.sym} 20 -530 0 1 {name=lMQRs lab=XQR}
C {lab_pin.sym} 20 -560 0 1 {name=lMQRb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -440 0 0 {name=MQCR L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -470 0 1 {name=lMQCRt lab=XQR}
C {lab_pin.sym} -20 -440 0 0 {name=lMQCRg lab=VBCP}
C {lab_pin.sym} 20 -410 0 1 {name=lMQCRs lab=PB}
C {lab_pin.sym} 20 -440 0 1 {name=lMQCRb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 -560 0 0 {name=MQ1 L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -590 0 1 {name=lMQ1t lab=VDD}
C {lab_pin.sym} 220 -560 0 0 {name=lMQ1g lab=PB}
C {lab_pin.sym} 260 -530 0 1 {name=lMQ1s lab=XQ1}
C {lab_pin.sym} 260 -560 0 1 {name=lMQ1b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -440 0 0 {name=MQ1C L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -470 0 1 {name=lMQ1Ct lab=XQ1}
C {lab_pin.sym} 220 -440 0 0 {name=lMQ1Cg lab=VBCP}
C {lab_pin.sym} 260 -410 0 1 {name=lMQ1Cs lab=NB}
C {lab_pin.sym} 260 -440 0 1 {name=lMQ1Cb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 480 -560 0 0 {name=MQ2 L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -590 0 1 {name=lMQ2t lab=VDD}
C {lab_pin.sym} 460 -560 0 0 {name=lMQ2g lab=PB}
C {lab_pin.sym} 500 -530 0 1 {name=lMQ2s lab=XQ2}
C {lab_pin.sym} 500 -560 0 1 {name=lMQ2b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -440 0 0 {name=MQ2C L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -470 0 1 {name=lMQ2Ct lab=XQ2}
C {lab_pin.sym} 460 -440 0 0 {name=lMQ2Cg lab=VBCP}
C {lab_pin.sym} 500 -410 0 1 {name=lMQ2Cs lab=VBN}
C {lab_pin.sym} 500 -440 0 1 {name=lMQ2Cb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 -560 0 0 {name=MQ3 L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -590 0 1 {name=lMQ3t lab=VDD}
C {lab_pin.sym} 700 -560 0 0 {name=lMQ3g lab=PB}
C {lab_pin.sym} 740 -530 0 1 {name=lMQ3s lab=XQ3}
C {lab_pin.sym} 740 -560 0 1 {name=lMQ3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -440 0 0 {name=MQ3C L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -470 0 1 {name=lMQ3Ct lab=XQ3}
C {lab_pin.sym} 700 -440 0 0 {name=lMQ3Cg lab=VBCP}
C {lab_pin.sym} 740 -410 0 1 {name=lMQ3Cs lab=VBCN}
C {lab_pin.sym} 740 -440 0 1 {name=lMQ3Cb lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 960 -560 0 0 {name=MQD L=2 W=8 nf=2 mult=2 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -590 0 1 {name=lMQDt lab=VDD}
C {lab_pin.sym} 940 -560 0 0 {name=lMQDg lab=VDD}
C {lab_pin.sym} 980 -530 0 1 {name=lMQDs lab=VDD}
C {lab_pin.sym} 980 -560 0 1 {name=lMQDb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -440 0 0 {name=MQDC L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -470 0 1 {name=lMQDCt lab=VDD}
C {lab_pin.sym} 940 -440 0 0 {name=lMQDCg lab=VDD}
C {lab_pin.sym} 980 -410 0 1 {name=lMQDCs lab=VDD}
C {lab_pin.sym} 980 -440 0 1 {name=lMQDCb lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB1 L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=lMB1t lab=NB}
C {lab_pin.sym} -20 -300 0 0 {name=lMB1g lab=NB}
C {lab_pin.sym} 20 -270 0 1 {name=lMB1s lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=lMB1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=MB2 L=2 W=1 nf=2 mult=8 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -330 0 1 {name=lMB2t lab=PB}
C {lab_pin.sym} 220 -300 0 0 {name=lMB2g lab=NB}
C {lab_pin.sym} 260 -270 0 1 {name=lMB2s lab=RS}
C {lab_pin.sym} 260 -300 0 1 {name=lMB2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -300 0 0 {name=MB3 L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -330 0 1 {name=lMB3t lab=VBP}
C {lab_pin.sym} 460 -300 0 0 {name=lMB3g lab=NB}
C {lab_pin.sym} 500 -270 0 1 {name=lMB3s lab=VSS}
C {lab_pin.sym} 500 -300 0 1 {name=lMB3b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=MB4 L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -330 0 1 {name=lMB4t lab=VBCP}
C {lab_pin.sym} 700 -300 0 0 {name=lMB4g lab=NB}
C {lab_pin.sym} 740 -270 0 1 {name=lMB4s lab=VSS}
C {lab_pin.sym} 740 -300 0 1 {name=lMB4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -300 0 0 {name=MBD L=2 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -330 0 1 {name=lMBDt lab=VSS}
C {lab_pin.sym} 940 -300 0 0 {name=lMBDg lab=VSS}
C {lab_pin.sym} 980 -270 0 1 {name=lMBDs lab=VSS}
C {lab_pin.sym} 980 -300 0 1 {name=lMBDb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MRN L=1.5 W=5 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -190 0 1 {name=lMRNt lab=VBCN}
C {lab_pin.sym} -20 -160 0 0 {name=lMRNg lab=VBCN}
C {lab_pin.sym} 20 -130 0 1 {name=lMRNs lab=YN}
C {lab_pin.sym} 20 -160 0 1 {name=lMRNb lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -160 0 0 {name=MS1 L=1 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -190 0 1 {name=lMS1t lab=PB}
C {lab_pin.sym} 220 -160 0 0 {name=lMS1g lab=SU}
C {lab_pin.sym} 260 -130 0 1 {name=lMS1s lab=VSS}
C {lab_pin.sym} 260 -160 0 1 {name=lMS1b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -160 0 0 {name=MS2 L=1 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -190 0 1 {name=lMS2t lab=SU}
C {lab_pin.sym} 460 -160 0 0 {name=lMS2g lab=NB}
C {lab_pin.sym} 500 -130 0 1 {name=lMS2s lab=VSS}
C {lab_pin.sym} 500 -160 0 1 {name=lMS2b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 0 {name=MS4 L=1 W=1 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -190 0 1 {name=lMS4t lab=VBCP}
C {lab_pin.sym} 700 -160 0 0 {name=lMS4g lab=SU}
C {lab_pin.sym} 740 -130 0 1 {name=lMS4s lab=VSS}
C {lab_pin.sym} 740 -160 0 1 {name=lMS4b lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 -160 0 0 {name=MSD L=1.5 W=5 nf=2 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -190 0 1 {name=lMSDt lab=VSS}
C {lab_pin.sym} 940 -160 0 0 {name=lMSDg lab=VSS}
C {lab_pin.sym} 980 -130 0 1 {name=lMSDs lab=VSS}
C {lab_pin.sym} 980 -160 0 1 {name=lMSDb lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -40 0 0 {name=MRP L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=lMRPt lab=YP}
C {lab_pin.sym} -20 -40 0 0 {name=lMRPg lab=VBCP}
C {lab_pin.sym} 20 -10 0 1 {name=lMRPs lab=VBCP}
C {lab_pin.sym} 20 -40 0 1 {name=lMRPb lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 -40 0 0 {name=MS3 L=20 W=0.84 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -70 0 1 {name=lMS3t lab=VDD}
C {lab_pin.sym} 220 -40 0 0 {name=lMS3g lab=NB}
C {lab_pin.sym} 260 -10 0 1 {name=lMS3s lab=SU}
C {lab_pin.sym} 260 -40 0 1 {name=lMS3b lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -40 0 0 {name=MRD L=2 W=16 nf=2 mult=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 -70 0 1 {name=lMRDt lab=VDD}
C {lab_pin.sym} 460 -40 0 0 {name=lMRDg lab=VDD}
C {lab_pin.sym} 500 -10 0 1 {name=lMRDs lab=VDD}
C {lab_pin.sym} 500 -40 0 1 {name=lMRDb lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=RS0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 1 {name=lRS0p lab=RS}
C {lab_pin.sym} 0 150 0 1 {name=lRS0m lab=RS_1}
C {lab_pin.sym} -20 120 0 0 {name=lRS0b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 80 120 0 0 {name=RS1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 80 90 0 1 {name=lRS1p lab=RS_1}
C {lab_pin.sym} 80 150 0 1 {name=lRS1m lab=VSS}
C {lab_pin.sym} 60 120 0 0 {name=lRS1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 120 0 0 {name=RBN0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 90 0 1 {name=lRBN0p lab=YN}
C {lab_pin.sym} 160 150 0 1 {name=lRBN0m lab=RBN_1}
C {lab_pin.sym} 140 120 0 0 {name=lRBN0b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 120 0 0 {name=RBN1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 90 0 1 {name=lRBN1p lab=RBN_1}
C {lab_pin.sym} 240 150 0 1 {name=lRBN1m lab=RBN_2}
C {lab_pin.sym} 220 120 0 0 {name=lRBN1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 320 120 0 0 {name=RBN2 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 90 0 1 {name=lRBN2p lab=RBN_2}
C {lab_pin.sym} 320 150 0 1 {name=lRBN2m lab=RBN_3}
C {lab_pin.sym} 300 120 0 0 {name=lRBN2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 120 0 0 {name=RBN3 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 90 0 1 {name=lRBN3p lab=RBN_3}
C {lab_pin.sym} 400 150 0 1 {name=lRBN3m lab=RBN_4}
C {lab_pin.sym} 380 120 0 0 {name=lRBN3b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 120 0 0 {name=RBN4 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 90 0 1 {name=lRBN4p lab=RBN_4}
C {lab_pin.sym} 480 150 0 1 {name=lRBN4m lab=VSS}
C {lab_pin.sym} 460 120 0 0 {name=lRBN4b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 560 120 0 0 {name=RBP0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 560 90 0 1 {name=lRBP0p lab=VDD}
C {lab_pin.sym} 560 150 0 1 {name=lRBP0m lab=RBP_1}
C {lab_pin.sym} 540 120 0 0 {name=lRBP0b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 120 0 0 {name=RBP1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 90 0 1 {name=lRBP1p lab=RBP_1}
C {lab_pin.sym} 640 150 0 1 {name=lRBP1m lab=RBP_2}
C {lab_pin.sym} 620 120 0 0 {name=lRBP1b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 120 0 0 {name=RBP2 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 90 0 1 {name=lRBP2p lab=RBP_2}
C {lab_pin.sym} 720 150 0 1 {name=lRBP2m lab=RBP_3}
C {lab_pin.sym} 700 120 0 0 {name=lRBP2b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=RBP3 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 90 0 1 {name=lRBP3p lab=RBP_3}
C {lab_pin.sym} 800 150 0 1 {name=lRBP3m lab=RBP_4}
C {lab_pin.sym} 780 120 0 0 {name=lRBP3b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 880 120 0 0 {name=RBP4 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 90 0 1 {name=lRBP4p lab=RBP_4}
C {lab_pin.sym} 880 150 0 1 {name=lRBP4m lab=YP}
C {lab_pin.sym} 860 120 0 0 {name=lRBP4b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 960 120 0 0 {name=RD0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 90 0 1 {name=lRD0p lab=VSS}
C {lab_pin.sym} 960 150 0 1 {name=lRD0m lab=VSS}
C {lab_pin.sym} 940 120 0 0 {name=lRD0b lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1040 120 0 0 {name=RD1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 90 0 1 {name=lRD1p lab=VSS}
C {lab_pin.sym} 1040 150 0 1 {name=lRD1m lab=VSS}
C {lab_pin.sym} 1020 120 0 0 {name=lRD1b lab=VSS}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VBP}
C {iopin.sym} -300 -580 0 0 {name=p2 lab=VBN}
C {iopin.sym} -300 -560 0 0 {name=p3 lab=VBCP}
C {iopin.sym} -300 -540 0 0 {name=p4 lab=VBCN}
C {iopin.sym} -300 -520 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 -500 0 0 {name=p6 lab=VSS}
