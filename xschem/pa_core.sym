v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
B 5 -82.5 17.5 -77.5 22.5 {name=gate_lower dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=gate_upper dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=drain dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=mid dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {gate_lower} -55 15 0 0 0.15 0.15 {}
T {gate_upper} -55 -25 0 0 0.15 0.15 {}
T {drain} 5 -55 0 0 0.15 0.15 {}
T {mid} 55 15 0 1 0.15 0.15 {}
T {vss} 5 45 0 0 0.15 0.15 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
