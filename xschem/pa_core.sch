v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stack of one PA branch. Sizes come from design/pa_cell.toml through build/xschem/params.tcl.} -180 -200 0 0 0.3 0.3 {}
N -120 0 -20 0 {lab=gate_upper}
N -120 100 -20 100 {lab=gate_lower}
N 20 -120 20 -30 {lab=drain}
N 20 30 20 70 {lab=mid}
N 20 50 120 50 {lab=mid}
N 20 130 20 180 {lab=vss}
N 20 0 80 0 {lab=vss}
N 20 100 80 100 {lab=vss}
C {ipin.sym} -120 100 0 0 {name=p1 lab=gate_lower}
C {ipin.sym} -120 0 0 0 {name=p2 lab=gate_upper}
C {iopin.sym} 20 -120 3 0 {name=p3 lab=drain}
C {iopin.sym} 120 50 0 0 {name=p4 lab=mid}
C {iopin.sym} 20 180 1 0 {name=p5 lab=vss}
C {lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 100 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2
l="tcleval($pa_core_l)"
w="tcleval($pa_core_upper_w)"
ng="tcleval($pa_core_upper_nf)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1
l="tcleval($pa_core_l)"
w="tcleval($pa_core_lower_w)"
ng="tcleval($pa_core_lower_nf)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
