v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
* mim_ac.sch  Group capacitances and ratios of the MIM arrays
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {MIM array ratios: AC drive on the top plates, currents of the bottom plates} -40 -400 0 0 0.3 0.3 {}
C {mim_ratio1.sym} 0 0 0 0 {name=xr1 spice_primitive=true}
C {lab_pin.sym} -100 0 0 0 {name=ld0 lab=t1}
C {lab_pin.sym} -100 20 0 0 {name=ld1 lab=a1}
C {lab_pin.sym} -100 40 0 0 {name=ld2 lab=b1}
C {lab_pin.sym} -100 60 0 0 {name=ld3 lab=0}
C {mim_ratio8.sym} 0 200 0 0 {name=xr8 spice_primitive=true}
C {lab_pin.sym} -100 200 0 0 {name=ld4 lab=t8}
C {lab_pin.sym} -100 220 0 0 {name=ld5 lab=a8}
C {lab_pin.sym} -100 240 0 0 {name=ld6 lab=b8}
C {lab_pin.sym} -100 260 0 0 {name=ld7 lab=0}
C {mim_pair4.sym} 0 400 0 0 {name=xp4 spice_primitive=true}
C {lab_pin.sym} -100 400 0 0 {name=ld8 lab=tp4}
C {lab_pin.sym} -100 420 0 0 {name=ld9 lab=tn4}
C {lab_pin.sym} -100 440 0 0 {name=ld10 lab=ap4}
C {lab_pin.sym} -100 460 0 0 {name=ld11 lab=an4}
C {lab_pin.sym} -100 480 0 0 {name=ld12 lab=bp4}
C {lab_pin.sym} -100 500 0 0 {name=ld13 lab=bn4}
C {lab_pin.sym} -100 520 0 0 {name=ld14 lab=0}
C {vsource.sym} -400 -200 0 0 {name=Vt1 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -400 -230 0 1 {name=lVt1p lab=t1}
C {lab_pin.sym} -400 -170 0 1 {name=lVt1m lab=0}
C {vsource.sym} -300 -200 0 0 {name=Va1 value=0 savecurrent=false}
C {lab_pin.sym} -300 -230 0 1 {name=lVa1p lab=a1}
C {lab_pin.sym} -300 -170 0 1 {name=lVa1m lab=0}
C {vsource.sym} -200 -200 0 0 {name=Vb1 value=0 savecurrent=false}
C {lab_pin.sym} -200 -230 0 1 {name=lVb1p lab=b1}
C {lab_pin.sym} -200 -170 0 1 {name=lVb1m lab=0}
C {vsource.sym} -100 -200 0 0 {name=Vt8 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -100 -230 0 1 {name=lVt8p lab=t8}
C {lab_pin.sym} -100 -170 0 1 {name=lVt8m lab=0}
C {vsource.sym} 0 -200 0 0 {name=Va8 value=0 savecurrent=false}
C {lab_pin.sym} 0 -230 0 1 {name=lVa8p lab=a8}
C {lab_pin.sym} 0 -170 0 1 {name=lVa8m lab=0}
C {vsource.sym} 100 -200 0 0 {name=Vb8 value=0 savecurrent=false}
C {lab_pin.sym} 100 -230 0 1 {name=lVb8p lab=b8}
C {lab_pin.sym} 100 -170 0 1 {name=lVb8m lab=0}
C {vsource.sym} 200 -200 0 0 {name=Vtp4 value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 200 -230 0 1 {name=lVtp4p lab=tp4}
C {lab_pin.sym} 200 -170 0 1 {name=lVtp4m lab=0}
C {vsource.sym} 300 -200 0 0 {name=Vtn4 value="dc 0 ac 1 180" savecurrent=false}
C {lab_pin.sym} 300 -230 0 1 {name=lVtn4p lab=tn4}
C {lab_pin.sym} 300 -170 0 1 {name=lVtn4m lab=0}
C {vsource.sym} 400 -200 0 0 {name=Vap4 value=0 savecurrent=false}
C {lab_pin.sym} 400 -230 0 1 {name=lVap4p lab=ap4}
C {lab_pin.sym} 400 -170 0 1 {name=lVap4m lab=0}
C {vsource.sym} 500 -200 0 0 {name=Van4 value=0 savecurrent=false}
C {lab_pin.sym} 500 -230 0 1 {name=lVan4p lab=an4}
C {lab_pin.sym} 500 -170 0 1 {name=lVan4m lab=0}
C {vsource.sym} 600 -200 0 0 {name=Vbp4 value=0 savecurrent=false}
C {lab_pin.sym} 600 -230 0 1 {name=lVbp4p lab=bp4}
C {lab_pin.sym} 600 -170 0 1 {name=lVbp4m lab=0}
C {vsource.sym} 700 -200 0 0 {name=Vbn4 value=0 savecurrent=false}
C {lab_pin.sym} 700 -230 0 1 {name=lVbn4p lab=bn4}
C {lab_pin.sym} 700 -170 0 1 {name=lVbn4m lab=0}
C {code.sym} -400 700 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------------
* mim_ac.spice  Group capacitances and ratios of the MIM arrays
* ----------------------------------------------------------------------------"}
C {code_shown.sym} 0 700 0 0 {name=control only_toplevel=false value=".control
  set numdgt = 12

  * every top plate driven, the pair's differentially
  ac lin 1 1meg 1meg
  let omega = 2*pi*real(frequency)

  * mim_ratio1
  let ca = imag(i(va1))/omega
  let cb = imag(i(vb1))/omega
  let ratio_err_mim_ratio1_pct = 100*(ca/cb - 1)
  let unit_ff_mim_ratio1 = 1e15*ca/4
  print ratio_err_mim_ratio1_pct
  print unit_ff_mim_ratio1

  * mim_ratio8
  let ca = imag(i(va8))/omega
  let cb = imag(i(vb8))/omega
  let ratio_err_mim_ratio8_pct = 100*(cb/(8*ca) - 1)
  let unit_ff_mim_ratio8 = 1e15*ca
  print ratio_err_mim_ratio8_pct
  print unit_ff_mim_ratio8

  * mim_pair4 weights
  * With +1 on TP and -1 on TN, the current of AP less that of AN is
  * j omega (C(AP,TP) + C(AN,TN) - C(AP,TN) - C(AN,TP)), and so for B.
  let wa = imag(i(vap4) - i(van4))/omega
  let wb = imag(i(vbp4) - i(vbn4))/omega
  let ratio_err_mim_pair4_pct = 100*(wa/wb - 1)
  print ratio_err_mim_pair4_pct

  * mim_pair4 unit, TP driven alone
  alter vtn4 acmag = 0
  ac lin 1 1meg 1meg
  let omega = 2*pi*real(frequency)
  let unit_ff_mim_pair4 = 1e15*imag(i(vap4))/omega/2
  print unit_ff_mim_pair4
.endc"}
