v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* mirror_dc.sch  Ratio error and output resistance of every mirror cell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Current ratio and output resistance of the cascode mirrors} -440 -500 0 0 0.3 0.3 {}
T {Every output follows one swept source through its own ammeter} -440 -460 0 0 0.25 0.25 {}
T {mirror_n1, 1:1} -100 -110 0 0 0.25 0.25 {}
T {mirror_n2, 1:2} 1200 -110 0 0 0.25 0.25 {}
T {ring_mirror_n2, 1:2} 2500 -110 0 0 0.25 0.25 {}
T {dnw_mirror_n1, 1:1} 3800 -110 0 0 0.25 0.25 {}
T {mirror_p1, 1:1} -100 590 0 0 0.25 0.25 {}
T {mirror_p2, 1:2} 1200 590 0 0 0.25 0.25 {}
T {ring_mirror_p1, 1:1} 2500 590 0 0 0.25 0.25 {}
N 760 290 760 320 {lab=io_mirror_n1}
N 2060 290 2060 320 {lab=io_mirror_n2}
N 3360 290 3360 320 {lab=io_ring_mirror_n2}
N 4660 290 4660 320 {lab=io_dnw_mirror_n1}
N 760 990 760 1020 {lab=io_mirror_p1}
N 2060 990 2060 1020 {lab=io_mirror_p2}
N 3360 990 3360 1020 {lab=io_ring_mirror_p1}
C {vsource.sym} -400 -300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -330 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -400 -270 0 1 {name=l1 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vbcn value=\{vbc_n\} savecurrent=false}
C {lab_pin.sym} -300 -330 0 1 {name=l2 lab=bcn}
C {lab_pin.sym} -300 -270 0 1 {name=l3 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vbcp value=\{vbc_p\} savecurrent=false}
C {lab_pin.sym} -200 -330 0 1 {name=l4 lab=bcp}
C {lab_pin.sym} -200 -270 0 1 {name=l5 lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vout value=0.9 savecurrent=false}
C {lab_pin.sym} -100 -330 0 1 {name=l6 lab=vo}
C {lab_pin.sym} -100 -270 0 1 {name=l7 lab=0}
C {mirror_n1.sym} 0 0 0 0 {name=Xmirror_n1 spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=l8 lab=in_mirror_n1}
C {lab_pin.sym} -100 20 0 0 {name=l9 lab=out_mirror_n1}
C {lab_pin.sym} -100 40 0 0 {name=l10 lab=bcn}
C {lab_pin.sym} -100 60 0 0 {name=l11 lab=0}
C {isource.sym} -100 350 0 0 {name=Imirror_n1 value=\{iref\}}
C {lab_pin.sym} -100 320 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -100 380 0 1 {name=l13 lab=in_mirror_n1}
C {vcvs.sym} 200 350 0 0 {name=Emirror_n1 value=1}
C {lab_pin.sym} 200 320 0 1 {name=l14 lab=drive_mirror_n1}
C {lab_pin.sym} 200 380 0 1 {name=l15 lab=0}
C {lab_pin.sym} 160 330 0 0 {name=l16 lab=vo}
C {lab_pin.sym} 160 370 0 0 {name=l17 lab=0}
C {vsource.sym} 480 350 0 0 {name=Vmirror_n1 value=0 savecurrent=false}
C {lab_pin.sym} 480 320 0 1 {name=l18 lab=drive_mirror_n1}
C {lab_pin.sym} 480 380 0 1 {name=l19 lab=out_mirror_n1}
C {bsource.sym} 760 350 0 0 {name=Bmirror_n1 VAR=V FUNC="1e6*i(Vmirror_n1)"}
C {lab_pin.sym} 760 290 0 1 {name=l20 lab=io_mirror_n1}
C {lab_pin.sym} 760 380 0 1 {name=l21 lab=0}
C {mirror_n2.sym} 1300 0 0 0 {name=Xmirror_n2 spice_primitive=true}
C {lab_pin.sym} 1200 0 0 0 {name=l22 lab=in_mirror_n2}
C {lab_pin.sym} 1200 20 0 0 {name=l23 lab=out_mirror_n2}
C {lab_pin.sym} 1200 40 0 0 {name=l24 lab=bcn}
C {lab_pin.sym} 1200 60 0 0 {name=l25 lab=0}
C {isource.sym} 1200 350 0 0 {name=Imirror_n2 value=\{iref\}}
C {lab_pin.sym} 1200 320 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1200 380 0 1 {name=l27 lab=in_mirror_n2}
C {vcvs.sym} 1500 350 0 0 {name=Emirror_n2 value=1}
C {lab_pin.sym} 1500 320 0 1 {name=l28 lab=drive_mirror_n2}
C {lab_pin.sym} 1500 380 0 1 {name=l29 lab=0}
C {lab_pin.sym} 1460 330 0 0 {name=l30 lab=vo}
C {lab_pin.sym} 1460 370 0 0 {name=l31 lab=0}
C {vsource.sym} 1780 350 0 0 {name=Vmirror_n2 value=0 savecurrent=false}
C {lab_pin.sym} 1780 320 0 1 {name=l32 lab=drive_mirror_n2}
C {lab_pin.sym} 1780 380 0 1 {name=l33 lab=out_mirror_n2}
C {bsource.sym} 2060 350 0 0 {name=Bmirror_n2 VAR=V FUNC="1e6*i(Vmirror_n2)"}
C {lab_pin.sym} 2060 290 0 1 {name=l34 lab=io_mirror_n2}
C {lab_pin.sym} 2060 380 0 1 {name=l35 lab=0}
C {ring_mirror_n2.sym} 2600 0 0 0 {name=Xring_mirror_n2 spice_primitive=true}
C {lab_pin.sym} 2500 0 0 0 {name=l36 lab=in_ring_mirror_n2}
C {lab_pin.sym} 2500 20 0 0 {name=l37 lab=out_ring_mirror_n2}
C {lab_pin.sym} 2500 40 0 0 {name=l38 lab=bcn}
C {lab_pin.sym} 2500 60 0 0 {name=l39 lab=0}
C {isource.sym} 2500 350 0 0 {name=Iring_mirror_n2 value=\{iref\}}
C {lab_pin.sym} 2500 320 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 2500 380 0 1 {name=l41 lab=in_ring_mirror_n2}
C {vcvs.sym} 2800 350 0 0 {name=Ering_mirror_n2 value=1}
C {lab_pin.sym} 2800 320 0 1 {name=l42 lab=drive_ring_mirror_n2}
C {lab_pin.sym} 2800 380 0 1 {name=l43 lab=0}
C {lab_pin.sym} 2760 330 0 0 {name=l44 lab=vo}
C {lab_pin.sym} 2760 370 0 0 {name=l45 lab=0}
C {vsource.sym} 3080 350 0 0 {name=Vring_mirror_n2 value=0 savecurrent=false}
C {lab_pin.sym} 3080 320 0 1 {name=l46 lab=drive_ring_mirror_n2}
C {lab_pin.sym} 3080 380 0 1 {name=l47 lab=out_ring_mirror_n2}
C {bsource.sym} 3360 350 0 0 {name=Bring_mirror_n2 VAR=V FUNC="1e6*i(Vring_mirror_n2)"}
C {lab_pin.sym} 3360 290 0 1 {name=l48 lab=io_ring_mirror_n2}
C {lab_pin.sym} 3360 380 0 1 {name=l49 lab=0}
C {dnw_mirror_n1.sym} 3900 0 0 0 {name=Xdnw_mirror_n1 spice_primitive=true}
C {lab_pin.sym} 3800 0 0 0 {name=l50 lab=in_dnw_mirror_n1}
C {lab_pin.sym} 3800 20 0 0 {name=l51 lab=out_dnw_mirror_n1}
C {lab_pin.sym} 3800 40 0 0 {name=l52 lab=bcn}
C {lab_pin.sym} 3800 60 0 0 {name=l53 lab=0}
C {lab_pin.sym} 3800 80 0 0 {name=l54 lab=vdd}
C {isource.sym} 3800 350 0 0 {name=Idnw_mirror_n1 value=\{iref\}}
C {lab_pin.sym} 3800 320 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 3800 380 0 1 {name=l56 lab=in_dnw_mirror_n1}
C {vcvs.sym} 4100 350 0 0 {name=Ednw_mirror_n1 value=1}
C {lab_pin.sym} 4100 320 0 1 {name=l57 lab=drive_dnw_mirror_n1}
C {lab_pin.sym} 4100 380 0 1 {name=l58 lab=0}
C {lab_pin.sym} 4060 330 0 0 {name=l59 lab=vo}
C {lab_pin.sym} 4060 370 0 0 {name=l60 lab=0}
C {vsource.sym} 4380 350 0 0 {name=Vdnw_mirror_n1 value=0 savecurrent=false}
C {lab_pin.sym} 4380 320 0 1 {name=l61 lab=drive_dnw_mirror_n1}
C {lab_pin.sym} 4380 380 0 1 {name=l62 lab=out_dnw_mirror_n1}
C {bsource.sym} 4660 350 0 0 {name=Bdnw_mirror_n1 VAR=V FUNC="1e6*i(Vdnw_mirror_n1)"}
C {lab_pin.sym} 4660 290 0 1 {name=l63 lab=io_dnw_mirror_n1}
C {lab_pin.sym} 4660 380 0 1 {name=l64 lab=0}
C {mirror_p1.sym} 0 700 0 0 {name=Xmirror_p1 spice_primitive=true}
C {lab_pin.sym} -100 700 0 0 {name=l65 lab=in_mirror_p1}
C {lab_pin.sym} -100 720 0 0 {name=l66 lab=out_mirror_p1}
C {lab_pin.sym} -100 740 0 0 {name=l67 lab=bcp}
C {lab_pin.sym} -100 760 0 0 {name=l68 lab=vdd}
C {isource.sym} -100 1050 0 0 {name=Imirror_p1 value=\{iref\}}
C {lab_pin.sym} -100 1020 0 1 {name=l69 lab=in_mirror_p1}
C {lab_pin.sym} -100 1080 0 1 {name=l70 lab=0}
C {vcvs.sym} 200 1050 0 0 {name=Emirror_p1 value=1}
C {lab_pin.sym} 200 1020 0 1 {name=l71 lab=drive_mirror_p1}
C {lab_pin.sym} 200 1080 0 1 {name=l72 lab=0}
C {lab_pin.sym} 160 1030 0 0 {name=l73 lab=vo}
C {lab_pin.sym} 160 1070 0 0 {name=l74 lab=0}
C {vsource.sym} 480 1050 0 0 {name=Vmirror_p1 value=0 savecurrent=false}
C {lab_pin.sym} 480 1020 0 1 {name=l75 lab=drive_mirror_p1}
C {lab_pin.sym} 480 1080 0 1 {name=l76 lab=out_mirror_p1}
C {bsource.sym} 760 1050 0 0 {name=Bmirror_p1 VAR=V FUNC="-1e6*i(Vmirror_p1)"}
C {lab_pin.sym} 760 990 0 1 {name=l77 lab=io_mirror_p1}
C {lab_pin.sym} 760 1080 0 1 {name=l78 lab=0}
C {mirror_p2.sym} 1300 700 0 0 {name=Xmirror_p2 spice_primitive=true}
C {lab_pin.sym} 1200 700 0 0 {name=l79 lab=in_mirror_p2}
C {lab_pin.sym} 1200 720 0 0 {name=l80 lab=out_mirror_p2}
C {lab_pin.sym} 1200 740 0 0 {name=l81 lab=bcp}
C {lab_pin.sym} 1200 760 0 0 {name=l82 lab=vdd}
C {isource.sym} 1200 1050 0 0 {name=Imirror_p2 value=\{iref\}}
C {lab_pin.sym} 1200 1020 0 1 {name=l83 lab=in_mirror_p2}
C {lab_pin.sym} 1200 1080 0 1 {name=l84 lab=0}
C {vcvs.sym} 1500 1050 0 0 {name=Emirror_p2 value=1}
C {lab_pin.sym} 1500 1020 0 1 {name=l85 lab=drive_mirror_p2}
C {lab_pin.sym} 1500 1080 0 1 {name=l86 lab=0}
C {lab_pin.sym} 1460 1030 0 0 {name=l87 lab=vo}
C {lab_pin.sym} 1460 1070 0 0 {name=l88 lab=0}
C {vsource.sym} 1780 1050 0 0 {name=Vmirror_p2 value=0 savecurrent=false}
C {lab_pin.sym} 1780 1020 0 1 {name=l89 lab=drive_mirror_p2}
C {lab_pin.sym} 1780 1080 0 1 {name=l90 lab=out_mirror_p2}
C {bsource.sym} 2060 1050 0 0 {name=Bmirror_p2 VAR=V FUNC="-1e6*i(Vmirror_p2)"}
C {lab_pin.sym} 2060 990 0 1 {name=l91 lab=io_mirror_p2}
C {lab_pin.sym} 2060 1080 0 1 {name=l92 lab=0}
C {ring_mirror_p1.sym} 2600 700 0 0 {name=Xring_mirror_p1 spice_primitive=true}
C {lab_pin.sym} 2500 700 0 0 {name=l93 lab=in_ring_mirror_p1}
C {lab_pin.sym} 2500 720 0 0 {name=l94 lab=out_ring_mirror_p1}
C {lab_pin.sym} 2500 740 0 0 {name=l95 lab=bcp}
C {lab_pin.sym} 2500 760 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 2500 780 0 0 {name=l97 lab=0}
C {isource.sym} 2500 1050 0 0 {name=Iring_mirror_p1 value=\{iref\}}
C {lab_pin.sym} 2500 1020 0 1 {name=l98 lab=in_ring_mirror_p1}
C {lab_pin.sym} 2500 1080 0 1 {name=l99 lab=0}
C {vcvs.sym} 2800 1050 0 0 {name=Ering_mirror_p1 value=1}
C {lab_pin.sym} 2800 1020 0 1 {name=l100 lab=drive_ring_mirror_p1}
C {lab_pin.sym} 2800 1080 0 1 {name=l101 lab=0}
C {lab_pin.sym} 2760 1030 0 0 {name=l102 lab=vo}
C {lab_pin.sym} 2760 1070 0 0 {name=l103 lab=0}
C {vsource.sym} 3080 1050 0 0 {name=Vring_mirror_p1 value=0 savecurrent=false}
C {lab_pin.sym} 3080 1020 0 1 {name=l104 lab=drive_ring_mirror_p1}
C {lab_pin.sym} 3080 1080 0 1 {name=l105 lab=out_ring_mirror_p1}
C {bsource.sym} 3360 1050 0 0 {name=Bring_mirror_p1 VAR=V FUNC="-1e6*i(Vring_mirror_p1)"}
C {lab_pin.sym} 3360 990 0 1 {name=l106 lab=io_ring_mirror_p1}
C {lab_pin.sym} 3360 1080 0 1 {name=l107 lab=0}
C {code.sym} -400 1500 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* mirror_dc.spice  Ratio error and output resistance of every mirror cell
* ----------------------------------------------------------------------------"}
C {code_shown.sym} -400 1600 0 0 {name=params only_toplevel=false place=header value=".param iref   = 10u
.param vbc_n  = 1.1
.param vbc_p  = \{vdd - 1.45\}"}
C {code_shown.sym} 600 1500 0 0 {name=control only_toplevel=false value=".control
  dc Vout 0.6 1.2 0.01
  meas dc i_mirror_n1 find v(io_mirror_n1) at=0.9
  meas dc lo_mirror_n1 find v(io_mirror_n1) at=0.8
  meas dc hi_mirror_n1 find v(io_mirror_n1) at=1.0
  meas dc i_mirror_n2 find v(io_mirror_n2) at=0.9
  meas dc lo_mirror_n2 find v(io_mirror_n2) at=0.8
  meas dc hi_mirror_n2 find v(io_mirror_n2) at=1.0
  meas dc i_ring_mirror_n2 find v(io_ring_mirror_n2) at=0.9
  meas dc lo_ring_mirror_n2 find v(io_ring_mirror_n2) at=0.8
  meas dc hi_ring_mirror_n2 find v(io_ring_mirror_n2) at=1.0
  meas dc i_dnw_mirror_n1 find v(io_dnw_mirror_n1) at=0.9
  meas dc lo_dnw_mirror_n1 find v(io_dnw_mirror_n1) at=0.8
  meas dc hi_dnw_mirror_n1 find v(io_dnw_mirror_n1) at=1.0
  meas dc i_mirror_p1 find v(io_mirror_p1) at=0.9
  meas dc lo_mirror_p1 find v(io_mirror_p1) at=0.8
  meas dc hi_mirror_p1 find v(io_mirror_p1) at=1.0
  meas dc i_mirror_p2 find v(io_mirror_p2) at=0.9
  meas dc lo_mirror_p2 find v(io_mirror_p2) at=0.8
  meas dc hi_mirror_p2 find v(io_mirror_p2) at=1.0
  meas dc i_ring_mirror_p1 find v(io_ring_mirror_p1) at=0.9
  meas dc lo_ring_mirror_p1 find v(io_ring_mirror_p1) at=0.8
  meas dc hi_ring_mirror_p1 find v(io_ring_mirror_p1) at=1.0
  let err_mirror_n1 = 100*(i_mirror_n1/(1*10) - 1)
  let rout_mirror_n1 = 0.2/(hi_mirror_n1 - lo_mirror_n1)
  echo ratio_err_mirror_n1_pct = $&err_mirror_n1
  echo rout_mirror_n1_mohm = $&rout_mirror_n1
  let err_mirror_n2 = 100*(i_mirror_n2/(2*10) - 1)
  let rout_mirror_n2 = 0.2/(hi_mirror_n2 - lo_mirror_n2)
  echo ratio_err_mirror_n2_pct = $&err_mirror_n2
  echo rout_mirror_n2_mohm = $&rout_mirror_n2
  let err_ring_mirror_n2 = 100*(i_ring_mirror_n2/(2*10) - 1)
  let rout_ring_mirror_n2 = 0.2/(hi_ring_mirror_n2 - lo_ring_mirror_n2)
  echo ratio_err_ring_mirror_n2_pct = $&err_ring_mirror_n2
  echo rout_ring_mirror_n2_mohm = $&rout_ring_mirror_n2
  let err_dnw_mirror_n1 = 100*(i_dnw_mirror_n1/(1*10) - 1)
  let rout_dnw_mirror_n1 = 0.2/(hi_dnw_mirror_n1 - lo_dnw_mirror_n1)
  echo ratio_err_dnw_mirror_n1_pct = $&err_dnw_mirror_n1
  echo rout_dnw_mirror_n1_mohm = $&rout_dnw_mirror_n1
  let err_mirror_p1 = 100*(i_mirror_p1/(1*10) - 1)
  let rout_mirror_p1 = 0.2/(lo_mirror_p1 - hi_mirror_p1)
  echo ratio_err_mirror_p1_pct = $&err_mirror_p1
  echo rout_mirror_p1_mohm = $&rout_mirror_p1
  let err_mirror_p2 = 100*(i_mirror_p2/(2*10) - 1)
  let rout_mirror_p2 = 0.2/(lo_mirror_p2 - hi_mirror_p2)
  echo ratio_err_mirror_p2_pct = $&err_mirror_p2
  echo rout_mirror_p2_mohm = $&rout_mirror_p2
  let err_ring_mirror_p1 = 100*(i_ring_mirror_p1/(1*10) - 1)
  let rout_ring_mirror_p1 = 0.2/(lo_ring_mirror_p1 - hi_ring_mirror_p1)
  echo ratio_err_ring_mirror_p1_pct = $&err_ring_mirror_p1
  echo rout_ring_mirror_p1_mohm = $&rout_ring_mirror_p1
.endc"}
