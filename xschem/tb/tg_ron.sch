v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* tg_ron.sch  On-resistance of the transmission-gate pairs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Transmission-gate pairs: clock on, both ends of each gate swept over its signal range, 1 mV across} -40 -400 0 0 0.3 0.3 {}
C {tg_ref.sym} 0 0 0 0 {name=xref spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=ld0 lab=sig_ref}
C {lab_pin.sym} -100 20 0 0 {name=ld1 lab=oa_ref}
C {lab_pin.sym} -100 40 0 0 {name=ld2 lab=sig_ref}
C {lab_pin.sym} -100 60 0 0 {name=ld3 lab=ob_ref}
C {lab_pin.sym} -100 80 0 0 {name=ld4 lab=vdd}
C {lab_pin.sym} -100 100 0 0 {name=ld5 lab=0}
C {lab_pin.sym} -100 120 0 0 {name=ld6 lab=vdd}
C {lab_pin.sym} -100 140 0 0 {name=ld7 lab=0}
C {tg_top.sym} 0 300 0 0 {name=xtop spice_primitive=true}
C {lab_pin.sym} -100 300 0 0 {name=ld8 lab=sig_top}
C {lab_pin.sym} -100 320 0 0 {name=ld9 lab=oa_top}
C {lab_pin.sym} -100 340 0 0 {name=ld10 lab=sig_top}
C {lab_pin.sym} -100 360 0 0 {name=ld11 lab=ob_top}
C {lab_pin.sym} -100 380 0 0 {name=ld12 lab=vdd}
C {lab_pin.sym} -100 400 0 0 {name=ld13 lab=0}
C {lab_pin.sym} -100 420 0 0 {name=ld14 lab=vdd}
C {lab_pin.sym} -100 440 0 0 {name=ld15 lab=0}
C {tg_cmfb.sym} 0 600 0 0 {name=xcmfb spice_primitive=true}
C {lab_pin.sym} -100 600 0 0 {name=ld16 lab=sig_cmfb}
C {lab_pin.sym} -100 620 0 0 {name=ld17 lab=oa_cmfb}
C {lab_pin.sym} -100 640 0 0 {name=ld18 lab=sig_cmfb}
C {lab_pin.sym} -100 660 0 0 {name=ld19 lab=ob_cmfb}
C {lab_pin.sym} -100 680 0 0 {name=ld20 lab=vdd}
C {lab_pin.sym} -100 700 0 0 {name=ld21 lab=0}
C {lab_pin.sym} -100 720 0 0 {name=ld22 lab=vdd}
C {lab_pin.sym} -100 740 0 0 {name=ld23 lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=lVddp lab=vdd}
C {lab_pin.sym} -400 -170 0 1 {name=lVddm lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vx value=0 savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=lVxp lab=x}
C {lab_pin.sym} -300 -170 0 1 {name=lVxm lab=0}
C {bsource.sym} -200 -200 0 0 {name=Bsig_ref VAR=V FUNC="\{lo_ref\} + (\{hi_ref\} - \{lo_ref\})*v(x)"}
C {lab_pin.sym} -200 -230 0 1 {name=lBsig_refp lab=sig_ref}
C {lab_pin.sym} -200 -170 0 1 {name=lBsig_refm lab=0}
C {vsource.sym} -100 -200 0 0 {name=Va_ref value=\{delta\} savecurrent=false}
C {lab_pin.sym} -100 -230 0 1 {name=lVa_refp lab=oa_ref}
C {lab_pin.sym} -100 -170 0 1 {name=lVa_refm lab=sig_ref}
C {vsource.sym} 0 -200 0 0 {name=Vb_ref value=\{delta\} savecurrent=false}
C {lab_pin.sym} 0 -230 0 1 {name=lVb_refp lab=ob_ref}
C {lab_pin.sym} 0 -170 0 1 {name=lVb_refm lab=sig_ref}
C {bsource.sym} 100 -200 0 0 {name=Bsig_top VAR=V FUNC="\{lo_top\} + (\{hi_top\} - \{lo_top\})*v(x)"}
C {lab_pin.sym} 100 -230 0 1 {name=lBsig_topp lab=sig_top}
C {lab_pin.sym} 100 -170 0 1 {name=lBsig_topm lab=0}
C {vsource.sym} 200 -200 0 0 {name=Va_top value=\{delta\} savecurrent=false}
C {lab_pin.sym} 200 -230 0 1 {name=lVa_topp lab=oa_top}
C {lab_pin.sym} 200 -170 0 1 {name=lVa_topm lab=sig_top}
C {vsource.sym} 300 -200 0 0 {name=Vb_top value=\{delta\} savecurrent=false}
C {lab_pin.sym} 300 -230 0 1 {name=lVb_topp lab=ob_top}
C {lab_pin.sym} 300 -170 0 1 {name=lVb_topm lab=sig_top}
C {bsource.sym} 400 -200 0 0 {name=Bsig_cmfb VAR=V FUNC="\{lo_cmfb\} + (\{hi_cmfb\} - \{lo_cmfb\})*v(x)"}
C {lab_pin.sym} 400 -230 0 1 {name=lBsig_cmfbp lab=sig_cmfb}
C {lab_pin.sym} 400 -170 0 1 {name=lBsig_cmfbm lab=0}
C {vsource.sym} 500 -200 0 0 {name=Va_cmfb value=\{delta\} savecurrent=false}
C {lab_pin.sym} 500 -230 0 1 {name=lVa_cmfbp lab=oa_cmfb}
C {lab_pin.sym} 500 -170 0 1 {name=lVa_cmfbm lab=sig_cmfb}
C {vsource.sym} 600 -200 0 0 {name=Vb_cmfb value=\{delta\} savecurrent=false}
C {lab_pin.sym} 600 -230 0 1 {name=lVb_cmfbp lab=ob_cmfb}
C {lab_pin.sym} 600 -170 0 1 {name=lVb_cmfbm lab=sig_cmfb}
C {code.sym} -400 900 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* tg_ron.spice  On-resistance of the transmission-gate pairs
* ----------------------------------------------------------------------------"}
C {code_shown.sym} -400 1000 0 0 {name=params only_toplevel=false value=".param delta   = 1m
.param lo_ref  = 0.45
.param hi_ref  = 1.35
.param lo_top  = 0.35
.param hi_top  = 0.55
.param lo_cmfb = 0.45
.param hi_cmfb = 1.35

* mismatch levels: VREFN, VCMI and CMC
.param at_ref  = 0.45
.param at_top  = 0.45
.param at_cmfb = 0.6
.csparam x_ref  = \{(at_ref - lo_ref)/(hi_ref - lo_ref)\}
.csparam x_top  = \{(at_top - lo_top)/(hi_top - lo_top)\}
.csparam x_cmfb = \{(at_cmfb - lo_cmfb)/(hi_cmfb - lo_cmfb)\}"}
C {code_shown.sym} 0 1000 0 0 {name=control only_toplevel=false value=".control
  set numdgt = 12

  * x from 0 to 1 sweeps each gate over its own range
  dc vx 0 1 0.005

  * Each cell's vectors have names of their own, so that a line that fails
  * leaves no figure rather than one of the cell before.

  * tg_ref
  let ra_ref = 1e-3*(v(oa_ref) - v(sig_ref))/(-i(va_ref))
  let rb_ref = 1e-3*(v(ob_ref) - v(sig_ref))/(-i(vb_ref))
  let peak_a_ref = vecmax(ra_ref)
  let peak_b_ref = vecmax(rb_ref)
  let ron_max_tg_ref_kohm = (peak_a_ref + peak_b_ref + abs(peak_a_ref - peak_b_ref))/2
  meas dc ron_a_tg_ref_kohm find ra_ref at=$&x_ref
  meas dc ron_b_tg_ref_kohm find rb_ref at=$&x_ref
  let ron_mismatch_tg_ref_pct = 200*(ron_a_tg_ref_kohm - ron_b_tg_ref_kohm)/(ron_a_tg_ref_kohm + ron_b_tg_ref_kohm)
  print ron_max_tg_ref_kohm
  print ron_mismatch_tg_ref_pct

  * tg_top
  let ra_top = 1e-3*(v(oa_top) - v(sig_top))/(-i(va_top))
  let rb_top = 1e-3*(v(ob_top) - v(sig_top))/(-i(vb_top))
  let peak_a_top = vecmax(ra_top)
  let peak_b_top = vecmax(rb_top)
  let ron_max_tg_top_kohm = (peak_a_top + peak_b_top + abs(peak_a_top - peak_b_top))/2
  meas dc ron_a_tg_top_kohm find ra_top at=$&x_top
  meas dc ron_b_tg_top_kohm find rb_top at=$&x_top
  let ron_mismatch_tg_top_pct = 200*(ron_a_tg_top_kohm - ron_b_tg_top_kohm)/(ron_a_tg_top_kohm + ron_b_tg_top_kohm)
  print ron_max_tg_top_kohm
  print ron_mismatch_tg_top_pct

  * tg_cmfb
  let ra_cmfb = 1e-3*(v(oa_cmfb) - v(sig_cmfb))/(-i(va_cmfb))
  let rb_cmfb = 1e-3*(v(ob_cmfb) - v(sig_cmfb))/(-i(vb_cmfb))
  let peak_a_cmfb = vecmax(ra_cmfb)
  let peak_b_cmfb = vecmax(rb_cmfb)
  let ron_max_tg_cmfb_kohm = (peak_a_cmfb + peak_b_cmfb + abs(peak_a_cmfb - peak_b_cmfb))/2
  meas dc ron_a_tg_cmfb_kohm find ra_cmfb at=$&x_cmfb
  meas dc ron_b_tg_cmfb_kohm find rb_cmfb at=$&x_cmfb
  let ron_mismatch_tg_cmfb_pct = 200*(ron_a_tg_cmfb_kohm - ron_b_tg_cmfb_kohm)/(ron_a_tg_cmfb_kohm + ron_b_tg_cmfb_kohm)
  print ron_max_tg_cmfb_kohm
  print ron_mismatch_tg_cmfb_pct
.endc"}
