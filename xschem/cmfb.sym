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
L 4 80 -20 80 220 {}
L 4 80 220 -80 220 {}
L 4 -80 220 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=OUTP dir=inout}
L 7 -100 0 -80 0 {}
T {OUTP} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=OUTN dir=inout}
L 7 -100 20 -80 20 {}
T {OUTN} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CMC dir=inout}
L 7 -100 40 -80 40 {}
T {CMC} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VCMO dir=inout}
L 7 -100 60 -80 60 {}
T {VCMO} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBN dir=inout}
L 7 -100 80 -80 80 {}
T {VBN} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=PH1 dir=inout}
L 7 -100 100 -80 100 {}
T {PH1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=PH1B dir=inout}
L 7 -100 120 -80 120 {}
T {PH1B} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PH2 dir=inout}
L 7 -100 140 -80 140 {}
T {PH2} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PH2B dir=inout}
L 7 -100 160 -80 160 {}
T {PH2B} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=VDD dir=inout}
L 7 -100 180 -80 180 {}
T {VDD} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VSS dir=inout}
L 7 -100 200 -80 200 {}
T {VSS} -75 194 0 0 0.2 0.2 {}
T {@symname} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 225 0 0 0.25 0.25 {}
