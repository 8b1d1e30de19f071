v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* res_dc.sch  Totals and tap ratios of the res_high_po strings
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {res_high_po strings: ends held at VREFP and VREFN, taps open} -40 -400 0 0 0.3 0.3 {}
C {res_ref.sym} 0 0 0 0 {name=xref spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=ld0 lab=rp}
C {lab_pin.sym} -100 20 0 0 {name=ld1 lab=r19}
C {lab_pin.sym} -100 40 0 0 {name=ld2 lab=r18}
C {lab_pin.sym} -100 60 0 0 {name=ld3 lab=r17}
C {lab_pin.sym} -100 80 0 0 {name=ld4 lab=r16}
C {lab_pin.sym} -100 100 0 0 {name=ld5 lab=r15}
C {lab_pin.sym} -100 120 0 0 {name=ld6 lab=r14}
C {lab_pin.sym} -100 140 0 0 {name=ld7 lab=r13}
C {lab_pin.sym} -100 160 0 0 {name=ld8 lab=r12}
C {lab_pin.sym} -100 180 0 0 {name=ld9 lab=r11}
C {lab_pin.sym} -100 200 0 0 {name=ld10 lab=rcmo}
C {lab_pin.sym} -100 220 0 0 {name=ld11 lab=r9}
C {lab_pin.sym} -100 240 0 0 {name=ld12 lab=r8}
C {lab_pin.sym} -100 260 0 0 {name=ld13 lab=r7}
C {lab_pin.sym} -100 280 0 0 {name=ld14 lab=r6}
C {lab_pin.sym} -100 300 0 0 {name=ld15 lab=r5}
C {lab_pin.sym} -100 320 0 0 {name=ld16 lab=r4}
C {lab_pin.sym} -100 340 0 0 {name=ld17 lab=r3}
C {lab_pin.sym} -100 360 0 0 {name=ld18 lab=r2}
C {lab_pin.sym} -100 380 0 0 {name=ld19 lab=r1}
C {lab_pin.sym} -100 400 0 0 {name=ld20 lab=rn}
C {lab_pin.sym} -100 420 0 0 {name=ld21 lab=rcmi}
C {lab_pin.sym} -100 440 0 0 {name=ld22 lab=0}
C {res_pair.sym} 0 600 0 0 {name=xpair spice_primitive=true}
C {lab_pin.sym} -100 600 0 0 {name=ld23 lab=ap}
C {lab_pin.sym} -100 620 0 0 {name=ld24 lab=a3}
C {lab_pin.sym} -100 640 0 0 {name=ld25 lab=a2}
C {lab_pin.sym} -100 660 0 0 {name=ld26 lab=a1}
C {lab_pin.sym} -100 680 0 0 {name=ld27 lab=an}
C {lab_pin.sym} -100 700 0 0 {name=ld28 lab=bp}
C {lab_pin.sym} -100 720 0 0 {name=ld29 lab=b3}
C {lab_pin.sym} -100 740 0 0 {name=ld30 lab=b2}
C {lab_pin.sym} -100 760 0 0 {name=ld31 lab=b1}
C {lab_pin.sym} -100 780 0 0 {name=ld32 lab=bn}
C {lab_pin.sym} -100 800 0 0 {name=ld33 lab=0}
C {res_wide.sym} 0 900 0 0 {name=xwide spice_primitive=true}
C {lab_pin.sym} -100 900 0 0 {name=ld34 lab=wp}
C {lab_pin.sym} -100 920 0 0 {name=ld35 lab=w7}
C {lab_pin.sym} -100 940 0 0 {name=ld36 lab=w6}
C {lab_pin.sym} -100 960 0 0 {name=ld37 lab=w5}
C {lab_pin.sym} -100 980 0 0 {name=ld38 lab=w4}
C {lab_pin.sym} -100 1000 0 0 {name=ld39 lab=w3}
C {lab_pin.sym} -100 1020 0 0 {name=ld40 lab=w2}
C {lab_pin.sym} -100 1040 0 0 {name=ld41 lab=w1}
C {lab_pin.sym} -100 1060 0 0 {name=ld42 lab=wn}
C {lab_pin.sym} -100 1080 0 0 {name=ld43 lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vrp value=\{vrefp\} savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=lVrpp lab=rp}
C {lab_pin.sym} -400 -170 0 1 {name=lVrpm lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vrn value=\{vrefn\} savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=lVrnp lab=rn}
C {lab_pin.sym} -300 -170 0 1 {name=lVrnm lab=0}
C {vsource.sym} -200 -200 0 0 {name=Vap value=\{vrefp\} savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=lVapp lab=ap}
C {lab_pin.sym} -200 -170 0 1 {name=lVapm lab=0}
C {vsource.sym} -100 -200 0 0 {name=Van value=\{vrefn\} savecurrent=false}
C {lab_pin.sym} -100 -230 0 1 {name=lVanp lab=an}
C {lab_pin.sym} -100 -170 0 1 {name=lVanm lab=0}
C {vsource.sym} 0 -200 0 0 {name=Vbp value=\{vrefp\} savecurrent=false}
C {lab_pin.sym} 0 -230 0 1 {name=lVbpp lab=bp}
C {lab_pin.sym} 0 -170 0 1 {name=lVbpm lab=0}
C {vsource.sym} 100 -200 0 0 {name=Vbn value=\{vrefn\} savecurrent=false}
C {lab_pin.sym} 100 -230 0 1 {name=lVbnp lab=bn}
C {lab_pin.sym} 100 -170 0 1 {name=lVbnm lab=0}
C {vsource.sym} 200 -200 0 0 {name=Vwp value=\{vrefp\} savecurrent=false}
C {lab_pin.sym} 200 -230 0 1 {name=lVwpp lab=wp}
C {lab_pin.sym} 200 -170 0 1 {name=lVwpm lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vwn value=\{vrefn\} savecurrent=false}
C {lab_pin.sym} 300 -230 0 1 {name=lVwnp lab=wn}
C {lab_pin.sym} 300 -170 0 1 {name=lVwnm lab=0}
C {code.sym} -400 1200 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* res_dc.spice  Totals and tap ratios of the res_high_po strings
* ----------------------------------------------------------------------------

.param vrefp = 1.35
.param vrefn = 0.45"}
C {code_shown.sym} 0 1200 0 0 {name=control only_toplevel=false value=".control
  set numdgt = 12
  op

  * res_ref, VREFP to VREFN, VCMO at the midpoint
  let r_total_res_ref_kohm = (v(rp) - v(rn))/(-i(vrp))/1e3
  let tap_err_res_ref_pct = 100*((v(rcmo) - v(rn))/(v(rp) - v(rn)) - 0.5)
  print r_total_res_ref_kohm
  print tap_err_res_ref_pct

  * res_pair, each string alone
  let r_a = (v(ap) - v(an))/(-i(vap))
  let r_b = (v(bp) - v(bn))/(-i(vbp))
  let r_total_res_pair_kohm = (r_a + r_b)/2/1e3
  let ratio_err_res_pair_pct = 100*(r_a/r_b - 1)
  print r_total_res_pair_kohm
  print ratio_err_res_pair_pct

  * res_wide, T4 at the midpoint
  let r_total_res_wide_kohm = (v(wp) - v(wn))/(-i(vwp))/1e3
  let tap_err_res_wide_pct = 100*((v(w4) - v(wn))/(v(wp) - v(wn)) - 0.5)
  print r_total_res_wide_kohm
  print tap_err_res_wide_pct
.endc"}
