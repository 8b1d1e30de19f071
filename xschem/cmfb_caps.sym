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
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=OUTP dir=inout}
L 7 -100 0 -80 0 {}
T {OUTP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTN dir=inout}
L 7 -100 20 -80 20 {}
T {OUTN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CMC dir=inout}
L 7 -100 40 -80 40 {}
T {CMC} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=CSPT dir=inout}
L 7 -100 60 -80 60 {}
T {CSPT} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=CSPB dir=inout}
L 7 -100 80 -80 80 {}
T {CSPB} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=CSNT dir=inout}
L 7 -100 100 -80 100 {}
T {CSNT} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=CSNB dir=inout}
L 7 -100 120 -80 120 {}
T {CSNB} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VSS dir=inout}
L 7 -100 140 -80 140 {}
T {VSS} -75 134 0 0 0.2 0.2 {}
T {@symname} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 165 0 0 0.25 0.25 {}
