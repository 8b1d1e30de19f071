v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* res_wide.sch  Divider string of 1.41 um segments
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Eight 1.41 x 20 um segments, the halves above and below T4 interleaved} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA3 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=T8}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=T7}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RA2 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 1 {name=l4 sig_type=std_logic lab=T7}
C {lab_pin.sym} 0 110 0 1 {name=l5 sig_type=std_logic lab=T6}
C {lab_pin.sym} -20 80 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RA1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l7 sig_type=std_logic lab=T6}
C {lab_pin.sym} 0 190 0 1 {name=l8 sig_type=std_logic lab=T5}
C {lab_pin.sym} -20 160 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RA0 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l10 sig_type=std_logic lab=T5}
C {lab_pin.sym} 0 270 0 1 {name=l11 sig_type=std_logic lab=T4}
C {lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=RB3 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 1 {name=l13 sig_type=std_logic lab=T4}
C {lab_pin.sym} 240 30 0 1 {name=l14 sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 80 0 0 {name=RB2 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 50 0 1 {name=l16 sig_type=std_logic lab=T3}
C {lab_pin.sym} 240 110 0 1 {name=l17 sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 80 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 160 0 0 {name=RB1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 130 0 1 {name=l19 sig_type=std_logic lab=T2}
C {lab_pin.sym} 240 190 0 1 {name=l20 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 160 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 240 0 0 {name=RB0 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 210 0 1 {name=l22 sig_type=std_logic lab=T1}
C {lab_pin.sym} 240 270 0 1 {name=l23 sig_type=std_logic lab=T0}
C {lab_pin.sym} 220 240 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RD0 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 30 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 80 0 0 {name=RD1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 50 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 110 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 80 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=T8}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=T7}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=T6}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=T5}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=T4}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=T3}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=T2}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=T1}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=T0}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=VSS}
