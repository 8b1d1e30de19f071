v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias start-up after a fast VDD ramp} -40 -400 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=ld0 lab=inp}
C {lab_pin.sym} -100 20 0 0 {name=ld1 lab=inn}
C {lab_pin.sym} -100 40 0 0 {name=ld2 lab=outp}
C {lab_pin.sym} -100 60 0 0 {name=ld3 lab=outn}
C {lab_pin.sym} -100 80 0 0 {name=ld4 lab=vbn}
C {lab_pin.sym} -100 100 0 0 {name=ld5 lab=vbn}
C {lab_pin.sym} -100 120 0 0 {name=ld6 lab=vdd}
C {lab_pin.sym} -100 140 0 0 {name=ld7 lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vdd value="pwl(0 0 \{tdelay\} 0 \{tdelay+tramp\} \{vdd\})"}
C {lab_pin.sym} -400 -230 0 1 {name=lVddp lab=vdd}
C {lab_pin.sym} -400 -170 0 1 {name=lVddm lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vip value=\{vcmi\}}
C {lab_pin.sym} -300 -230 0 1 {name=lVipp lab=inp}
C {lab_pin.sym} -300 -170 0 1 {name=lVipm lab=0}
C {vsource.sym} -200 -200 0 0 {name=Vin value=\{vcmi\}}
C {lab_pin.sym} -200 -230 0 1 {name=lVinp lab=inn}
C {lab_pin.sym} -200 -170 0 1 {name=lVinm lab=0}
C {capa.sym} 200 100 0 0 {name=Clp value=\{cload\} m=1}
C {lab_pin.sym} 200 70 0 1 {name=lClpp lab=outp}
C {lab_pin.sym} 200 130 0 1 {name=lClpm lab=0}
C {capa.sym} 300 100 0 0 {name=Cln value=\{cload\} m=1}
C {lab_pin.sym} 300 70 0 1 {name=lClnp lab=outn}
C {lab_pin.sym} 300 130 0 1 {name=lClnm lab=0}
C {code_shown.sym} -400 300 0 0 {name=params only_toplevel=false value=".param vcmi   = 0.45
.param cload  = 1.4p
.param tdelay = 1u
.param tramp  = 100n"}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value=".control
  tran 5n 21u
  meas tran t_vdd when v(vdd)=1.62 rise=1
  meas tran vbn_final find v(vbn) at=20u
  meas tran t_on when v(vbn)=0.5 rise=1
  let error = abs(v(vbn) - vbn_final)
  meas tran t_settled when error=0.01 fall=last
  let on_us = 1e6*(t_on - t_vdd)
  let startup_us = 1e6*(t_settled - t_vdd)
  echo vbn_final_v = $&vbn_final
  echo bias_on_us = $&on_us
  echo startup_us = $&startup_us
.endc"}
