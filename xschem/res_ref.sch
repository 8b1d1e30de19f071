v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* res_ref.sch  Reference string, VCMO and VCMI taps
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Twenty 0.69 x 18 um segments from VREFP to VREFN, VCMO at the midpoint, VCMI through its own segment from the VREFN end} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA9 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=T19}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RA8 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 50 0 1 {name=l4 sig_type=std_logic lab=T19}
C {lab_pin.sym} 0 110 0 1 {name=l5 sig_type=std_logic lab=T18}
C {lab_pin.sym} -20 80 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=RA7 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 1 {name=l7 sig_type=std_logic lab=T18}
C {lab_pin.sym} 0 190 0 1 {name=l8 sig_type=std_logic lab=T17}
C {lab_pin.sym} -20 160 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=RA6 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 210 0 1 {name=l10 sig_type=std_logic lab=T17}
C {lab_pin.sym} 0 270 0 1 {name=l11 sig_type=std_logic lab=T16}
C {lab_pin.sym} -20 240 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 320 0 0 {name=RA5 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 1 {name=l13 sig_type=std_logic lab=T16}
C {lab_pin.sym} 0 350 0 1 {name=l14 sig_type=std_logic lab=T15}
C {lab_pin.sym} -20 320 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RA4 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l16 sig_type=std_logic lab=T15}
C {lab_pin.sym} 0 430 0 1 {name=l17 sig_type=std_logic lab=T14}
C {lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=RA3 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l19 sig_type=std_logic lab=T14}
C {lab_pin.sym} 0 510 0 1 {name=l20 sig_type=std_logic lab=T13}
C {lab_pin.sym} -20 480 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=RA2 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 530 0 1 {name=l22 sig_type=std_logic lab=T13}
C {lab_pin.sym} 0 590 0 1 {name=l23 sig_type=std_logic lab=T12}
C {lab_pin.sym} -20 560 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RA1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 1 {name=l25 sig_type=std_logic lab=T12}
C {lab_pin.sym} 0 670 0 1 {name=l26 sig_type=std_logic lab=T11}
C {lab_pin.sym} -20 640 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=RA0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 690 0 1 {name=l28 sig_type=std_logic lab=T11}
C {lab_pin.sym} 0 750 0 1 {name=l29 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} -20 720 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=RB9 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 -30 0 1 {name=l31 sig_type=std_logic lab=VCMO}
C {lab_pin.sym} 240 30 0 1 {name=l32 sig_type=std_logic lab=T9}
C {lab_pin.sym} 220 0 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 80 0 0 {name=RB8 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 50 0 1 {name=l34 sig_type=std_logic lab=T9}
C {lab_pin.sym} 240 110 0 1 {name=l35 sig_type=std_logic lab=T8}
C {lab_pin.sym} 220 80 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 160 0 0 {name=RB7 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 130 0 1 {name=l37 sig_type=std_logic lab=T8}
C {lab_pin.sym} 240 190 0 1 {name=l38 sig_type=std_logic lab=T7}
C {lab_pin.sym} 220 160 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 240 0 0 {name=RB6 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 210 0 1 {name=l40 sig_type=std_logic lab=T7}
C {lab_pin.sym} 240 270 0 1 {name=l41 sig_type=std_logic lab=T6}
C {lab_pin.sym} 220 240 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 320 0 0 {name=RB5 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 290 0 1 {name=l43 sig_type=std_logic lab=T6}
C {lab_pin.sym} 240 350 0 1 {name=l44 sig_type=std_logic lab=T5}
C {lab_pin.sym} 220 320 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 400 0 0 {name=RB4 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 370 0 1 {name=l46 sig_type=std_logic lab=T5}
C {lab_pin.sym} 240 430 0 1 {name=l47 sig_type=std_logic lab=T4}
C {lab_pin.sym} 220 400 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 480 0 0 {name=RB3 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 450 0 1 {name=l49 sig_type=std_logic lab=T4}
C {lab_pin.sym} 240 510 0 1 {name=l50 sig_type=std_logic lab=T3}
C {lab_pin.sym} 220 480 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 560 0 0 {name=RB2 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 530 0 1 {name=l52 sig_type=std_logic lab=T3}
C {lab_pin.sym} 240 590 0 1 {name=l53 sig_type=std_logic lab=T2}
C {lab_pin.sym} 220 560 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 640 0 0 {name=RB1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 610 0 1 {name=l55 sig_type=std_logic lab=T2}
C {lab_pin.sym} 240 670 0 1 {name=l56 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 640 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 720 0 0 {name=RB0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 240 690 0 1 {name=l58 sig_type=std_logic lab=T1}
C {lab_pin.sym} 240 750 0 1 {name=l59 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 220 720 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=RI W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -30 0 1 {name=l61 sig_type=std_logic lab=VCMI}
C {lab_pin.sym} 480 30 0 1 {name=l62 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 460 0 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=RD0 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 30 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 80 0 0 {name=RD1 W=0.69 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 50 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 110 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 80 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=T19}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=T18}
C {iopin.sym} -300 -140 0 0 {name=p4 lab=T17}
C {iopin.sym} -300 -120 0 0 {name=p5 lab=T16}
C {iopin.sym} -300 -100 0 0 {name=p6 lab=T15}
C {iopin.sym} -300 -80 0 0 {name=p7 lab=T14}
C {iopin.sym} -300 -60 0 0 {name=p8 lab=T13}
C {iopin.sym} -300 -40 0 0 {name=p9 lab=T12}
C {iopin.sym} -300 -20 0 0 {name=p10 lab=T11}
C {iopin.sym} -300 0 0 0 {name=p11 lab=VCMO}
C {iopin.sym} -300 20 0 0 {name=p12 lab=T9}
C {iopin.sym} -300 40 0 0 {name=p13 lab=T8}
C {iopin.sym} -300 60 0 0 {name=p14 lab=T7}
C {iopin.sym} -300 80 0 0 {name=p15 lab=T6}
C {iopin.sym} -300 100 0 0 {name=p16 lab=T5}
C {iopin.sym} -300 120 0 0 {name=p17 lab=T4}
C {iopin.sym} -300 140 0 0 {name=p18 lab=T3}
C {iopin.sym} -300 160 0 0 {name=p19 lab=T2}
C {iopin.sym} -300 180 0 0 {name=p20 lab=T1}
C {iopin.sym} -300 200 0 0 {name=p21 lab=VREFN}
C {iopin.sym} -300 220 0 0 {name=p22 lab=VCMI}
C {iopin.sym} -300 240 0 0 {name=p23 lab=VSS}
