v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* cmfb_cm.sch  Common-mode loop of the OTA with its switched-capacitor CMFB
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {OTA and CMFB clocked at 2 MHz: output common mode at three differential outputs, a 100 mV step of VCMO, and the CMFB's load} -40 -500 0 0 0.3 0.3 {}
C {ota.sym} 0 0 0 0 {name=xota spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=inn}
C {lab_pin.sym} -100 40 0 0 {name=l3 lab=outp}
C {lab_pin.sym} -100 60 0 0 {name=l4 lab=outn}
C {lab_pin.sym} -100 80 0 0 {name=l5 lab=cmc}
C {lab_pin.sym} -100 100 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} -100 120 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -100 140 0 0 {name=l8 lab=0}
C {cmfb.sym} 400 0 0 0 {name=xcm spice_primitive=true}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 300 20 0 0 {name=l10 lab=outn}
C {lab_pin.sym} 300 40 0 0 {name=l11 lab=cmc}
C {lab_pin.sym} 300 60 0 0 {name=l12 lab=vcmo}
C {lab_pin.sym} 300 80 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 300 100 0 0 {name=l14 lab=ph1}
C {lab_pin.sym} 300 120 0 0 {name=l15 lab=ph1b}
C {lab_pin.sym} 300 140 0 0 {name=l16 lab=ph2}
C {lab_pin.sym} 300 160 0 0 {name=l17 lab=ph2b}
C {lab_pin.sym} 300 180 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 300 200 0 0 {name=l19 lab=0}
C {cmfb.sym} 800 0 0 0 {name=xload spice_primitive=true}
C {lab_pin.sym} 700 0 0 0 {name=l20 lab=load}
C {lab_pin.sym} 700 20 0 0 {name=l21 lab=vcmo}
C {lab_pin.sym} 700 40 0 0 {name=l22 lab=cmcl}
C {lab_pin.sym} 700 60 0 0 {name=l23 lab=vcmo}
C {lab_pin.sym} 700 80 0 0 {name=l24 lab=cmcl}
C {lab_pin.sym} 700 100 0 0 {name=l25 lab=0}
C {lab_pin.sym} 700 120 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 700 140 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 700 160 0 0 {name=l28 lab=0}
C {lab_pin.sym} 700 180 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l30 lab=0}
C {vsource.sym} -400 -300 0 0 {name=Vdd value=\{vdd\}}
C {lab_pin.sym} -400 -330 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -400 -270 0 1 {name=l32 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vicm value=\{vcmi\}}
C {lab_pin.sym} -300 -330 0 1 {name=l33 lab=vicm}
C {lab_pin.sym} -300 -270 0 1 {name=l34 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vcmo value="PWL(0 \{vcmo\} \{tstep\} \{vcmo\} \{tstep + 1n\} \{vcmo + 0.1\})"}
C {lab_pin.sym} -200 -330 0 1 {name=l35 lab=vcmo}
C {lab_pin.sym} -200 -270 0 1 {name=l36 lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vcmcl value=\{vcmc\}}
C {lab_pin.sym} -100 -330 0 1 {name=l37 lab=cmcl}
C {lab_pin.sym} -100 -270 0 1 {name=l38 lab=0}
C {vsource.sym} 0 -300 0 0 {name=Vload value="dc \{vcmo\} ac 1"}
C {lab_pin.sym} 0 -330 0 1 {name=l39 lab=load}
C {lab_pin.sym} 0 -270 0 1 {name=l40 lab=0}
C {vsource.sym} 200 -300 0 0 {name=Vph1 value="PULSE(\{vdd\} 0 229n 1n 1n 270n 500n)"}
C {lab_pin.sym} 200 -330 0 1 {name=l41 lab=ph1}
C {lab_pin.sym} 200 -270 0 1 {name=l42 lab=0}
C {vsource.sym} 300 -300 0 0 {name=Vph1b value="PULSE(0 \{vdd\} 229n 1n 1n 270n 500n)"}
C {lab_pin.sym} 300 -330 0 1 {name=l43 lab=ph1b}
C {lab_pin.sym} 300 -270 0 1 {name=l44 lab=0}
C {vsource.sym} 400 -300 0 0 {name=Vph2 value="PULSE(0 \{vdd\} 250n 1n 1n 229n 500n)"}
C {lab_pin.sym} 400 -330 0 1 {name=l45 lab=ph2}
C {lab_pin.sym} 400 -270 0 1 {name=l46 lab=0}
C {vsource.sym} 500 -300 0 0 {name=Vph2b value="PULSE(\{vdd\} 0 250n 1n 1n 229n 500n)"}
C {lab_pin.sym} 500 -330 0 1 {name=l47 lab=ph2b}
C {lab_pin.sym} 500 -270 0 1 {name=l48 lab=0}
C {bsource.sym} -400 300 0 0 {name=Bservo VAR=I FUNC="1m*(v(cmx) - v(vcmo))*exp(-time/2n)"}
C {lab_pin.sym} -400 270 0 1 {name=l100 lab=0}
C {lab_pin.sym} -400 330 0 1 {name=l101 lab=cmc}
C {vcvs.sym} 0 300 0 0 {name=Ecmh value=0.5}
C {lab_pin.sym} 0 270 0 1 {name=l57 lab=cmh}
C {lab_pin.sym} 0 330 0 1 {name=l58 lab=0}
C {lab_pin.sym} -40 280 0 0 {name=l59 lab=outp}
C {lab_pin.sym} -40 320 0 0 {name=l60 lab=0}
C {vcvs.sym} 100 300 0 0 {name=Ecmx value=0.5}
C {lab_pin.sym} 100 270 0 1 {name=l61 lab=cmx}
C {lab_pin.sym} 100 330 0 1 {name=l62 lab=cmh}
C {lab_pin.sym} 60 280 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 60 320 0 0 {name=l64 lab=0}
C {vcvs.sym} 200 300 0 0 {name=Efbp value=1}
C {lab_pin.sym} 200 270 0 1 {name=l65 lab=fbp}
C {lab_pin.sym} 200 330 0 1 {name=l66 lab=vicm}
C {lab_pin.sym} 160 280 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 160 320 0 0 {name=l68 lab=cmx}
C {vcvs.sym} 300 300 0 0 {name=Efbn value=1}
C {lab_pin.sym} 300 270 0 1 {name=l69 lab=fbn}
C {lab_pin.sym} 300 330 0 1 {name=l70 lab=vicm}
C {lab_pin.sym} 260 280 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 260 320 0 0 {name=l72 lab=cmx}
C {vsource.sym} 200 450 0 0 {name=Vshiftp value="PWL(0 0 1u 0 1.001u \{swing/2\} 2u \{swing/2\} 2.001u \{-swing/2\} 3u \{-swing/2\} 3.001u 0)"}
C {lab_pin.sym} 200 420 0 1 {name=l73 lab=inp}
C {lab_pin.sym} 200 480 0 1 {name=l74 lab=fbp}
C {vsource.sym} 300 450 0 0 {name=Vshiftn value="PWL(0 0 1u 0 1.001u \{-swing/2\} 2u \{-swing/2\} 2.001u \{swing/2\} 3u \{swing/2\} 3.001u 0)"}
C {lab_pin.sym} 300 420 0 1 {name=l75 lab=inn}
C {lab_pin.sym} 300 480 0 1 {name=l76 lab=fbn}
C {capa.sym} 500 300 0 0 {name=Clp m=1 value=\{cload\}}
C {lab_pin.sym} 500 270 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 500 330 0 1 {name=l78 lab=0}
C {capa.sym} 600 300 0 0 {name=Cln m=1 value=\{cload\}}
C {lab_pin.sym} 600 270 0 1 {name=l79 lab=outn}
C {lab_pin.sym} 600 330 0 1 {name=l80 lab=0}
C {code.sym} -400 700 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* cmfb_cm.spice  Common-mode loop of the OTA with its switched-capacitor CMFB
* ----------------------------------------------------------------------------
"}
C {code_shown.sym} -400 800 0 0 {name=params only_toplevel=false place=header value=".param vcmi  = 0.45
.param vcmo  = 0.855
.param vcmc  = 0.65

* 1 pF of load and 0.6 pF for Ci in series with the summing node
.param cload = 1.6p
.param swing = 0.5
.param tstep = 3u

* KLU halves the run time on the extracted cells
.option klu

* In the operating point a current into CMC holds the output common mode at
* VCMO, which sets CMC near VBN, and it dies away in the first nanoseconds.
"}
C {code_shown.sym} 400 800 0 0 {name=control only_toplevel=false value=".control
  save v(outp) v(outn) v(cmc) v(vbn) v(vcmo) i(vload)
  tran 2n 7.98u
  let cm = (v(outp) + v(outn))/2 - v(vcmo)
  let vod = v(outp) - v(outn)

  * set state, then the end of PH2 at each differential output
  meas tran start_cmc find v(cmc) at=0
  meas tran start_vbn find v(vbn) at=0
  let set_state_mv = 1000*(start_cmc - start_vbn)
  print set_state_mv
  meas tran cm_zero find cm at=0.978u
  meas tran cm_high find cm at=1.978u
  meas tran cm_low find cm at=2.978u
  meas tran vod_high find vod at=1.978u
  meas tran vod_low find vod at=2.978u
  let cm_zero_mv = 1000*cm_zero
  let cm_high_mv = 1000*cm_high
  let cm_low_mv = 1000*cm_low
  let cm_error_mv = cm_zero_mv
  if abs(cm_high_mv) > abs(cm_error_mv)
    let cm_error_mv = cm_high_mv
  end
  if abs(cm_low_mv) > abs(cm_error_mv)
    let cm_error_mv = cm_low_mv
  end
  print cm_zero_mv cm_high_mv cm_low_mv cm_error_mv vod_high vod_low

  * ten cycles after the VCMO step, read at the end of each PH2
  let cm_sign_changes = 0
  let previous = 0
  let cycle = 6
  while cycle < 16
    let instant = 478e-9 + cycle*500e-9
    meas tran cm_step find cm at=$&instant
    if cm_step*previous < 0
      let cm_sign_changes = cm_sign_changes + 1
    end
    let previous = cm_step
    let cycle = cycle + 1
  end
  let cm_decay = abs(cm_step)/0.1
  print cm_decay cm_sign_changes

  * the CMFB seen from one output in PH2
  ac lin 1 1meg 1meg
  let cmfb_load_ff = -1e15*imag(i(vload))/(2*pi*1e6)
  print cmfb_load_ff
.endc
"}
