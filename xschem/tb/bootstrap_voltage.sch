v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* bootstrap_voltage.sch  Node voltages of the bootstrap at VDD = 1.98 V
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Bootstrap node voltages at 1.98 V: both range ends, units from VREFP and from VREFN, two PH1D cycles} -40 -400 0 0 0.3 0.3 {}
C {bootstrap.sym} 0 0 0 0 {name=xhigh_p spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=lxhigh_p_0 lab=in_high}
C {lab_pin.sym} -100 20 0 0 {name=lxhigh_p_1 lab=high_p0}
C {lab_pin.sym} -100 40 0 0 {name=lxhigh_p_2 lab=high_p1}
C {lab_pin.sym} -100 60 0 0 {name=lxhigh_p_3 lab=high_p2}
C {lab_pin.sym} -100 80 0 0 {name=lxhigh_p_4 lab=high_p3}
C {lab_pin.sym} -100 100 0 0 {name=lxhigh_p_5 lab=ph1d}
C {lab_pin.sym} -100 120 0 0 {name=lxhigh_p_6 lab=vdd}
C {lab_pin.sym} -100 140 0 0 {name=lxhigh_p_7 lab=0}
C {capa.sym} 200 60 0 0 {name=Chigh_p0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 30 0 1 {name=lchigh_p0p lab=high_p0}
C {lab_pin.sym} 200 90 0 1 {name=lchigh_p0m lab=0}
C {capa.sym} 280 60 0 0 {name=Chigh_p1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 30 0 1 {name=lchigh_p1p lab=high_p1}
C {lab_pin.sym} 280 90 0 1 {name=lchigh_p1m lab=0}
C {capa.sym} 360 60 0 0 {name=Chigh_p2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 30 0 1 {name=lchigh_p2p lab=high_p2}
C {lab_pin.sym} 360 90 0 1 {name=lchigh_p2m lab=0}
C {capa.sym} 440 60 0 0 {name=Chigh_p3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 30 0 1 {name=lchigh_p3p lab=high_p3}
C {lab_pin.sym} 440 90 0 1 {name=lchigh_p3m lab=0}
C {bootstrap.sym} 0 260 0 0 {name=xhigh_n spice_primitive=true}
C {lab_pin.sym} -100 260 0 0 {name=lxhigh_n_0 lab=in_high}
C {lab_pin.sym} -100 280 0 0 {name=lxhigh_n_1 lab=high_n0}
C {lab_pin.sym} -100 300 0 0 {name=lxhigh_n_2 lab=high_n1}
C {lab_pin.sym} -100 320 0 0 {name=lxhigh_n_3 lab=high_n2}
C {lab_pin.sym} -100 340 0 0 {name=lxhigh_n_4 lab=high_n3}
C {lab_pin.sym} -100 360 0 0 {name=lxhigh_n_5 lab=ph1d}
C {lab_pin.sym} -100 380 0 0 {name=lxhigh_n_6 lab=vdd}
C {lab_pin.sym} -100 400 0 0 {name=lxhigh_n_7 lab=0}
C {capa.sym} 200 320 0 0 {name=Chigh_n0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 290 0 1 {name=lchigh_n0p lab=high_n0}
C {lab_pin.sym} 200 350 0 1 {name=lchigh_n0m lab=0}
C {capa.sym} 280 320 0 0 {name=Chigh_n1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 290 0 1 {name=lchigh_n1p lab=high_n1}
C {lab_pin.sym} 280 350 0 1 {name=lchigh_n1m lab=0}
C {capa.sym} 360 320 0 0 {name=Chigh_n2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 290 0 1 {name=lchigh_n2p lab=high_n2}
C {lab_pin.sym} 360 350 0 1 {name=lchigh_n2m lab=0}
C {capa.sym} 440 320 0 0 {name=Chigh_n3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 290 0 1 {name=lchigh_n3p lab=high_n3}
C {lab_pin.sym} 440 350 0 1 {name=lchigh_n3m lab=0}
C {bootstrap.sym} 0 520 0 0 {name=xlow_p spice_primitive=true}
C {lab_pin.sym} -100 520 0 0 {name=lxlow_p_0 lab=in_low}
C {lab_pin.sym} -100 540 0 0 {name=lxlow_p_1 lab=low_p0}
C {lab_pin.sym} -100 560 0 0 {name=lxlow_p_2 lab=low_p1}
C {lab_pin.sym} -100 580 0 0 {name=lxlow_p_3 lab=low_p2}
C {lab_pin.sym} -100 600 0 0 {name=lxlow_p_4 lab=low_p3}
C {lab_pin.sym} -100 620 0 0 {name=lxlow_p_5 lab=ph1d}
C {lab_pin.sym} -100 640 0 0 {name=lxlow_p_6 lab=vdd}
C {lab_pin.sym} -100 660 0 0 {name=lxlow_p_7 lab=0}
C {capa.sym} 200 580 0 0 {name=Clow_p0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 550 0 1 {name=lclow_p0p lab=low_p0}
C {lab_pin.sym} 200 610 0 1 {name=lclow_p0m lab=0}
C {capa.sym} 280 580 0 0 {name=Clow_p1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 550 0 1 {name=lclow_p1p lab=low_p1}
C {lab_pin.sym} 280 610 0 1 {name=lclow_p1m lab=0}
C {capa.sym} 360 580 0 0 {name=Clow_p2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 550 0 1 {name=lclow_p2p lab=low_p2}
C {lab_pin.sym} 360 610 0 1 {name=lclow_p2m lab=0}
C {capa.sym} 440 580 0 0 {name=Clow_p3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 550 0 1 {name=lclow_p3p lab=low_p3}
C {lab_pin.sym} 440 610 0 1 {name=lclow_p3m lab=0}
C {bootstrap.sym} 0 780 0 0 {name=xlow_n spice_primitive=true}
C {lab_pin.sym} -100 780 0 0 {name=lxlow_n_0 lab=in_low}
C {lab_pin.sym} -100 800 0 0 {name=lxlow_n_1 lab=low_n0}
C {lab_pin.sym} -100 820 0 0 {name=lxlow_n_2 lab=low_n1}
C {lab_pin.sym} -100 840 0 0 {name=lxlow_n_3 lab=low_n2}
C {lab_pin.sym} -100 860 0 0 {name=lxlow_n_4 lab=low_n3}
C {lab_pin.sym} -100 880 0 0 {name=lxlow_n_5 lab=ph1d}
C {lab_pin.sym} -100 900 0 0 {name=lxlow_n_6 lab=vdd}
C {lab_pin.sym} -100 920 0 0 {name=lxlow_n_7 lab=0}
C {capa.sym} 200 840 0 0 {name=Clow_n0 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 810 0 1 {name=lclow_n0p lab=low_n0}
C {lab_pin.sym} 200 870 0 1 {name=lclow_n0m lab=0}
C {capa.sym} 280 840 0 0 {name=Clow_n1 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 280 810 0 1 {name=lclow_n1p lab=low_n1}
C {lab_pin.sym} 280 870 0 1 {name=lclow_n1m lab=0}
C {capa.sym} 360 840 0 0 {name=Clow_n2 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 810 0 1 {name=lclow_n2p lab=low_n2}
C {lab_pin.sym} 360 870 0 1 {name=lclow_n2m lab=0}
C {capa.sym} 440 840 0 0 {name=Clow_n3 m=1 value=\{cload\} footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 440 810 0 1 {name=lclow_n3p lab=low_n3}
C {lab_pin.sym} 440 870 0 1 {name=lclow_n3m lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vdd value="\{vmax\}" savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=lVddp lab=vdd}
C {lab_pin.sym} -400 -170 0 1 {name=lVddm lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vhigh value="\{vcm + swing\}" savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=lVhighp lab=in_high}
C {lab_pin.sym} -300 -170 0 1 {name=lVhighm lab=0}
C {vsource.sym} -200 -200 0 0 {name=Vlow value="\{vcm - swing\}" savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=lVlowp lab=in_low}
C {lab_pin.sym} -200 -170 0 1 {name=lVlowm lab=0}
C {vsource.sym} -100 -200 0 0 {name=Vph1d value="pulse(0 \{vmax\} \{start\} \{edge\} \{edge\} \{phase - edge\} \{2*phase\})" savecurrent=false}
C {lab_pin.sym} -100 -230 0 1 {name=lVph1dp lab=ph1d}
C {lab_pin.sym} -100 -170 0 1 {name=lVph1dm lab=0}
C {code.sym} -400 1300 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* bootstrap_voltage.spice  Node voltages of the bootstrap at VDD = 1.98 V
* ----------------------------------------------------------------------------"}
C {code_shown.sym} -400 1400 0 0 {name=params only_toplevel=false place=header value="* the device rule is judged at the top of the supply range
.param vmax    = 1.98
.param vcm     = 0.9
.param swing   = 0.315
.param vrefp   = 1.35
.param vrefn   = 0.45
.param cload   = 133f
.param start   = 100n
.param edge    = 1n
.param phase   = 250n
.csparam stop  = \{start + 4*phase\}
.option reltol=1e-4 abstol=1e-14 vntol=1e-7

* every unit starts from its previous reference
.ic v(high_p0)=\{vrefp\} v(high_p1)=\{vrefp\} v(high_p2)=\{vrefp\} v(high_p3)=\{vrefp\}
.ic v(high_n0)=\{vrefn\} v(high_n1)=\{vrefn\} v(high_n2)=\{vrefn\} v(high_n3)=\{vrefn\}
.ic v(low_p0)=\{vrefp\} v(low_p1)=\{vrefp\} v(low_p2)=\{vrefp\} v(low_p3)=\{vrefp\}
.ic v(low_n0)=\{vrefn\} v(low_n1)=\{vrefn\} v(low_n2)=\{vrefn\} v(low_n3)=\{vrefn\}

* two inverters alone on the same clock: how far any CMOS stage swings past
* its rails at VDD = 1.98 V
XMPA inv_a ph1d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMNA inv_a ph1d 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPB inv_b inv_a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMNB inv_b inv_a 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1"}
C {code_shown.sym} 400 1400 0 0 {name=control only_toplevel=false value=".control
  set numdgt = 12
  tran 0.1n $&stop 0 0.1n

  * every node of every copy, for the device voltage check
  set filetype = ascii
  write bootstrap_voltage.raw

  meas tran gate_high_p_v max v(xhigh_p.gate)
  meas tran gate_high_n_v max v(xhigh_n.gate)
  meas tran gate_low_p_v max v(xlow_p.gate)
  meas tran gate_low_n_v max v(xlow_n.gate)
  print gate_high_p_v
  print gate_high_n_v
  print gate_low_p_v
  print gate_low_n_v

  * largest Vds of the lone inverters
  meas tran inverter_a_low min v(inv_a)
  meas tran inverter_a_high max v(inv_a)
  meas tran inverter_b_low min v(inv_b)
  meas tran inverter_b_high max v(inv_b)
  let supply = vecmax(v(vdd))
  let inverter_vds_v = max(max(supply - inverter_a_low, inverter_a_high), max(supply - inverter_b_low, inverter_b_high))
  print inverter_vds_v
.endc"}
