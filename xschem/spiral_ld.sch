v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=plus}
N 0 30 0 60 {lab=minus}
N 30 30 80 30 {lab=sub}
C {sg13g2_pr/inductor.sym} 0 0 0 0 {name=L1
w=tcleval($spiral_ld_width)
s=tcleval($spiral_ld_space)
d=tcleval($spiral_ld_diameter)
nr_r=tcleval($spiral_ld_turns)
m=1
device=inductor
spiceprefix=X
}
C {devices/iopin.sym} 0 -60 3 0 {name=p1 lab=plus}
C {devices/iopin.sym} 0 60 1 0 {name=p2 lab=minus}
C {devices/iopin.sym} 80 30 0 0 {name=p3 lab=sub}
