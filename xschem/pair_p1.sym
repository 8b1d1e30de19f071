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
L 4 80 -20 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=DA dir=inout}
L 7 -100 0 -80 0 {}
T {DA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=DB dir=inout}
L 7 -100 20 -80 20 {}
T {DB} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=GA dir=inout}
L 7 -100 40 -80 40 {}
T {GA} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=GB dir=inout}
L 7 -100 60 -80 60 {}
T {GB} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=S dir=inout}
L 7 -100 80 -80 80 {}
T {S} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VDD dir=inout}
L 7 -100 100 -80 100 {}
T {VDD} -75 94 0 0 0.2 0.2 {}
T {@symname} -75 -45 0 0 0.25 0.25 {}
T {@name} -75 145 0 0 0.25 0.25 {}
