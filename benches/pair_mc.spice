* Input offset of the differential pairs
* ----------------------------------------------------------------------------
* pair_mc.spice  Input offset of every pair cell
* ----------------------------------------------------------------------------

.param vcm_n  = 0.9
.param vcm_p  = 0.45
.param itail  = 20u

Vdd   vdd  0    {vdd}
Vcmn  cmn  0    {vcm_n}
Vcmp  cmp  0    {vcm_p}

* Every pair sees the same differential sweep on its B gate
Vdiff diff 0    0
Egbn  gbn  cmn  diff 0 1
Egbp  gbp  cmp  diff 0 1

* pair_n1: drains held at VDD, tail current to ground
Xpair_n1  da_pair_n1 db_pair_n1 cmn gbn s_pair_n1 0 pair_n1
Ipair_n1  s_pair_n1 0 {itail}
Va_pair_n1 vdd da_pair_n1 0
Vb_pair_n1 vdd db_pair_n1 0
Bpair_n1  id_pair_n1 0 V = 1e6*(i(Va_pair_n1) - i(Vb_pair_n1))

* pair_n2: drains held at VDD, tail current to ground
Xpair_n2  da_pair_n2 db_pair_n2 cmn gbn s_pair_n2 0 pair_n2
Ipair_n2  s_pair_n2 0 {itail}
Va_pair_n2 vdd da_pair_n2 0
Vb_pair_n2 vdd db_pair_n2 0
Bpair_n2  id_pair_n2 0 V = 1e6*(i(Va_pair_n2) - i(Vb_pair_n2))

* pair_n3: drains held at VDD, tail current to ground
Xpair_n3  da_pair_n3 db_pair_n3 cmn gbn s_pair_n3 0 pair_n3
Ipair_n3  s_pair_n3 0 {itail}
Va_pair_n3 vdd da_pair_n3 0
Vb_pair_n3 vdd db_pair_n3 0
Bpair_n3  id_pair_n3 0 V = 1e6*(i(Va_pair_n3) - i(Vb_pair_n3))

* ring_pair_n1: drains held at VDD, tail current to ground
Xring_pair_n1  da_ring_pair_n1 db_ring_pair_n1 cmn gbn s_ring_pair_n1 0 ring_pair_n1
Iring_pair_n1  s_ring_pair_n1 0 {itail}
Va_ring_pair_n1 vdd da_ring_pair_n1 0
Vb_ring_pair_n1 vdd db_ring_pair_n1 0
Bring_pair_n1  id_ring_pair_n1 0 V = 1e6*(i(Va_ring_pair_n1) - i(Vb_ring_pair_n1))

* dnw_pair_n1: drains held at VDD, tail current to ground
Xdnw_pair_n1  da_dnw_pair_n1 db_dnw_pair_n1 cmn gbn s_dnw_pair_n1 0 vdd dnw_pair_n1
Idnw_pair_n1  s_dnw_pair_n1 0 {itail}
Va_dnw_pair_n1 vdd da_dnw_pair_n1 0
Vb_dnw_pair_n1 vdd db_dnw_pair_n1 0
Bdnw_pair_n1  id_dnw_pair_n1 0 V = 1e6*(i(Va_dnw_pair_n1) - i(Vb_dnw_pair_n1))

* dnw_pair_n2: drains held at VDD, tail current to ground
Xdnw_pair_n2  da_dnw_pair_n2 db_dnw_pair_n2 cmn gbn s_dnw_pair_n2 0 vdd dnw_pair_n2
Idnw_pair_n2  s_dnw_pair_n2 0 {itail}
Va_dnw_pair_n2 vdd da_dnw_pair_n2 0
Vb_dnw_pair_n2 vdd db_dnw_pair_n2 0
Bdnw_pair_n2  id_dnw_pair_n2 0 V = 1e6*(i(Va_dnw_pair_n2) - i(Vb_dnw_pair_n2))

* pair_p1: drains held at ground, tail current from VDD
Xpair_p1  da_pair_p1 db_pair_p1 cmp gbp s_pair_p1 vdd pair_p1
Ipair_p1  vdd s_pair_p1 {itail}
Va_pair_p1 da_pair_p1 0 0
Vb_pair_p1 db_pair_p1 0 0
Bpair_p1  id_pair_p1 0 V = 1e6*(i(Va_pair_p1) - i(Vb_pair_p1))

* pair_p2: drains held at ground, tail current from VDD
Xpair_p2  da_pair_p2 db_pair_p2 cmp gbp s_pair_p2 vdd pair_p2
Ipair_p2  vdd s_pair_p2 {itail}
Va_pair_p2 da_pair_p2 0 0
Vb_pair_p2 db_pair_p2 0 0
Bpair_p2  id_pair_p2 0 V = 1e6*(i(Va_pair_p2) - i(Vb_pair_p2))

* pair_p3: drains held at ground, tail current from VDD
Xpair_p3  da_pair_p3 db_pair_p3 cmp gbp s_pair_p3 vdd pair_p3
Ipair_p3  vdd s_pair_p3 {itail}
Va_pair_p3 da_pair_p3 0 0
Vb_pair_p3 db_pair_p3 0 0
Bpair_p3  id_pair_p3 0 V = 1e6*(i(Va_pair_p3) - i(Vb_pair_p3))

.control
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
  echo "offset_pair_n1_mv = $&mv_pair_n1"
  let mv_pair_n2 = 1000*os_pair_n2
  echo "offset_pair_n2_mv = $&mv_pair_n2"
  let mv_pair_n3 = 1000*os_pair_n3
  echo "offset_pair_n3_mv = $&mv_pair_n3"
  let mv_ring_pair_n1 = 1000*os_ring_pair_n1
  echo "offset_ring_pair_n1_mv = $&mv_ring_pair_n1"
  let mv_dnw_pair_n1 = 1000*os_dnw_pair_n1
  echo "offset_dnw_pair_n1_mv = $&mv_dnw_pair_n1"
  let mv_dnw_pair_n2 = 1000*os_dnw_pair_n2
  echo "offset_dnw_pair_n2_mv = $&mv_dnw_pair_n2"
  let mv_pair_p1 = 1000*os_pair_p1
  echo "offset_pair_p1_mv = $&mv_pair_p1"
  let mv_pair_p2 = 1000*os_pair_p2
  echo "offset_pair_p2_mv = $&mv_pair_p2"
  let mv_pair_p3 = 1000*os_pair_p3
  echo "offset_pair_p3_mv = $&mv_pair_p3"
.endc
.end
