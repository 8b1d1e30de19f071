v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* pair_mc.sch  Input offset of every pair cell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Input offset of the differential pairs} -440 -500 0 0 0.3 0.3 {}
T {Every pair sees the same differential sweep on its B gate} -440 -460 0 0 0.25 0.25 {}
T {nfet pairs: drains held at VDD, tail current to ground} -440 -120 0 0 0.25 0.25 {}
T {pfet pairs: drains held at ground, tail current from VDD} -440 1280 0 0 0.25 0.25 {}
N 740 290 740 320 {lab=id_pair_n1}
N 2040 290 2040 320 {lab=id_pair_n2}
N 3340 290 3340 320 {lab=id_pair_n3}
N 740 990 740 1020 {lab=id_ring_pair_n1}
N 2040 990 2040 1020 {lab=id_dnw_pair_n1}
N 3340 990 3340 1020 {lab=id_dnw_pair_n2}
N 740 1690 740 1720 {lab=id_pair_p1}
N 2040 1690 2040 1720 {lab=id_pair_p2}
N 3340 1690 3340 1720 {lab=id_pair_p3}
C {vsource.sym} -400 -300 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -330 0 1 {name=l0 lab=vdd}
C {lab_pin.sym} -400 -270 0 1 {name=l1 lab=0}
C {vsource.sym} -300 -300 0 0 {name=Vcmn value=\{vcm_n\} savecurrent=false}
C {lab_pin.sym} -300 -330 0 1 {name=l2 lab=cmn}
C {lab_pin.sym} -300 -270 0 1 {name=l3 lab=0}
C {vsource.sym} -200 -300 0 0 {name=Vcmp value=\{vcm_p\} savecurrent=false}
C {lab_pin.sym} -200 -330 0 1 {name=l4 lab=cmp}
C {lab_pin.sym} -200 -270 0 1 {name=l5 lab=0}
C {vsource.sym} -100 -300 0 0 {name=Vdiff value=0 savecurrent=false}
C {lab_pin.sym} -100 -330 0 1 {name=l6 lab=diff}
C {lab_pin.sym} -100 -270 0 1 {name=l7 lab=0}
C {vcvs.sym} 100 -300 0 0 {name=Egbn value=1}
C {lab_pin.sym} 100 -330 0 1 {name=l8 lab=gbn}
C {lab_pin.sym} 100 -270 0 1 {name=l9 lab=cmn}
C {lab_pin.sym} 60 -320 0 0 {name=l10 lab=diff}
C {lab_pin.sym} 60 -280 0 0 {name=l11 lab=0}
C {vcvs.sym} 300 -300 0 0 {name=Egbp value=1}
C {lab_pin.sym} 300 -330 0 1 {name=l12 lab=gbp}
C {lab_pin.sym} 300 -270 0 1 {name=l13 lab=cmp}
C {lab_pin.sym} 260 -320 0 0 {name=l14 lab=diff}
C {lab_pin.sym} 260 -280 0 0 {name=l15 lab=0}
C {pair_n1.sym} 0 0 0 0 {name=Xpair_n1 spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=l16 lab=da_pair_n1}
C {lab_pin.sym} -100 20 0 0 {name=l17 lab=db_pair_n1}
C {lab_pin.sym} -100 40 0 0 {name=l18 lab=cmn}
C {lab_pin.sym} -100 60 0 0 {name=l19 lab=gbn}
C {lab_pin.sym} -100 80 0 0 {name=l20 lab=s_pair_n1}
C {lab_pin.sym} -100 100 0 0 {name=l21 lab=0}
C {isource.sym} -100 350 0 0 {name=Ipair_n1 value=\{itail\}}
C {lab_pin.sym} -100 320 0 1 {name=l22 lab=s_pair_n1}
C {lab_pin.sym} -100 380 0 1 {name=l23 lab=0}
C {vsource.sym} 180 350 0 0 {name=Va_pair_n1 value=0 savecurrent=false}
C {lab_pin.sym} 180 320 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 180 380 0 1 {name=l25 lab=da_pair_n1}
C {vsource.sym} 460 350 0 0 {name=Vb_pair_n1 value=0 savecurrent=false}
C {lab_pin.sym} 460 320 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 460 380 0 1 {name=l27 lab=db_pair_n1}
C {bsource.sym} 740 350 0 0 {name=Bpair_n1 VAR=V FUNC="1e6*(i(Va_pair_n1) - i(Vb_pair_n1))"}
C {lab_pin.sym} 740 290 0 1 {name=l28 lab=id_pair_n1}
C {lab_pin.sym} 740 380 0 1 {name=l29 lab=0}
C {pair_n2.sym} 1300 0 0 0 {name=Xpair_n2 spice_primitive=true}
C {lab_pin.sym} 1200 0 0 0 {name=l30 lab=da_pair_n2}
C {lab_pin.sym} 1200 20 0 0 {name=l31 lab=db_pair_n2}
C {lab_pin.sym} 1200 40 0 0 {name=l32 lab=cmn}
C {lab_pin.sym} 1200 60 0 0 {name=l33 lab=gbn}
C {lab_pin.sym} 1200 80 0 0 {name=l34 lab=s_pair_n2}
C {lab_pin.sym} 1200 100 0 0 {name=l35 lab=0}
C {isource.sym} 1200 350 0 0 {name=Ipair_n2 value=\{itail\}}
C {lab_pin.sym} 1200 320 0 1 {name=l36 lab=s_pair_n2}
C {lab_pin.sym} 1200 380 0 1 {name=l37 lab=0}
C {vsource.sym} 1480 350 0 0 {name=Va_pair_n2 value=0 savecurrent=false}
C {lab_pin.sym} 1480 320 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1480 380 0 1 {name=l39 lab=da_pair_n2}
C {vsource.sym} 1760 350 0 0 {name=Vb_pair_n2 value=0 savecurrent=false}
C {lab_pin.sym} 1760 320 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 1760 380 0 1 {name=l41 lab=db_pair_n2}
C {bsource.sym} 2040 350 0 0 {name=Bpair_n2 VAR=V FUNC="1e6*(i(Va_pair_n2) - i(Vb_pair_n2))"}
C {lab_pin.sym} 2040 290 0 1 {name=l42 lab=id_pair_n2}
C {lab_pin.sym} 2040 380 0 1 {name=l43 lab=0}
C {pair_n3.sym} 2600 0 0 0 {name=Xpair_n3 spice_primitive=true}
C {lab_pin.sym} 2500 0 0 0 {name=l44 lab=da_pair_n3}
C {lab_pin.sym} 2500 20 0 0 {name=l45 lab=db_pair_n3}
C {lab_pin.sym} 2500 40 0 0 {name=l46 lab=cmn}
C {lab_pin.sym} 2500 60 0 0 {name=l47 lab=gbn}
C {lab_pin.sym} 2500 80 0 0 {name=l48 lab=s_pair_n3}
C {lab_pin.sym} 2500 100 0 0 {name=l49 lab=0}
C {isource.sym} 2500 350 0 0 {name=Ipair_n3 value=\{itail\}}
C {lab_pin.sym} 2500 320 0 1 {name=l50 lab=s_pair_n3}
C {lab_pin.sym} 2500 380 0 1 {name=l51 lab=0}
C {vsource.sym} 2780 350 0 0 {name=Va_pair_n3 value=0 savecurrent=false}
C {lab_pin.sym} 2780 320 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 2780 380 0 1 {name=l53 lab=da_pair_n3}
C {vsource.sym} 3060 350 0 0 {name=Vb_pair_n3 value=0 savecurrent=false}
C {lab_pin.sym} 3060 320 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 3060 380 0 1 {name=l55 lab=db_pair_n3}
C {bsource.sym} 3340 350 0 0 {name=Bpair_n3 VAR=V FUNC="1e6*(i(Va_pair_n3) - i(Vb_pair_n3))"}
C {lab_pin.sym} 3340 290 0 1 {name=l56 lab=id_pair_n3}
C {lab_pin.sym} 3340 380 0 1 {name=l57 lab=0}
C {ring_pair_n1.sym} 0 700 0 0 {name=Xring_pair_n1 spice_primitive=true}
C {lab_pin.sym} -100 700 0 0 {name=l58 lab=da_ring_pair_n1}
C {lab_pin.sym} -100 720 0 0 {name=l59 lab=db_ring_pair_n1}
C {lab_pin.sym} -100 740 0 0 {name=l60 lab=cmn}
C {lab_pin.sym} -100 760 0 0 {name=l61 lab=gbn}
C {lab_pin.sym} -100 780 0 0 {name=l62 lab=s_ring_pair_n1}
C {lab_pin.sym} -100 800 0 0 {name=l63 lab=0}
C {isource.sym} -100 1050 0 0 {name=Iring_pair_n1 value=\{itail\}}
C {lab_pin.sym} -100 1020 0 1 {name=l64 lab=s_ring_pair_n1}
C {lab_pin.sym} -100 1080 0 1 {name=l65 lab=0}
C {vsource.sym} 180 1050 0 0 {name=Va_ring_pair_n1 value=0 savecurrent=false}
C {lab_pin.sym} 180 1020 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 180 1080 0 1 {name=l67 lab=da_ring_pair_n1}
C {vsource.sym} 460 1050 0 0 {name=Vb_ring_pair_n1 value=0 savecurrent=false}
C {lab_pin.sym} 460 1020 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 460 1080 0 1 {name=l69 lab=db_ring_pair_n1}
C {bsource.sym} 740 1050 0 0 {name=Bring_pair_n1 VAR=V FUNC="1e6*(i(Va_ring_pair_n1) - i(Vb_ring_pair_n1))"}
C {lab_pin.sym} 740 990 0 1 {name=l70 lab=id_ring_pair_n1}
C {lab_pin.sym} 740 1080 0 1 {name=l71 lab=0}
C {dnw_pair_n1.sym} 1300 700 0 0 {name=Xdnw_pair_n1 spice_primitive=true}
C {lab_pin.sym} 1200 700 0 0 {name=l72 lab=da_dnw_pair_n1}
C {lab_pin.sym} 1200 720 0 0 {name=l73 lab=db_dnw_pair_n1}
C {lab_pin.sym} 1200 740 0 0 {name=l74 lab=cmn}
C {lab_pin.sym} 1200 760 0 0 {name=l75 lab=gbn}
C {lab_pin.sym} 1200 780 0 0 {name=l76 lab=s_dnw_pair_n1}
C {lab_pin.sym} 1200 800 0 0 {name=l77 lab=0}
C {lab_pin.sym} 1200 820 0 0 {name=l78 lab=vdd}
C {isource.sym} 1200 1050 0 0 {name=Idnw_pair_n1 value=\{itail\}}
C {lab_pin.sym} 1200 1020 0 1 {name=l79 lab=s_dnw_pair_n1}
C {lab_pin.sym} 1200 1080 0 1 {name=l80 lab=0}
C {vsource.sym} 1480 1050 0 0 {name=Va_dnw_pair_n1 value=0 savecurrent=false}
C {lab_pin.sym} 1480 1020 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1480 1080 0 1 {name=l82 lab=da_dnw_pair_n1}
C {vsource.sym} 1760 1050 0 0 {name=Vb_dnw_pair_n1 value=0 savecurrent=false}
C {lab_pin.sym} 1760 1020 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1760 1080 0 1 {name=l84 lab=db_dnw_pair_n1}
C {bsource.sym} 2040 1050 0 0 {name=Bdnw_pair_n1 VAR=V FUNC="1e6*(i(Va_dnw_pair_n1) - i(Vb_dnw_pair_n1))"}
C {lab_pin.sym} 2040 990 0 1 {name=l85 lab=id_dnw_pair_n1}
C {lab_pin.sym} 2040 1080 0 1 {name=l86 lab=0}
C {dnw_pair_n2.sym} 2600 700 0 0 {name=Xdnw_pair_n2 spice_primitive=true}
C {lab_pin.sym} 2500 700 0 0 {name=l87 lab=da_dnw_pair_n2}
C {lab_pin.sym} 2500 720 0 0 {name=l88 lab=db_dnw_pair_n2}
C {lab_pin.sym} 2500 740 0 0 {name=l89 lab=cmn}
C {lab_pin.sym} 2500 760 0 0 {name=l90 lab=gbn}
C {lab_pin.sym} 2500 780 0 0 {name=l91 lab=s_dnw_pair_n2}
C {lab_pin.sym} 2500 800 0 0 {name=l92 lab=0}
C {lab_pin.sym} 2500 820 0 0 {name=l93 lab=vdd}
C {isource.sym} 2500 1050 0 0 {name=Idnw_pair_n2 value=\{itail\}}
C {lab_pin.sym} 2500 1020 0 1 {name=l94 lab=s_dnw_pair_n2}
C {lab_pin.sym} 2500 1080 0 1 {name=l95 lab=0}
C {vsource.sym} 2780 1050 0 0 {name=Va_dnw_pair_n2 value=0 savecurrent=false}
C {lab_pin.sym} 2780 1020 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 2780 1080 0 1 {name=l97 lab=da_dnw_pair_n2}
C {vsource.sym} 3060 1050 0 0 {name=Vb_dnw_pair_n2 value=0 savecurrent=false}
C {lab_pin.sym} 3060 1020 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3060 1080 0 1 {name=l99 lab=db_dnw_pair_n2}
C {bsource.sym} 3340 1050 0 0 {name=Bdnw_pair_n2 VAR=V FUNC="1e6*(i(Va_dnw_pair_n2) - i(Vb_dnw_pair_n2))"}
C {lab_pin.sym} 3340 990 0 1 {name=l100 lab=id_dnw_pair_n2}
C {lab_pin.sym} 3340 1080 0 1 {name=l101 lab=0}
C {pair_p1.sym} 0 1400 0 0 {name=Xpair_p1 spice_primitive=true}
C {lab_pin.sym} -100 1400 0 0 {name=l102 lab=da_pair_p1}
C {lab_pin.sym} -100 1420 0 0 {name=l103 lab=db_pair_p1}
C {lab_pin.sym} -100 1440 0 0 {name=l104 lab=cmp}
C {lab_pin.sym} -100 1460 0 0 {name=l105 lab=gbp}
C {lab_pin.sym} -100 1480 0 0 {name=l106 lab=s_pair_p1}
C {lab_pin.sym} -100 1500 0 0 {name=l107 lab=vdd}
C {isource.sym} -100 1750 0 0 {name=Ipair_p1 value=\{itail\}}
C {lab_pin.sym} -100 1720 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} -100 1780 0 1 {name=l109 lab=s_pair_p1}
C {vsource.sym} 180 1750 0 0 {name=Va_pair_p1 value=0 savecurrent=false}
C {lab_pin.sym} 180 1720 0 1 {name=l110 lab=da_pair_p1}
C {lab_pin.sym} 180 1780 0 1 {name=l111 lab=0}
C {vsource.sym} 460 1750 0 0 {name=Vb_pair_p1 value=0 savecurrent=false}
C {lab_pin.sym} 460 1720 0 1 {name=l112 lab=db_pair_p1}
C {lab_pin.sym} 460 1780 0 1 {name=l113 lab=0}
C {bsource.sym} 740 1750 0 0 {name=Bpair_p1 VAR=V FUNC="1e6*(i(Va_pair_p1) - i(Vb_pair_p1))"}
C {lab_pin.sym} 740 1690 0 1 {name=l114 lab=id_pair_p1}
C {lab_pin.sym} 740 1780 0 1 {name=l115 lab=0}
C {pair_p2.sym} 1300 1400 0 0 {name=Xpair_p2 spice_primitive=true}
C {lab_pin.sym} 1200 1400 0 0 {name=l116 lab=da_pair_p2}
C {lab_pin.sym} 1200 1420 0 0 {name=l117 lab=db_pair_p2}
C {lab_pin.sym} 1200 1440 0 0 {name=l118 lab=cmp}
C {lab_pin.sym} 1200 1460 0 0 {name=l119 lab=gbp}
C {lab_pin.sym} 1200 1480 0 0 {name=l120 lab=s_pair_p2}
C {lab_pin.sym} 1200 1500 0 0 {name=l121 lab=vdd}
C {isource.sym} 1200 1750 0 0 {name=Ipair_p2 value=\{itail\}}
C {lab_pin.sym} 1200 1720 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 1200 1780 0 1 {name=l123 lab=s_pair_p2}
C {vsource.sym} 1480 1750 0 0 {name=Va_pair_p2 value=0 savecurrent=false}
C {lab_pin.sym} 1480 1720 0 1 {name=l124 lab=da_pair_p2}
C {lab_pin.sym} 1480 1780 0 1 {name=l125 lab=0}
C {vsource.sym} 1760 1750 0 0 {name=Vb_pair_p2 value=0 savecurrent=false}
C {lab_pin.sym} 1760 1720 0 1 {name=l126 lab=db_pair_p2}
C {lab_pin.sym} 1760 1780 0 1 {name=l127 lab=0}
C {bsource.sym} 2040 1750 0 0 {name=Bpair_p2 VAR=V FUNC="1e6*(i(Va_pair_p2) - i(Vb_pair_p2))"}
C {lab_pin.sym} 2040 1690 0 1 {name=l128 lab=id_pair_p2}
C {lab_pin.sym} 2040 1780 0 1 {name=l129 lab=0}
C {pair_p3.sym} 2600 1400 0 0 {name=Xpair_p3 spice_primitive=true}
C {lab_pin.sym} 2500 1400 0 0 {name=l130 lab=da_pair_p3}
C {lab_pin.sym} 2500 1420 0 0 {name=l131 lab=db_pair_p3}
C {lab_pin.sym} 2500 1440 0 0 {name=l132 lab=cmp}
C {lab_pin.sym} 2500 1460 0 0 {name=l133 lab=gbp}
C {lab_pin.sym} 2500 1480 0 0 {name=l134 lab=s_pair_p3}
C {lab_pin.sym} 2500 1500 0 0 {name=l135 lab=vdd}
C {isource.sym} 2500 1750 0 0 {name=Ipair_p3 value=\{itail\}}
C {lab_pin.sym} 2500 1720 0 1 {name=l136 lab=vdd}
C {lab_pin.sym} 2500 1780 0 1 {name=l137 lab=s_pair_p3}
C {vsource.sym} 2780 1750 0 0 {name=Va_pair_p3 value=0 savecurrent=false}
C {lab_pin.sym} 2780 1720 0 1 {name=l138 lab=da_pair_p3}
C {lab_pin.sym} 2780 1780 0 1 {name=l139 lab=0}
C {vsource.sym} 3060 1750 0 0 {name=Vb_pair_p3 value=0 savecurrent=false}
C {lab_pin.sym} 3060 1720 0 1 {name=l140 lab=db_pair_p3}
C {lab_pin.sym} 3060 1780 0 1 {name=l141 lab=0}
C {bsource.sym} 3340 1750 0 0 {name=Bpair_p3 VAR=V FUNC="1e6*(i(Va_pair_p3) - i(Vb_pair_p3))"}
C {lab_pin.sym} 3340 1690 0 1 {name=l142 lab=id_pair_p3}
C {lab_pin.sym} 3340 1780 0 1 {name=l143 lab=0}
C {code.sym} -400 2200 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* pair_mc.spice  Input offset of every pair cell
* ----------------------------------------------------------------------------"}
C {code_shown.sym} -400 2300 0 0 {name=params only_toplevel=false place=header value=".param vcm_n  = 0.9
.param vcm_p  = 0.45
.param itail  = 20u"}
C {code_shown.sym} 600 2200 0 0 {name=control only_toplevel=false value=".control
  dc Vdiff -30m 30m 0.05m
  meas dc os_pair_n1 when v(id_pair_n1)=0
  meas dc os_pair_n2 when v(id_pair_n2)=0
  meas dc os_pair_n3 when v(id_pair_n3)=0
  meas dc os_ring_pair_n1 when v(id_ring_pair_n1)=0
  meas dc os_dnw_pair_n1 when v(id_dnw_pair_n1)=0
  meas dc os_dnw_pair_n2 when v(id_dnw_pair_n2)=0
  meas dc os_pair_p1 when v(id_pair_p1)=0
  meas dc os_pair_p2 when v(id_pair_p2)=0
  meas dc os_pair_p3 when v(id_pair_p3)=0
  let mv_pair_n1 = 1000*os_pair_n1
  echo offset_pair_n1_mv = $&mv_pair_n1
  let mv_pair_n2 = 1000*os_pair_n2
  echo offset_pair_n2_mv = $&mv_pair_n2
  let mv_pair_n3 = 1000*os_pair_n3
  echo offset_pair_n3_mv = $&mv_pair_n3
  let mv_ring_pair_n1 = 1000*os_ring_pair_n1
  echo offset_ring_pair_n1_mv = $&mv_ring_pair_n1
  let mv_dnw_pair_n1 = 1000*os_dnw_pair_n1
  echo offset_dnw_pair_n1_mv = $&mv_dnw_pair_n1
  let mv_dnw_pair_n2 = 1000*os_dnw_pair_n2
  echo offset_dnw_pair_n2_mv = $&mv_dnw_pair_n2
  let mv_pair_p1 = 1000*os_pair_p1
  echo offset_pair_p1_mv = $&mv_pair_p1
  let mv_pair_p2 = 1000*os_pair_p2
  echo offset_pair_p2_mv = $&mv_pair_p2
  let mv_pair_p3 = 1000*os_pair_p3
  echo offset_pair_p3_mv = $&mv_pair_p3
.endc"}
