v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* dac_mc.sch  Capacitance of every DAC unit over mismatch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {DAC unit capacitances: AC drive on one top plate, currents of the bottom plates} -40 -400 0 0 0.3 0.3 {}
C {dac_array.sym} 0 0 0 0 {name=xdut spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=ld0 lab=xp}
C {lab_pin.sym} -100 20 0 0 {name=ld1 lab=xn}
C {lab_pin.sym} -100 40 0 0 {name=ld2 lab=sp}
C {lab_pin.sym} -100 60 0 0 {name=ld3 lab=sn}
C {lab_pin.sym} -100 80 0 0 {name=ld4 lab=fp}
C {lab_pin.sym} -100 100 0 0 {name=ld5 lab=fn}
C {lab_pin.sym} -100 120 0 0 {name=ld6 lab=bp0}
C {lab_pin.sym} -100 140 0 0 {name=ld7 lab=bp1}
C {lab_pin.sym} -100 160 0 0 {name=ld8 lab=bp2}
C {lab_pin.sym} -100 180 0 0 {name=ld9 lab=bp3}
C {lab_pin.sym} -100 200 0 0 {name=ld10 lab=bn0}
C {lab_pin.sym} -100 220 0 0 {name=ld11 lab=bn1}
C {lab_pin.sym} -100 240 0 0 {name=ld12 lab=bn2}
C {lab_pin.sym} -100 260 0 0 {name=ld13 lab=bn3}
C {lab_pin.sym} -100 280 0 0 {name=ld14 lab=vss}
C {vsource.sym} -400 -200 0 0 {name=Vxp value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=lVxpp lab=xp}
C {lab_pin.sym} -400 -170 0 1 {name=lVxpm lab=0}
C {vsource.sym} -300 -200 0 0 {name=Vxn value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=lVxnp lab=xn}
C {lab_pin.sym} -300 -170 0 1 {name=lVxnm lab=0}
C {vsource.sym} -200 -200 0 0 {name=Vsp value=0 savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=lVspp lab=sp}
C {lab_pin.sym} -200 -170 0 1 {name=lVspm lab=0}
C {vsource.sym} -100 -200 0 0 {name=Vsn value=0 savecurrent=false}
C {lab_pin.sym} -100 -230 0 1 {name=lVsnp lab=sn}
C {lab_pin.sym} -100 -170 0 1 {name=lVsnm lab=0}
C {vsource.sym} 0 -200 0 0 {name=Vfp value=0 savecurrent=false}
C {lab_pin.sym} 0 -230 0 1 {name=lVfpp lab=fp}
C {lab_pin.sym} 0 -170 0 1 {name=lVfpm lab=0}
C {vsource.sym} 100 -200 0 0 {name=Vfn value=0 savecurrent=false}
C {lab_pin.sym} 100 -230 0 1 {name=lVfnp lab=fn}
C {lab_pin.sym} 100 -170 0 1 {name=lVfnm lab=0}
C {vsource.sym} 200 -200 0 0 {name=Vbp0 value=0 savecurrent=false}
C {lab_pin.sym} 200 -230 0 1 {name=lVbp0p lab=bp0}
C {lab_pin.sym} 200 -170 0 1 {name=lVbp0m lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vbp1 value=0 savecurrent=false}
C {lab_pin.sym} 300 -230 0 1 {name=lVbp1p lab=bp1}
C {lab_pin.sym} 300 -170 0 1 {name=lVbp1m lab=0}
C {vsource.sym} 400 -200 0 0 {name=Vbp2 value=0 savecurrent=false}
C {lab_pin.sym} 400 -230 0 1 {name=lVbp2p lab=bp2}
C {lab_pin.sym} 400 -170 0 1 {name=lVbp2m lab=0}
C {vsource.sym} 500 -200 0 0 {name=Vbp3 value=0 savecurrent=false}
C {lab_pin.sym} 500 -230 0 1 {name=lVbp3p lab=bp3}
C {lab_pin.sym} 500 -170 0 1 {name=lVbp3m lab=0}
C {vsource.sym} 600 -200 0 0 {name=Vbn0 value=0 savecurrent=false}
C {lab_pin.sym} 600 -230 0 1 {name=lVbn0p lab=bn0}
C {lab_pin.sym} 600 -170 0 1 {name=lVbn0m lab=0}
C {vsource.sym} 700 -200 0 0 {name=Vbn1 value=0 savecurrent=false}
C {lab_pin.sym} 700 -230 0 1 {name=lVbn1p lab=bn1}
C {lab_pin.sym} 700 -170 0 1 {name=lVbn1m lab=0}
C {vsource.sym} 800 -200 0 0 {name=Vbn2 value=0 savecurrent=false}
C {lab_pin.sym} 800 -230 0 1 {name=lVbn2p lab=bn2}
C {lab_pin.sym} 800 -170 0 1 {name=lVbn2m lab=0}
C {vsource.sym} 900 -200 0 0 {name=Vbn3 value=0 savecurrent=false}
C {lab_pin.sym} 900 -230 0 1 {name=lVbn3p lab=bn3}
C {lab_pin.sym} 900 -170 0 1 {name=lVbn3m lab=0}
C {vsource.sym} 1000 -200 0 0 {name=Vvss value=0 savecurrent=false}
C {lab_pin.sym} 1000 -230 0 1 {name=lVvssp lab=vss}
C {lab_pin.sym} 1000 -170 0 1 {name=lVvssm lab=0}
C {code.sym} -400 300 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* dac_mc.spice  Capacitance of every DAC unit over mismatch
* ----------------------------------------------------------------------------"}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value=".control
  set numdgt = 12

  * ngspice quietly replaces a seed that is not a positive whole number,
  * so the deck stops unless the seed in use is the one that was set.
  if $?seed = 0
    echo Error: no seed is set
    quit 1
  end
  strcmp seed_differs $seed $rndseed
  if $seed_differs <> 0
    echo Error: ngspice runs seed $rndseed, not the seed $seed that was set
    quit 1
  end

  * The locked row reads one value a sample, so unit_ff rotates to pool every unit while unitJ_ff hold each alone
  * P half, drive on XP
  ac lin 1 1meg 1meg
  let omega = 2*pi*real(frequency)
  let unit0_ff = 1e15*imag(i(vbp0))/omega
  let unit1_ff = 1e15*imag(i(vbp1))/omega
  let unit2_ff = 1e15*imag(i(vbp2))/omega
  let unit3_ff = 1e15*imag(i(vbp3))/omega
  print unit0_ff
  print unit1_ff
  print unit2_ff
  print unit3_ff
  let choice = ($rndseed - 1) % 8
  if choice < 4
    let half = vector(4)
    let half[0] = unit0_ff
    let half[1] = unit1_ff
    let half[2] = unit2_ff
    let half[3] = unit3_ff
    let unit_ff = half[choice]
    print unit_ff
  end

  * N half, drive moved to XN
  alter vxp acmag = 0
  alter vxn acmag = 1
  ac lin 1 1meg 1meg
  let omega = 2*pi*real(frequency)
  let unit4_ff = 1e15*imag(i(vbn0))/omega
  let unit5_ff = 1e15*imag(i(vbn1))/omega
  let unit6_ff = 1e15*imag(i(vbn2))/omega
  let unit7_ff = 1e15*imag(i(vbn3))/omega
  print unit4_ff
  print unit5_ff
  print unit6_ff
  print unit7_ff
  let choice = ($rndseed - 1) % 8
  if choice >= 4
    let half = vector(4)
    let half[0] = unit4_ff
    let half[1] = unit5_ff
    let half[2] = unit6_ff
    let half[3] = unit7_ff
    let unit_ff = half[choice - 4]
    print unit_ff
  end
.endc"}
