v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=vbias dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=upper dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vbias} 75 -27 0 1 0.15 0.15 {}
T {upper} 75 13 0 1 0.15 0.15 {}
T {vss} 5 65 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 85 -95 0 0 0.2 0.2 {}
