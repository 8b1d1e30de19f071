v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* bootstrap_sample.sch  Charge sampled in a 250 ns PH1 against a long PH1
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Bootstrap sampling: a 250 ns and a 5 us PH1, both range ends, units from VREFP and from VREFN} -40 -400 0 0 0.3 0.3 {}
C {bootstrap.sym} 0 0 0 0 {name=xshort_high_p spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=lxshort_high_p_0 lab=in_high}
C {lab_pin.sym} -100 20 0 0 {name=lxshort_high_p_1 lab=short_high_p0}
C {lab_pin.sym} -100 40 0 0 {name=lxshort_high_p_2 lab=short_high_p1}
C {lab_pin.sym} -100 60 0 0 {name=lxshort_high_p_3 lab=short_high_p2}
C {lab_pin.sym} -100 80 0 0 {name=lxshort_high_p_4 lab=short_high_p3}
C {lab_pin.sym} -100 100 0 0 {name=lxshort_high_p_5 lab=ph_short}
C {lab_pin.sym} -100 120 0 0 {name=lxshort_high_p_6 lab=vdd}
C {lab_pin.sym} -100 140 0 0 {name=lxshort_high_p_7 lab=0}
C {capa.sym} 200 60 0 0 {name=Cshort_high_p0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 30 0 1 {name=lcshort_high_p0p lab=short_high_p0}
C {lab_pin.sym} 200 90 0 1 {name=lcshort_high_p0m lab=0}
C {capa.sym} 280 60 0 0 {name=Cshort_high_p1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 30 0 1 {name=lcshort_high_p1p lab=short_high_p1}
C {lab_pin.sym} 280 90 0 1 {name=lcshort_high_p1m lab=0}
C {capa.sym} 360 60 0 0 {name=Cshort_high_p2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 30 0 1 {name=lcshort_high_p2p lab=short_high_p2}
C {lab_pin.sym} 360 90 0 1 {name=lcshort_high_p2m lab=0}
C {capa.sym} 440 60 0 0 {name=Cshort_high_p3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 30 0 1 {name=lcshort_high_p3p lab=short_high_p3}
C {lab_pin.sym} 440 90 0 1 {name=lcshort_high_p3m lab=0}
C {bootstrap.sym} 0 260 0 0 {name=xshort_high_n spice_primitive=true}
C {lab_pin.sym} -100 260 0 0 {name=lxshort_high_n_0 lab=in_high}
C {lab_pin.sym} -100 280 0 0 {name=lxshort_high_n_1 lab=short_high_n0}
C {lab_pin.sym} -100 300 0 0 {name=lxshort_high_n_2 lab=short_high_n1}
C {lab_pin.sym} -100 320 0 0 {name=lxshort_high_n_3 lab=short_high_n2}
C {lab_pin.sym} -100 340 0 0 {name=lxshort_high_n_4 lab=short_high_n3}
C {lab_pin.sym} -100 360 0 0 {name=lxshort_high_n_5 lab=ph_short}
C {lab_pin.sym} -100 380 0 0 {name=lxshort_high_n_6 lab=vdd}
C {lab_pin.sym} -100 400 0 0 {name=lxshort_high_n_7 lab=0}
C {capa.sym} 200 320 0 0 {name=Cshort_high_n0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 290 0 1 {name=lcshort_high_n0p lab=short_high_n0}
C {lab_pin.sym} 200 350 0 1 {name=lcshort_high_n0m lab=0}
C {capa.sym} 280 320 0 0 {name=Cshort_high_n1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 290 0 1 {name=lcshort_high_n1p lab=short_high_n1}
C {lab_pin.sym} 280 350 0 1 {name=lcshort_high_n1m lab=0}
C {capa.sym} 360 320 0 0 {name=Cshort_high_n2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 290 0 1 {name=lcshort_high_n2p lab=short_high_n2}
C {lab_pin.sym} 360 350 0 1 {name=lcshort_high_n2m lab=0}
C {capa.sym} 440 320 0 0 {name=Cshort_high_n3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 290 0 1 {name=lcshort_high_n3p lab=short_high_n3}
C {lab_pin.sym} 440 350 0 1 {name=lcshort_high_n3m lab=0}
C {bootstrap.sym} 0 520 0 0 {name=xshort_low_p spice_primitive=true}
C {lab_pin.sym} -100 520 0 0 {name=lxshort_low_p_0 lab=in_low}
C {lab_pin.sym} -100 540 0 0 {name=lxshort_low_p_1 lab=short_low_p0}
C {lab_pin.sym} -100 560 0 0 {name=lxshort_low_p_2 lab=short_low_p1}
C {lab_pin.sym} -100 580 0 0 {name=lxshort_low_p_3 lab=short_low_p2}
C {lab_pin.sym} -100 600 0 0 {name=lxshort_low_p_4 lab=short_low_p3}
C {lab_pin.sym} -100 620 0 0 {name=lxshort_low_p_5 lab=ph_short}
C {lab_pin.sym} -100 640 0 0 {name=lxshort_low_p_6 lab=vdd}
C {lab_pin.sym} -100 660 0 0 {name=lxshort_low_p_7 lab=0}
C {capa.sym} 200 580 0 0 {name=Cshort_low_p0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 550 0 1 {name=lcshort_low_p0p lab=short_low_p0}
C {lab_pin.sym} 200 610 0 1 {name=lcshort_low_p0m lab=0}
C {capa.sym} 280 580 0 0 {name=Cshort_low_p1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 550 0 1 {name=lcshort_low_p1p lab=short_low_p1}
C {lab_pin.sym} 280 610 0 1 {name=lcshort_low_p1m lab=0}
C {capa.sym} 360 580 0 0 {name=Cshort_low_p2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 550 0 1 {name=lcshort_low_p2p lab=short_low_p2}
C {lab_pin.sym} 360 610 0 1 {name=lcshort_low_p2m lab=0}
C {capa.sym} 440 580 0 0 {name=Cshort_low_p3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 550 0 1 {name=lcshort_low_p3p lab=short_low_p3}
C {lab_pin.sym} 440 610 0 1 {name=lcshort_low_p3m lab=0}
C {bootstrap.sym} 0 780 0 0 {name=xshort_low_n spice_primitive=true}
C {lab_pin.sym} -100 780 0 0 {name=lxshort_low_n_0 lab=in_low}
C {lab_pin.sym} -100 800 0 0 {name=lxshort_low_n_1 lab=short_low_n0}
C {lab_pin.sym} -100 820 0 0 {name=lxshort_low_n_2 lab=short_low_n1}
C {lab_pin.sym} -100 840 0 0 {name=lxshort_low_n_3 lab=short_low_n2}
C {lab_pin.sym} -100 860 0 0 {name=lxshort_low_n_4 lab=short_low_n3}
C {lab_pin.sym} -100 880 0 0 {name=lxshort_low_n_5 lab=ph_short}
C {lab_pin.sym} -100 900 0 0 {name=lxshort_low_n_6 lab=vdd}
C {lab_pin.sym} -100 920 0 0 {name=lxshort_low_n_7 lab=0}
C {capa.sym} 200 840 0 0 {name=Cshort_low_n0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 810 0 1 {name=lcshort_low_n0p lab=short_low_n0}
C {lab_pin.sym} 200 870 0 1 {name=lcshort_low_n0m lab=0}
C {capa.sym} 280 840 0 0 {name=Cshort_low_n1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 810 0 1 {name=lcshort_low_n1p lab=short_low_n1}
C {lab_pin.sym} 280 870 0 1 {name=lcshort_low_n1m lab=0}
C {capa.sym} 360 840 0 0 {name=Cshort_low_n2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 810 0 1 {name=lcshort_low_n2p lab=short_low_n2}
C {lab_pin.sym} 360 870 0 1 {name=lcshort_low_n2m lab=0}
C {capa.sym} 440 840 0 0 {name=Cshort_low_n3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 810 0 1 {name=lcshort_low_n3p lab=short_low_n3}
C {lab_pin.sym} 440 870 0 1 {name=lcshort_low_n3m lab=0}
C {bootstrap.sym} 0 1040 0 0 {name=xlong_high_p spice_primitive=true}
C {lab_pin.sym} -100 1040 0 0 {name=lxlong_high_p_0 lab=in_high}
C {lab_pin.sym} -100 1060 0 0 {name=lxlong_high_p_1 lab=long_high_p0}
C {lab_pin.sym} -100 1080 0 0 {name=lxlong_high_p_2 lab=long_high_p1}
C {lab_pin.sym} -100 1100 0 0 {name=lxlong_high_p_3 lab=long_high_p2}
C {lab_pin.sym} -100 1120 0 0 {name=lxlong_high_p_4 lab=long_high_p3}
C {lab_pin.sym} -100 1140 0 0 {name=lxlong_high_p_5 lab=ph_long}
C {lab_pin.sym} -100 1160 0 0 {name=lxlong_high_p_6 lab=vdd}
C {lab_pin.sym} -100 1180 0 0 {name=lxlong_high_p_7 lab=0}
C {capa.sym} 200 1100 0 0 {name=Clong_high_p0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1070 0 1 {name=lclong_high_p0p lab=long_high_p0}
C {lab_pin.sym} 200 1130 0 1 {name=lclong_high_p0m lab=0}
C {capa.sym} 280 1100 0 0 {name=Clong_high_p1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 1070 0 1 {name=lclong_high_p1p lab=long_high_p1}
C {lab_pin.sym} 280 1130 0 1 {name=lclong_high_p1m lab=0}
C {capa.sym} 360 1100 0 0 {name=Clong_high_p2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1070 0 1 {name=lclong_high_p2p lab=long_high_p2}
C {lab_pin.sym} 360 1130 0 1 {name=lclong_high_p2m lab=0}
C {capa.sym} 440 1100 0 0 {name=Clong_high_p3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 1070 0 1 {name=lclong_high_p3p lab=long_high_p3}
C {lab_pin.sym} 440 1130 0 1 {name=lclong_high_p3m lab=0}
C {bootstrap.sym} 0 1300 0 0 {name=xlong_high_n spice_primitive=true}
C {lab_pin.sym} -100 1300 0 0 {name=lxlong_high_n_0 lab=in_high}
C {lab_pin.sym} -100 1320 0 0 {name=lxlong_high_n_1 lab=long_high_n0}
C {lab_pin.sym} -100 1340 0 0 {name=lxlong_high_n_2 lab=long_high_n1}
C {lab_pin.sym} -100 1360 0 0 {name=lxlong_high_n_3 lab=long_high_n2}
C {lab_pin.sym} -100 1380 0 0 {name=lxlong_high_n_4 lab=long_high_n3}
C {lab_pin.sym} -100 1400 0 0 {name=lxlong_high_n_5 lab=ph_long}
C {lab_pin.sym} -100 1420 0 0 {name=lxlong_high_n_6 lab=vdd}
C {lab_pin.sym} -100 1440 0 0 {name=lxlong_high_n_7 lab=0}
C {capa.sym} 200 1360 0 0 {name=Clong_high_n0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1330 0 1 {name=lclong_high_n0p lab=long_high_n0}
C {lab_pin.sym} 200 1390 0 1 {name=lclong_high_n0m lab=0}
C {capa.sym} 280 1360 0 0 {name=Clong_high_n1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 1330 0 1 {name=lclong_high_n1p lab=long_high_n1}
C {lab_pin.sym} 280 1390 0 1 {name=lclong_high_n1m lab=0}
C {capa.sym} 360 1360 0 0 {name=Clong_high_n2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1330 0 1 {name=lclong_high_n2p lab=long_high_n2}
C {lab_pin.sym} 360 1390 0 1 {name=lclong_high_n2m lab=0}
C {capa.sym} 440 1360 0 0 {name=Clong_high_n3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 1330 0 1 {name=lclong_high_n3p lab=long_high_n3}
C {lab_pin.sym} 440 1390 0 1 {name=lclong_high_n3m lab=0}
C {bootstrap.sym} 0 1560 0 0 {name=xlong_low_p spice_primitive=true}
C {lab_pin.sym} -100 1560 0 0 {name=lxlong_low_p_0 lab=in_low}
C {lab_pin.sym} -100 1580 0 0 {name=lxlong_low_p_1 lab=long_low_p0}
C {lab_pin.sym} -100 1600 0 0 {name=lxlong_low_p_2 lab=long_low_p1}
C {lab_pin.sym} -100 1620 0 0 {name=lxlong_low_p_3 lab=long_low_p2}
C {lab_pin.sym} -100 1640 0 0 {name=lxlong_low_p_4 lab=long_low_p3}
C {lab_pin.sym} -100 1660 0 0 {name=lxlong_low_p_5 lab=ph_long}
C {lab_pin.sym} -100 1680 0 0 {name=lxlong_low_p_6 lab=vdd}
C {lab_pin.sym} -100 1700 0 0 {name=lxlong_low_p_7 lab=0}
C {capa.sym} 200 1620 0 0 {name=Clong_low_p0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1590 0 1 {name=lclong_low_p0p lab=long_low_p0}
C {lab_pin.sym} 200 1650 0 1 {name=lclong_low_p0m lab=0}
C {capa.sym} 280 1620 0 0 {name=Clong_low_p1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 1590 0 1 {name=lclong_low_p1p lab=long_low_p1}
C {lab_pin.sym} 280 1650 0 1 {name=lclong_low_p1m lab=0}
C {capa.sym} 360 1620 0 0 {name=Clong_low_p2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1590 0 1 {name=lclong_low_p2p lab=long_low_p2}
C {lab_pin.sym} 360 1650 0 1 {name=lclong_low_p2m lab=0}
C {capa.sym} 440 1620 0 0 {name=Clong_low_p3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 1590 0 1 {name=lclong_low_p3p lab=long_low_p3}
C {lab_pin.sym} 440 1650 0 1 {name=lclong_low_p3m lab=0}
C {bootstrap.sym} 0 1820 0 0 {name=xlong_low_n spice_primitive=true}
C {lab_pin.sym} -100 1820 0 0 {name=lxlong_low_n_0 lab=in_low}
C {lab_pin.sym} -100 1840 0 0 {name=lxlong_low_n_1 lab=long_low_n0}
C {lab_pin.sym} -100 1860 0 0 {name=lxlong_low_n_2 lab=long_low_n1}
C {lab_pin.sym} -100 1880 0 0 {name=lxlong_low_n_3 lab=long_low_n2}
C {lab_pin.sym} -100 1900 0 0 {name=lxlong_low_n_4 lab=long_low_n3}
C {lab_pin.sym} -100 1920 0 0 {name=lxlong_low_n_5 lab=ph_long}
C {lab_pin.sym} -100 1940 0 0 {name=lxlong_low_n_6 lab=vdd}
C {lab_pin.sym} -100 1960 0 0 {name=lxlong_low_n_7 lab=0}
C {capa.sym} 200 1880 0 0 {name=Clong_low_n0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1850 0 1 {name=lclong_low_n0p lab=long_low_n0}
C {lab_pin.sym} 200 1910 0 1 {name=lclong_low_n0m lab=0}
C {capa.sym} 280 1880 0 0 {name=Clong_low_n1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 1850 0 1 {name=lclong_low_n1p lab=long_low_n1}
C {lab_pin.sym} 280 1910 0 1 {name=lclong_low_n1m lab=0}
C {capa.sym} 360 1880 0 0 {name=Clong_low_n2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1850 0 1 {name=lclong_low_n2p lab=long_low_n2}
C {lab_pin.sym} 360 1910 0 1 {name=lclong_low_n2m lab=0}
C {capa.sym} 440 1880 0 0 {name=Clong_low_n3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 1850 0 1 {name=lclong_low_n3p lab=long_low_n3}
C {lab_pin.sym} 440 1910 0 1 {name=lclong_low_n3m lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=lVddp lab=vdd}
C {lab_pin.sym} -400 -170 0 1 {name=lVddm lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vhigh value="\{vcm + swing\}" savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=lVhighp lab=in_high}
C {lab_pin.sym} -300 -170 0 1 {name=lVhighm lab=0}
C {vsource.sym} -200 -200 0 0 {name=Vlow value="\{vcm - swing\}" savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=lVlowp lab=in_low}
C {lab_pin.sym} -200 -170 0 1 {name=lVlowm lab=0}
C {vsource.sym} -100 -200 0 0 {name=Vshort value="pulse(0 \{vdd\} \{start + delay\} \{edge\} \{edge\} \{short - edge\} 1)" savecurrent=false}
C {lab_pin.sym} -100 -230 0 1 {name=lVshortp lab=ph_short}
C {lab_pin.sym} -100 -170 0 1 {name=lVshortm lab=0}
C {vsource.sym} 0 -200 0 0 {name=Vlong value="pulse(0 \{vdd\} \{start + delay\} \{edge\} \{edge\} \{long - edge\} 1)" savecurrent=false}
C {lab_pin.sym} 0 -230 0 1 {name=lVlongp lab=ph_long}
C {lab_pin.sym} 0 -170 0 1 {name=lVlongm lab=0}
C {vsource.sym} 100 -200 0 0 {name=Vgrid value="pulse(0 1 \{start + delay\} \{grid\} \{grid\} \{grid\} \{4*grid\} \{floor((edge + settle)/(4*grid) + 0.5)\})" savecurrent=false}
C {lab_pin.sym} 100 -230 0 1 {name=lVgridp lab=grid_breaks}
C {lab_pin.sym} 100 -170 0 1 {name=lVgridm lab=0}
C {vsource.sym} 200 -200 0 0 {name=Vinstant value="pulse(0 1 \{start + short\} \{edge\} \{edge\} \{long - short - edge\} 1)" savecurrent=false}
C {lab_pin.sym} 200 -230 0 1 {name=lVinstantp lab=sample_breaks}
C {lab_pin.sym} 200 -170 0 1 {name=lVinstantm lab=0}
C {code.sym} -400 2200 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* bootstrap_sample.spice  Charge sampled in a 250 ns PH1 against a long PH1
* ----------------------------------------------------------------------------"}
C {code_shown.sym} -400 2300 0 0 {name=params only_toplevel=false place=header value=".param vcm     = 0.9
.param swing   = 0.315
.param vrefp   = 1.35
.param vrefn   = 0.45
.param cload   = 133f
.param start   = 100n
.param delay   = 5n
.param edge    = 1n
.param short   = 250n
.param long    = 5u
.csparam sample_short = \{start + short\}
.csparam sample_long  = \{start + long\}
.csparam stop         = \{start + long + delay\}

* Vgrid puts a breakpoint every grid step from the rise of PH1D until the
* units have settled, and Vinstant one on each sampling instant. The falls
* of PH1D come after the readings. The resolution run sets refine = 2.
.param settle  = 15n
.param refine  = 1
.param grid    = \{0.25n/refine\}
.csparam tstep        = \{grid\}
.csparam tmax         = \{10n/refine\}

* KLU halves the run time on the extracted cells
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 klu

* every unit starts from its previous reference
.ic v(short_high_p0)=\{vrefp\} v(short_high_p1)=\{vrefp\} v(short_high_p2)=\{vrefp\} v(short_high_p3)=\{vrefp\}
.ic v(short_high_n0)=\{vrefn\} v(short_high_n1)=\{vrefn\} v(short_high_n2)=\{vrefn\} v(short_high_n3)=\{vrefn\}
.ic v(short_low_p0)=\{vrefp\} v(short_low_p1)=\{vrefp\} v(short_low_p2)=\{vrefp\} v(short_low_p3)=\{vrefp\}
.ic v(short_low_n0)=\{vrefn\} v(short_low_n1)=\{vrefn\} v(short_low_n2)=\{vrefn\} v(short_low_n3)=\{vrefn\}
.ic v(long_high_p0)=\{vrefp\} v(long_high_p1)=\{vrefp\} v(long_high_p2)=\{vrefp\} v(long_high_p3)=\{vrefp\}
.ic v(long_high_n0)=\{vrefn\} v(long_high_n1)=\{vrefn\} v(long_high_n2)=\{vrefn\} v(long_high_n3)=\{vrefn\}
.ic v(long_low_p0)=\{vrefp\} v(long_low_p1)=\{vrefp\} v(long_low_p2)=\{vrefp\} v(long_low_p3)=\{vrefp\}
.ic v(long_low_n0)=\{vrefn\} v(long_low_n1)=\{vrefn\} v(long_low_n2)=\{vrefn\} v(long_low_n3)=\{vrefn\}"}
C {code_shown.sym} 400 2300 0 0 {name=control only_toplevel=false value=".control
  set numdgt = 12
  set short = ( short_high_p0 short_high_p1 short_high_p2 short_high_p3 short_high_n0 short_high_n1 short_high_n2 short_high_n3 short_low_p0 short_low_p1 short_low_p2 short_low_p3 short_low_n0 short_low_n1 short_low_n2 short_low_n3 )
  set long = ( long_high_p0 long_high_p1 long_high_p2 long_high_p3 long_high_n0 long_high_n1 long_high_n2 long_high_n3 long_low_p0 long_low_p1 long_low_p2 long_low_p3 long_low_n0 long_low_n1 long_low_n2 long_low_n3 )

  * The second run halves every step and tightens reltol and vntol
  * tenfold. abstol stays, because 1e-16 A stalled the run for over ten
  * minutes.
  foreach refine 1 2
    if $refine = 2
      alterparam refine = 2
      reset
      option reltol=1e-7 vntol=1e-10
    end
    save time $short $long in_high in_low
    tran $&tstep $&stop 0 $&tmax

    * A meas result keeps 7 digits, 1 uV at the high end, so each node is
    * read from its vector between the time points around its instant. A
    * reading that fails is not counted.
    let index = vector(length(time))
    let reading = vector(34)
    let taken = 0
    let n = 0
    foreach node $short $long in_high in_low
      let instant = sample_long
      if n < 16
        let instant = sample_short
      end
      let k = vecmax(index*(time le instant))
      unlet value
      let value = v($node)[k] + (instant - time[k])/(time[k + 1] - time[k])*(v($node)[k + 1] - v($node)[k])
      let reading[n] = value
      let taken = taken + 1 + 0*value
      let n = n + 1
    end

    * kept in const, where the second run leaves them
    set run = $curplot
    setplot const
    let reading$refine = \{$run\}.reading
    let taken$refine = \{$run\}.taken
    setplot $run
  end
  setplot const

  if taken1 + taken2 < 68
    echo Error: only $&taken1 and $&taken2 of 34 nodes read
  else
    * P less N half, each at its worst, so twice one unit's error
    let sample_err_uv = 2e6*vecmax(abs(reading1[0,15] - reading1[16,31]))
    print sample_err_uv

    * long samples against the input, which a switch that never closes misses
    let high_offset = vecmax(abs(reading1[16,23] - reading1[32]))
    let low_offset = vecmax(abs(reading1[24,31] - reading1[33]))
    let sample_offset_uv = 2e6*max(high_offset, low_offset)
    print sample_offset_uv

    * every sample of the second run against the first
    let sample_resolution_uv = 2e6*vecmax(abs(reading2[0,31] - reading1[0,31]))
    print sample_resolution_uv
  end
.endc"}
