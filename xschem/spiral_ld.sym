v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -40 0 -20 {}
L 4 0 20 0 40 {}
L 4 20 20 40 20 {}
A 4 0 -10 10 270 180 {}
A 4 0 10 10 270 180 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=plus dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=minus dir=inout}
B 5 37.5 17.5 42.5 22.5 {name=sub dir=inout}
T {@symname} 15 -35 0 0 0.2 0.2 {}
T {@name} 15 -20 0 0 0.2 0.2 {}
T {plus} 5 -40 0 0 0.15 0.15 {}
T {minus} 5 30 0 0 0.15 0.15 {}
T {sub} 30 5 0 0 0.15 0.15 {}
