v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate biases shared by both branches, sizes from design/pa_cell.toml} -260 -300 0 0 0.3 0.3 {}
N -260 -200 -200 -200 {lab=vdd}
N -200 -200 100 -200 {lab=vdd}
N -200 -200 -200 -160 {lab=vdd}
N 100 -200 100 -160 {lab=vdd}
N -200 -100 -200 -60 {lab=vbias}
N -200 -60 -200 -30 {lab=vbias}
N -240 -60 -200 -60 {lab=vbias}
N -240 -60 -240 0 {lab=vbias}
N -200 0 -160 0 {lab=vss}
N -200 30 -200 200 {lab=vss}
N -200 -100 -80 -100 {lab=vbias}
N -80 -100 -40 -100 {lab=vbias}
N -80 -100 -80 -40 {lab=vbias}
N -80 20 -80 200 {lab=vss}
N 100 -100 100 -60 {lab=upper}
N 100 -60 100 -30 {lab=upper}
N 60 -60 100 -60 {lab=upper}
N 60 -60 60 0 {lab=upper}
N 100 -100 200 -100 {lab=upper}
N 100 0 140 0 {lab=vss}
N 100 30 100 60 {lab=stack_mid}
N 100 60 100 90 {lab=stack_mid}
N 60 60 100 60 {lab=stack_mid}
N 60 60 60 120 {lab=stack_mid}
N 100 120 140 120 {lab=vss}
N 100 150 100 200 {lab=vss}
N -260 200 -200 200 {lab=vss}
N -200 200 -80 200 {lab=vss}
N -80 200 100 200 {lab=vss}
C {iopin.sym} -260 -200 2 0 {name=p1 lab=vdd}
C {iopin.sym} -40 -100 0 0 {name=p2 lab=vbias}
C {iopin.sym} 200 -100 0 0 {name=p3 lab=upper}
C {iopin.sym} -260 200 2 0 {name=p4 lab=vss}
C {lab_wire.sym} 100 60 0 0 {name=l1 lab=stack_mid}
C {lab_pin.sym} -160 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 140 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 140 120 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} -200 -130 0 0 {name=Rbias
w="tcleval($bias_res_w)"
l="tcleval($bias_res_l)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 0 0 0 {name=Mreplica
l="tcleval($pa_core_l)"
w="tcleval($bias_replica_w)"
ng="tcleval($bias_replica_nf)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -80 -10 0 0 {name=Cbias
model=cap_cmim
w="tcleval($bias_cap_w)"
l="tcleval($bias_cap_l)"
m="tcleval($bias_cap_m)"
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 100 -130 0 0 {name=Rtop
w="tcleval($upper_gate_top_w)"
l="tcleval($upper_gate_top_l)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=Mtop
l="tcleval($pa_core_l)"
w="tcleval($upper_gate_stack_w)"
ng="tcleval($upper_gate_stack_nf)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 120 0 0 {name=Mbottom
l="tcleval($pa_core_l)"
w="tcleval($upper_gate_stack_w)"
ng="tcleval($upper_gate_stack_nf)"
m=1
model=sg13_lv_nmos
spiceprefix=X
}
