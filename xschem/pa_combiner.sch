v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Combiner of the PA cell, sizes from design/pa_cell.toml} -300 -120 0 0 0.3 0.3 {}
N -300 0 -260 0 {lab=drain_lead}
N -200 0 -100 0 {lab=sum}
N -100 0 0 0 {lab=sum}
N -100 60 -100 0 {lab=sum}
N -100 120 -100 160 {lab=drain_lag}
N -300 160 -100 160 {lab=drain_lag}
N -200 30 -200 60 {lab=vss}
N 60 0 100 0 {lab=out}
C {iopin.sym} -300 0 2 0 {name=p1 lab=drain_lead}
C {iopin.sym} -300 160 2 0 {name=p2 lab=drain_lag}
C {iopin.sym} 100 0 0 0 {name=p3 lab=out}
C {iopin.sym} -200 60 1 0 {name=p4 lab=vss}
C {lab_wire.sym} -100 0 0 0 {name=l1 lab=sum}
C {sg13g2_pr/inductor.sym} -230 0 3 1 {name=Lcombiner
w="tcleval($combiner_lead_width)"
s="tcleval($combiner_lead_space)"
d="tcleval($combiner_lead_diameter)"
nr_r="tcleval($combiner_lead_turns)"
m=1
device=inductor
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -100 90 2 0 {name=Ccombiner
model=cap_cmim
w="tcleval($combiner_lag_w)"
l="tcleval($combiner_lag_l)"
m="tcleval($combiner_lag_m)"
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 30 0 3 0 {name=Cblock
model=cap_cmim
w="tcleval($combiner_block_w)"
l="tcleval($combiner_block_l)"
m="tcleval($combiner_block_m)"
spiceprefix=X
}
