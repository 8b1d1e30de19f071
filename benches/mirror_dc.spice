* Current ratio and output resistance of the cascode mirrors
* ----------------------------------------------------------------------------
* mirror_dc.spice  Ratio error and output resistance of every mirror cell
* ----------------------------------------------------------------------------

.param iref   = 10u
.param vbc_n  = 1.1
.param vbc_p  = {vdd - 1.45}

Vdd   vdd  0    {vdd}
Vbcn  bcn  0    {vbc_n}
Vbcp  bcp  0    {vbc_p}

* Every output follows one swept source through its own ammeter
Vout  vo   0    0.9

* mirror_n1, 1:1
Xmirror_n1  in_mirror_n1 out_mirror_n1 bcn 0 mirror_n1
Imirror_n1 vdd in_mirror_n1 {iref}
Emirror_n1  drive_mirror_n1 0 vo 0 1
Vmirror_n1  drive_mirror_n1 out_mirror_n1 0
Bmirror_n1  io_mirror_n1 0 V = 1e6*i(Vmirror_n1)

* mirror_n2, 1:2
Xmirror_n2  in_mirror_n2 out_mirror_n2 bcn 0 mirror_n2
Imirror_n2 vdd in_mirror_n2 {iref}
Emirror_n2  drive_mirror_n2 0 vo 0 1
Vmirror_n2  drive_mirror_n2 out_mirror_n2 0
Bmirror_n2  io_mirror_n2 0 V = 1e6*i(Vmirror_n2)

* ring_mirror_n2, 1:2
Xring_mirror_n2  in_ring_mirror_n2 out_ring_mirror_n2 bcn 0 ring_mirror_n2
Iring_mirror_n2 vdd in_ring_mirror_n2 {iref}
Ering_mirror_n2  drive_ring_mirror_n2 0 vo 0 1
Vring_mirror_n2  drive_ring_mirror_n2 out_ring_mirror_n2 0
Bring_mirror_n2  io_ring_mirror_n2 0 V = 1e6*i(Vring_mirror_n2)

* dnw_mirror_n1, 1:1
Xdnw_mirror_n1  in_dnw_mirror_n1 out_dnw_mirror_n1 bcn 0 vdd dnw_mirror_n1
Idnw_mirror_n1 vdd in_dnw_mirror_n1 {iref}
Ednw_mirror_n1  drive_dnw_mirror_n1 0 vo 0 1
Vdnw_mirror_n1  drive_dnw_mirror_n1 out_dnw_mirror_n1 0
Bdnw_mirror_n1  io_dnw_mirror_n1 0 V = 1e6*i(Vdnw_mirror_n1)

* mirror_p1, 1:1
Xmirror_p1  in_mirror_p1 out_mirror_p1 bcp vdd mirror_p1
Imirror_p1 in_mirror_p1 0 {iref}
Emirror_p1  drive_mirror_p1 0 vo 0 1
Vmirror_p1  drive_mirror_p1 out_mirror_p1 0
Bmirror_p1  io_mirror_p1 0 V = -1e6*i(Vmirror_p1)

* mirror_p2, 1:2
Xmirror_p2  in_mirror_p2 out_mirror_p2 bcp vdd mirror_p2
Imirror_p2 in_mirror_p2 0 {iref}
Emirror_p2  drive_mirror_p2 0 vo 0 1
Vmirror_p2  drive_mirror_p2 out_mirror_p2 0
Bmirror_p2  io_mirror_p2 0 V = -1e6*i(Vmirror_p2)

* ring_mirror_p1, 1:1
Xring_mirror_p1  in_ring_mirror_p1 out_ring_mirror_p1 bcp vdd 0 ring_mirror_p1
Iring_mirror_p1 in_ring_mirror_p1 0 {iref}
Ering_mirror_p1  drive_ring_mirror_p1 0 vo 0 1
Vring_mirror_p1  drive_ring_mirror_p1 out_ring_mirror_p1 0
Bring_mirror_p1  io_ring_mirror_p1 0 V = -1e6*i(Vring_mirror_p1)

.control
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
  echo "ratio_err_mirror_n1_pct = $&err_mirror_n1"
  echo "rout_mirror_n1_mohm = $&rout_mirror_n1"
  let err_mirror_n2 = 100*(i_mirror_n2/(2*10) - 1)
  let rout_mirror_n2 = 0.2/(hi_mirror_n2 - lo_mirror_n2)
  echo "ratio_err_mirror_n2_pct = $&err_mirror_n2"
  echo "rout_mirror_n2_mohm = $&rout_mirror_n2"
  let err_ring_mirror_n2 = 100*(i_ring_mirror_n2/(2*10) - 1)
  let rout_ring_mirror_n2 = 0.2/(hi_ring_mirror_n2 - lo_ring_mirror_n2)
  echo "ratio_err_ring_mirror_n2_pct = $&err_ring_mirror_n2"
  echo "rout_ring_mirror_n2_mohm = $&rout_ring_mirror_n2"
  let err_dnw_mirror_n1 = 100*(i_dnw_mirror_n1/(1*10) - 1)
  let rout_dnw_mirror_n1 = 0.2/(hi_dnw_mirror_n1 - lo_dnw_mirror_n1)
  echo "ratio_err_dnw_mirror_n1_pct = $&err_dnw_mirror_n1"
  echo "rout_dnw_mirror_n1_mohm = $&rout_dnw_mirror_n1"
  let err_mirror_p1 = 100*(i_mirror_p1/(1*10) - 1)
  let rout_mirror_p1 = 0.2/(lo_mirror_p1 - hi_mirror_p1)
  echo "ratio_err_mirror_p1_pct = $&err_mirror_p1"
  echo "rout_mirror_p1_mohm = $&rout_mirror_p1"
  let err_mirror_p2 = 100*(i_mirror_p2/(2*10) - 1)
  let rout_mirror_p2 = 0.2/(lo_mirror_p2 - hi_mirror_p2)
  echo "ratio_err_mirror_p2_pct = $&err_mirror_p2"
  echo "rout_mirror_p2_mohm = $&rout_mirror_p2"
  let err_ring_mirror_p1 = 100*(i_ring_mirror_p1/(1*10) - 1)
  let rout_ring_mirror_p1 = 0.2/(lo_ring_mirror_p1 - hi_ring_mirror_p1)
  echo "ratio_err_ring_mirror_p1_pct = $&err_ring_mirror_p1"
  echo "rout_ring_mirror_p1_mohm = $&rout_ring_mirror_p1"
.endc
.end
