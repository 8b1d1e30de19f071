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
.csparam stop         = \{start + long + 20n\}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9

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

  * sampling instant: PH1 falls, PH1D still high
  tran 1n $&stop 0 1n
  meas tran short_high_p0 find v(short_high_p0) at=$&sample_short
  meas tran long_high_p0 find v(long_high_p0) at=$&sample_long
  meas tran short_high_p1 find v(short_high_p1) at=$&sample_short
  meas tran long_high_p1 find v(long_high_p1) at=$&sample_long
  meas tran short_high_p2 find v(short_high_p2) at=$&sample_short
  meas tran long_high_p2 find v(long_high_p2) at=$&sample_long
  meas tran short_high_p3 find v(short_high_p3) at=$&sample_short
  meas tran long_high_p3 find v(long_high_p3) at=$&sample_long
  meas tran short_high_n0 find v(short_high_n0) at=$&sample_short
  meas tran long_high_n0 find v(long_high_n0) at=$&sample_long
  meas tran short_high_n1 find v(short_high_n1) at=$&sample_short
  meas tran long_high_n1 find v(long_high_n1) at=$&sample_long
  meas tran short_high_n2 find v(short_high_n2) at=$&sample_short
  meas tran long_high_n2 find v(long_high_n2) at=$&sample_long
  meas tran short_high_n3 find v(short_high_n3) at=$&sample_short
  meas tran long_high_n3 find v(long_high_n3) at=$&sample_long
  meas tran short_low_p0 find v(short_low_p0) at=$&sample_short
  meas tran long_low_p0 find v(long_low_p0) at=$&sample_long
  meas tran short_low_p1 find v(short_low_p1) at=$&sample_short
  meas tran long_low_p1 find v(long_low_p1) at=$&sample_long
  meas tran short_low_p2 find v(short_low_p2) at=$&sample_short
  meas tran long_low_p2 find v(long_low_p2) at=$&sample_long
  meas tran short_low_p3 find v(short_low_p3) at=$&sample_short
  meas tran long_low_p3 find v(long_low_p3) at=$&sample_long
  meas tran short_low_n0 find v(short_low_n0) at=$&sample_short
  meas tran long_low_n0 find v(long_low_n0) at=$&sample_long
  meas tran short_low_n1 find v(short_low_n1) at=$&sample_short
  meas tran long_low_n1 find v(long_low_n1) at=$&sample_long
  meas tran short_low_n2 find v(short_low_n2) at=$&sample_short
  meas tran long_low_n2 find v(long_low_n2) at=$&sample_long
  meas tran short_low_n3 find v(short_low_n3) at=$&sample_short
  meas tran long_low_n3 find v(long_low_n3) at=$&sample_long

  * P less N half, each at its worst, so twice one unit's error
  let error = vector(16)
  let error[0] = abs(short_high_p0 - long_high_p0)
  let error[1] = abs(short_high_p1 - long_high_p1)
  let error[2] = abs(short_high_p2 - long_high_p2)
  let error[3] = abs(short_high_p3 - long_high_p3)
  let error[4] = abs(short_high_n0 - long_high_n0)
  let error[5] = abs(short_high_n1 - long_high_n1)
  let error[6] = abs(short_high_n2 - long_high_n2)
  let error[7] = abs(short_high_n3 - long_high_n3)
  let error[8] = abs(short_low_p0 - long_low_p0)
  let error[9] = abs(short_low_p1 - long_low_p1)
  let error[10] = abs(short_low_p2 - long_low_p2)
  let error[11] = abs(short_low_p3 - long_low_p3)
  let error[12] = abs(short_low_n0 - long_low_n0)
  let error[13] = abs(short_low_n1 - long_low_n1)
  let error[14] = abs(short_low_n2 - long_low_n2)
  let error[15] = abs(short_low_n3 - long_low_n3)
  let sample_err_uv = 2e6*vecmax(error)
  print sample_err_uv

  * long samples against the input, which a switch that never closes misses
  meas tran input_high find v(in_high) at=$&sample_long
  meas tran input_low find v(in_low) at=$&sample_long
  let offset = vector(16)
  let offset[0] = abs(long_high_p0 - input_high)
  let offset[1] = abs(long_high_p1 - input_high)
  let offset[2] = abs(long_high_p2 - input_high)
  let offset[3] = abs(long_high_p3 - input_high)
  let offset[4] = abs(long_high_n0 - input_high)
  let offset[5] = abs(long_high_n1 - input_high)
  let offset[6] = abs(long_high_n2 - input_high)
  let offset[7] = abs(long_high_n3 - input_high)
  let offset[8] = abs(long_low_p0 - input_low)
  let offset[9] = abs(long_low_p1 - input_low)
  let offset[10] = abs(long_low_p2 - input_low)
  let offset[11] = abs(long_low_p3 - input_low)
  let offset[12] = abs(long_low_n0 - input_low)
  let offset[13] = abs(long_low_n1 - input_low)
  let offset[14] = abs(long_low_n2 - input_low)
  let offset[15] = abs(long_low_n3 - input_low)
  let sample_offset_uv = 2e6*vecmax(offset)
  print sample_offset_uv


  * first long run kept for the resolution
  let first = vector(16)
  let first[0] = long_high_p0
  let first[1] = long_high_p1
  let first[2] = long_high_p2
  let first[3] = long_high_p3
  let first[4] = long_high_n0
  let first[5] = long_high_n1
  let first[6] = long_high_n2
  let first[7] = long_high_n3
  let first[8] = long_low_p0
  let first[9] = long_low_p1
  let first[10] = long_low_p2
  let first[11] = long_low_p3
  let first[12] = long_low_n0
  let first[13] = long_low_n1
  let first[14] = long_low_n2
  let first[15] = long_low_n3
  setplot const
  let kept = tran1.first

  * long run again with half the time step
  tran 0.5n $&stop 0 0.5n
  meas tran again_high_p0 find v(long_high_p0) at=$&sample_long
  meas tran again_high_p1 find v(long_high_p1) at=$&sample_long
  meas tran again_high_p2 find v(long_high_p2) at=$&sample_long
  meas tran again_high_p3 find v(long_high_p3) at=$&sample_long
  meas tran again_high_n0 find v(long_high_n0) at=$&sample_long
  meas tran again_high_n1 find v(long_high_n1) at=$&sample_long
  meas tran again_high_n2 find v(long_high_n2) at=$&sample_long
  meas tran again_high_n3 find v(long_high_n3) at=$&sample_long
  meas tran again_low_p0 find v(long_low_p0) at=$&sample_long
  meas tran again_low_p1 find v(long_low_p1) at=$&sample_long
  meas tran again_low_p2 find v(long_low_p2) at=$&sample_long
  meas tran again_low_p3 find v(long_low_p3) at=$&sample_long
  meas tran again_low_n0 find v(long_low_n0) at=$&sample_long
  meas tran again_low_n1 find v(long_low_n1) at=$&sample_long
  meas tran again_low_n2 find v(long_low_n2) at=$&sample_long
  meas tran again_low_n3 find v(long_low_n3) at=$&sample_long
  let change = vector(16)
  let change[0] = abs(again_high_p0 - const.kept[0])
  let change[1] = abs(again_high_p1 - const.kept[1])
  let change[2] = abs(again_high_p2 - const.kept[2])
  let change[3] = abs(again_high_p3 - const.kept[3])
  let change[4] = abs(again_high_n0 - const.kept[4])
  let change[5] = abs(again_high_n1 - const.kept[5])
  let change[6] = abs(again_high_n2 - const.kept[6])
  let change[7] = abs(again_high_n3 - const.kept[7])
  let change[8] = abs(again_low_p0 - const.kept[8])
  let change[9] = abs(again_low_p1 - const.kept[9])
  let change[10] = abs(again_low_p2 - const.kept[10])
  let change[11] = abs(again_low_p3 - const.kept[11])
  let change[12] = abs(again_low_n0 - const.kept[12])
  let change[13] = abs(again_low_n1 - const.kept[13])
  let change[14] = abs(again_low_n2 - const.kept[14])
  let change[15] = abs(again_low_n3 - const.kept[15])
  let sample_resolution_uv = 2e6*vecmax(change)
  print sample_resolution_uv
.endc"}
