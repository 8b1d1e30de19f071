v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 460 {}
L 4 80 460 -80 460 {}
L 4 -80 460 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREFP dir=inout}
L 7 -100 0 -80 0 {}
T {VREFP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T19 dir=inout}
L 7 -100 20 -80 20 {}
T {T19} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T18 dir=inout}
L 7 -100 40 -80 40 {}
T {T18} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T17 dir=inout}
L 7 -100 60 -80 60 {}
T {T17} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T16 dir=inout}
L 7 -100 80 -80 80 {}
T {T16} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T15 dir=inout}
L 7 -100 100 -80 100 {}
T {T15} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T14 dir=inout}
L 7 -100 120 -80 120 {}
T {T14} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T13 dir=inout}
L 7 -100 140 -80 140 {}
T {T13} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=T12 dir=inout}
L 7 -100 160 -80 160 {}
T {T12} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=T11 dir=inout}
L 7 -100 180 -80 180 {}
T {T11} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VCMO dir=inout}
L 7 -100 200 -80 200 {}
T {VCMO} -75 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=T9 dir=inout}
L 7 -100 220 -80 220 {}
T {T9} -75 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=T8 dir=inout}
L 7 -100 240 -80 240 {}
T {T8} -75 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=T7 dir=inout}
L 7 -100 260 -80 260 {}
T {T7} -75 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=T6 dir=inout}
L 7 -100 280 -80 280 {}
T {T6} -75 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=T5 dir=inout}
L 7 -100 300 -80 300 {}
T {T5} -75 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=T4 dir=inout}
L 7 -100 320 -80 320 {}
T {T4} -75 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=T3 dir=inout}
L 7 -100 340 -80 340 {}
T {T3} -75 334 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=T2 dir=inout}
L 7 -100 360 -80 360 {}
T {T2} -75 354 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=T1 dir=inout}
L 7 -100 380 -80 380 {}
T {T1} -75 374 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=VREFN dir=inout}
L 7 -100 400 -80 400 {}
T {VREFN} -75 394 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=VCMI dir=inout}
L 7 -100 420 -80 420 {}
T {VCMI} -75 414 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=VSS dir=inout}
L 7 -100 440 -80 440 {}
T {VSS} -75 434 0 0 0.2 0.2 {}
T {@symname} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 465 0 0 0.25 0.25 {}
