v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA open-loop gain, phase margin and input common mode} -40 -400 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xdut spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=ld0 lab=inp}
C {lab_pin.sym} -100 20 0 0 {name=ld1 lab=inn}
C {lab_pin.sym} -100 40 0 0 {name=ld2 lab=outp}
C {lab_pin.sym} -100 60 0 0 {name=ld3 lab=outn}
C {lab_pin.sym} -100 80 0 0 {name=ld4 lab=cmc}
C {lab_pin.sym} -100 100 0 0 {name=ld5 lab=vbn}
C {lab_pin.sym} -100 120 0 0 {name=ld6 lab=vdd}
C {lab_pin.sym} -100 140 0 0 {name=ld7 lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -400 -230 0 1 {name=lVddp lab=vdd}
C {lab_pin.sym} -400 -170 0 1 {name=lVddm lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vicm value=\{vcmi\}}
C {lab_pin.sym} -300 -230 0 1 {name=lVicmp lab=vicm}
C {lab_pin.sym} -300 -170 0 1 {name=lVicmm lab=0}
C {bsource.sym} -200 -200 0 0 {name=Bcmc VAR=V FUNC="max(0, min(\{vdd\}, v(vbn) + 1000*(v(cmx) - \{vcmo\})))"}
C {lab_pin.sym} -200 -230 0 1 {name=lBcmcp lab=cmc}
C {lab_pin.sym} -200 -170 0 1 {name=lBcmcm lab=0}
C {vcvs.sym} 200 -200 0 0 {name=Ecmh value=0.5}
C {lab_pin.sym} 200 -230 0 1 {name=lEcmhp lab=cmh}
C {lab_pin.sym} 200 -170 0 1 {name=lEcmhm lab=0}
C {lab_pin.sym} 160 -220 0 0 {name=lEcmhcp lab=outp}
C {lab_pin.sym} 160 -180 0 0 {name=lEcmhcm lab=0}
C {vcvs.sym} 300 -200 0 0 {name=Ecmx value=0.5}
C {lab_pin.sym} 300 -230 0 1 {name=lEcmxp lab=cmx}
C {lab_pin.sym} 300 -170 0 1 {name=lEcmxm lab=cmh}
C {lab_pin.sym} 260 -220 0 0 {name=lEcmxcp lab=outn}
C {lab_pin.sym} 260 -180 0 0 {name=lEcmxcm lab=0}
C {vcvs.sym} 400 -200 0 0 {name=Efbp value=1}
C {lab_pin.sym} 400 -230 0 1 {name=lEfbpp lab=fbp}
C {lab_pin.sym} 400 -170 0 1 {name=lEfbpm lab=vicm}
C {lab_pin.sym} 360 -220 0 0 {name=lEfbpcp lab=outn}
C {lab_pin.sym} 360 -180 0 0 {name=lEfbpcm lab=cmx}
C {vcvs.sym} 500 -200 0 0 {name=Efbn value=1}
C {lab_pin.sym} 500 -230 0 1 {name=lEfbnp lab=fbn}
C {lab_pin.sym} 500 -170 0 1 {name=lEfbnm lab=vicm}
C {lab_pin.sym} 460 -220 0 0 {name=lEfbncp lab=outp}
C {lab_pin.sym} 460 -180 0 0 {name=lEfbncm lab=cmx}
C {vsource.sym} 400 0 0 0 {name=Vshiftp value=\{vshift/2\}}
C {lab_pin.sym} 400 -30 0 1 {name=lVshiftpp lab=fbsp}
C {lab_pin.sym} 400 30 0 1 {name=lVshiftpm lab=fbp}
C {vsource.sym} 500 0 0 0 {name=Vshiftn value=\{-vshift/2\}}
C {lab_pin.sym} 500 -30 0 1 {name=lVshiftnp lab=fbsn}
C {lab_pin.sym} 500 30 0 1 {name=lVshiftnm lab=fbn}
C {ind.sym} 400 100 0 0 {name=Lp value=1G m=1}
C {lab_pin.sym} 400 70 0 1 {name=lLpp lab=fbsp}
C {lab_pin.sym} 400 130 0 1 {name=lLpm lab=inp}
C {ind.sym} 500 100 0 0 {name=Ln value=1G m=1}
C {lab_pin.sym} 500 70 0 1 {name=lLnp lab=fbsn}
C {lab_pin.sym} 500 130 0 1 {name=lLnm lab=inn}
C {capa.sym} 600 100 0 0 {name=Cp value=1 m=1}
C {lab_pin.sym} 600 70 0 1 {name=lCpp lab=inp}
C {lab_pin.sym} 600 130 0 1 {name=lCpm lab=acp}
C {capa.sym} 700 100 0 0 {name=Cn value=1 m=1}
C {lab_pin.sym} 700 70 0 1 {name=lCnp lab=inn}
C {lab_pin.sym} 700 130 0 1 {name=lCnm lab=acn}
C {vsource.sym} 600 200 0 0 {name=Vacp value="dc 0 ac 0.5"}
C {lab_pin.sym} 600 170 0 1 {name=lVacpp lab=acp}
C {lab_pin.sym} 600 230 0 1 {name=lVacpm lab=0}
C {vsource.sym} 700 200 0 0 {name=Vacn value="dc 0 ac 0.5 180"}
C {lab_pin.sym} 700 170 0 1 {name=lVacnp lab=acn}
C {lab_pin.sym} 700 230 0 1 {name=lVacnm lab=0}
C {capa.sym} 200 100 0 0 {name=Clp value=\{cload\} m=1}
C {lab_pin.sym} 200 70 0 1 {name=lClpp lab=outp}
C {lab_pin.sym} 200 130 0 1 {name=lClpm lab=0}
C {capa.sym} 300 100 0 0 {name=Cln value=\{cload\} m=1}
C {lab_pin.sym} 300 70 0 1 {name=lClnp lab=outn}
C {lab_pin.sym} 300 130 0 1 {name=lClnm lab=0}
C {code_shown.sym} -400 300 0 0 {name=params only_toplevel=false value=".param vcmi  = 0.45
.param vcmo  = 0.855
.param cload = 1.4p
.param vshift = 0"}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value=".control
  op
  let vicm = (v(inp) + v(inn))/2
  let vicm_err = 1000*(vicm - 0.45)
  let vocm = (v(outp) + v(outn))/2
  let idd = -1e6*i(Vdd)
  echo vicm_v = $&vicm
  echo vicm_err_mv = $&vicm_err
  echo vocm_v = $&vocm
  echo idd_ua = $&idd
  ac dec 20 0.1 1g
  let gain = vdb(outp, outn)
  let phase = 180/pi*cph(v(outp) - v(outn))
  meas ac gain_db find gain at=0.1
  let sense = 180/pi*ph(v(outp) - v(outn))
  meas ac sense_deg find sense at=0.1
  if gain[0] > 0
    meas ac ugf when gain=0
    meas ac phase_ugf find phase at=ugf
    let pm = 180 + phase_ugf
    let ugf_mhz = ugf/1e6
    echo pm_deg = $&pm
    echo ugf_mhz = $&ugf_mhz
  else
    echo the gain at 0.1 Hz is below 0 dB, so it has no unity-gain frequency
  end
  alterparam vshift = 0.5
  reset
  ac dec 20 0.1 10
  let gain_pos = vdb(outp, outn)
  meas ac gain_pos_db find gain_pos at=0.1
  alterparam vshift = -0.5
  reset
  ac dec 20 0.1 10
  let gain_neg = vdb(outp, outn)
  meas ac gain_neg_db find gain_neg at=0.1
  alterparam vshift = 0.38
  reset
  ac dec 20 0.1 10
  let gain_swing = vdb(outp, outn)
  meas ac gain_swing_high find gain_swing at=0.1
  set swing_high = $&gain_swing_high
  alterparam vshift = -0.38
  reset
  ac dec 20 0.1 10
  let gain_swing = vdb(outp, outn)
  meas ac gain_swing_low find gain_swing at=0.1
  let swing_gain_db = min($swing_high, gain_swing_low)
  print swing_gain_db
.endc"}
