v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA operating point: small-signal values and headroom of the stacks} -40 -400 0 0 0.3 0.3 {}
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
C {lab_pin.sym} 400 -230 0 1 {name=lEfbpp lab=inp}
C {lab_pin.sym} 400 -170 0 1 {name=lEfbpm lab=vicm}
C {lab_pin.sym} 360 -220 0 0 {name=lEfbpcp lab=outn}
C {lab_pin.sym} 360 -180 0 0 {name=lEfbpcm lab=cmx}
C {vcvs.sym} 500 -200 0 0 {name=Efbn value=1}
C {lab_pin.sym} 500 -230 0 1 {name=lEfbnp lab=inn}
C {lab_pin.sym} 500 -170 0 1 {name=lEfbnm lab=vicm}
C {lab_pin.sym} 460 -220 0 0 {name=lEfbncp lab=outp}
C {lab_pin.sym} 460 -180 0 0 {name=lEfbncm lab=cmx}
C {code_shown.sym} -400 300 0 0 {name=params only_toplevel=false value=".param vcmi  = 0.45
.param vcmo  = 0.855"}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value=".control
  op
  let mip_gm = @m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[gm]
  echo mip_gm = $&mip_gm
  let mip_gds = @m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[gds]
  echo mip_gds = $&mip_gds
  let mip_gmbs = @m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  echo mip_gmbs = $&mip_gmbs
  let mip_id = @m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[id]
  echo mip_id = $&mip_id
  let mip_headroom = 1000*(abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmip.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo mip_headroom_mv = $&mip_headroom
  let mnp_gm = @m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[gm]
  echo mnp_gm = $&mnp_gm
  let mnp_gds = @m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[gds]
  echo mnp_gds = $&mnp_gds
  let mnp_gmbs = @m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[gmbs]
  echo mnp_gmbs = $&mnp_gmbs
  let mnp_id = @m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[id]
  echo mnp_id = $&mnp_id
  let mnp_headroom = 1000*(abs(@m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[vdsat]))
  echo mnp_headroom_mv = $&mnp_headroom
  let mnpc_gm = @m.xdut.xcore.xmnpc.msky130_fd_pr__nfet_01v8[gm]
  echo mnpc_gm = $&mnpc_gm
  let mnpc_gds = @m.xdut.xcore.xmnpc.msky130_fd_pr__nfet_01v8[gds]
  echo mnpc_gds = $&mnpc_gds
  let mnpc_gmbs = @m.xdut.xcore.xmnpc.msky130_fd_pr__nfet_01v8[gmbs]
  echo mnpc_gmbs = $&mnpc_gmbs
  let mnpc_id = @m.xdut.xcore.xmnpc.msky130_fd_pr__nfet_01v8[id]
  echo mnpc_id = $&mnpc_id
  let mnpc_headroom = 1000*(abs(@m.xdut.xcore.xmnpc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xmnpc.msky130_fd_pr__nfet_01v8[vdsat]))
  echo mnpc_headroom_mv = $&mnpc_headroom
  let mppc_gm = @m.xdut.xcore.xmppc.msky130_fd_pr__pfet_01v8_lvt[gm]
  echo mppc_gm = $&mppc_gm
  let mppc_gds = @m.xdut.xcore.xmppc.msky130_fd_pr__pfet_01v8_lvt[gds]
  echo mppc_gds = $&mppc_gds
  let mppc_gmbs = @m.xdut.xcore.xmppc.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  echo mppc_gmbs = $&mppc_gmbs
  let mppc_id = @m.xdut.xcore.xmppc.msky130_fd_pr__pfet_01v8_lvt[id]
  echo mppc_id = $&mppc_id
  let mppc_headroom = 1000*(abs(@m.xdut.xcore.xmppc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmppc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo mppc_headroom_mv = $&mppc_headroom
  let mpp_gm = @m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[gm]
  echo mpp_gm = $&mpp_gm
  let mpp_gds = @m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[gds]
  echo mpp_gds = $&mpp_gds
  let mpp_gmbs = @m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[gmbs]
  echo mpp_gmbs = $&mpp_gmbs
  let mpp_id = @m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[id]
  echo mpp_id = $&mpp_id
  let mpp_headroom = 1000*(abs(@m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpp.msky130_fd_pr__pfet_01v8[vdsat]))
  echo mpp_headroom_mv = $&mpp_headroom
  let mpt_gm = @m.xdut.xcore.xmpt.msky130_fd_pr__pfet_01v8[gm]
  echo mpt_gm = $&mpt_gm
  let mpt_gds = @m.xdut.xcore.xmpt.msky130_fd_pr__pfet_01v8[gds]
  echo mpt_gds = $&mpt_gds
  let mpt_gmbs = @m.xdut.xcore.xmpt.msky130_fd_pr__pfet_01v8[gmbs]
  echo mpt_gmbs = $&mpt_gmbs
  let mpt_id = @m.xdut.xcore.xmpt.msky130_fd_pr__pfet_01v8[id]
  echo mpt_id = $&mpt_id
  let mpt_headroom = 1000*(abs(@m.xdut.xcore.xmpt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))
  echo mpt_headroom_mv = $&mpt_headroom
  let mptc_gm = @m.xdut.xcore.xmptc.msky130_fd_pr__pfet_01v8_lvt[gm]
  echo mptc_gm = $&mptc_gm
  let mptc_gds = @m.xdut.xcore.xmptc.msky130_fd_pr__pfet_01v8_lvt[gds]
  echo mptc_gds = $&mptc_gds
  let mptc_gmbs = @m.xdut.xcore.xmptc.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  echo mptc_gmbs = $&mptc_gmbs
  let mptc_id = @m.xdut.xcore.xmptc.msky130_fd_pr__pfet_01v8_lvt[id]
  echo mptc_id = $&mptc_id
  let mptc_headroom = 1000*(abs(@m.xdut.xcore.xmptc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xmptc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
  echo mptc_headroom_mv = $&mptc_headroom
.endc"}
