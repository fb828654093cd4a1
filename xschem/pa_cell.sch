v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Outphasing PA cell, two class-B branches into the combiner, sizes from design/pa_cell.toml} -700 -420 0 0 0.3 0.3 {}
N -700 -300 -600 -300 {lab=vdd}
N -600 -300 -400 -300 {lab=vdd}
N -400 -300 0 -300 {lab=vdd}
N -400 -300 -400 -100 {lab=vdd}
N -600 -240 -600 -230 {lab=vdd_decouple}
N -600 -230 -600 -220 {lab=vdd_decouple}
N -600 -160 -600 -140 {lab=vss}
N -300 -20 -240 -20 {lab=vbias}
N -300 20 -260 20 {lab=upper}
N -400 100 -400 140 {lab=vss}
N -200 -240 -100 -240 {lab=in_lead}
N -140 -200 -100 -200 {lab=vbias}
N -140 -160 -100 -160 {lab=upper}
N 0 -100 0 -60 {lab=vss}
N -200 160 -100 160 {lab=in_lag}
N -140 200 -100 200 {lab=vbias}
N -140 240 -100 240 {lab=upper}
N 0 100 0 60 {lab=vdd}
N 0 300 0 340 {lab=vss}
N 100 -200 150 -200 {lab=drain_lead}
N 150 -200 150 -40 {lab=drain_lead}
N 150 -40 200 -40 {lab=drain_lead}
N 100 200 150 200 {lab=drain_lag}
N 150 200 150 40 {lab=drain_lag}
N 150 40 200 40 {lab=drain_lag}
N 300 100 300 140 {lab=vss}
N 400 0 460 0 {lab=out}
C {iopin.sym} -700 -300 2 0 {name=p1 lab=vdd}
C {iopin.sym} -240 -20 0 0 {name=p2 lab=vbias}
C {iopin.sym} -400 140 1 0 {name=p3 lab=vss}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=in_lead}
C {ipin.sym} -200 160 0 0 {name=p5 lab=in_lag}
C {iopin.sym} 460 0 0 0 {name=p6 lab=out}
C {lab_wire.sym} -600 -230 0 0 {name=l1 lab=vdd_decouple}
C {lab_pin.sym} -600 -140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -260 20 0 1 {name=l3 lab=upper}
C {lab_pin.sym} -140 -200 0 0 {name=l4 lab=vbias}
C {lab_pin.sym} -140 -160 0 0 {name=l5 lab=upper}
C {lab_pin.sym} 0 -60 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -140 200 0 0 {name=l7 lab=vbias}
C {lab_pin.sym} -140 240 0 0 {name=l8 lab=upper}
C {lab_pin.sym} 0 60 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 0 340 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 300 140 0 1 {name=l11 lab=vss}
C {lab_wire.sym} 150 -120 0 0 {name=l12 lab=drain_lead}
C {lab_wire.sym} 150 60 0 0 {name=l13 lab=drain_lag}
C {sg13g2_pr/rppd.sym} -600 -270 0 0 {name=Rvdd
w="tcleval($vdd_res_w)"
l="tcleval($vdd_res_l)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -600 -190 0 0 {name=Cvdd
model=cap_cmim
w="tcleval($vdd_cap_w)"
l="tcleval($vdd_cap_l)"
m="tcleval($vdd_cap_m)"
spiceprefix=X
}
C {pa_bias.sym} -400 0 0 0 {name=xbias}
C {pa_branch_lead.sym} 0 -200 0 0 {name=xlead}
C {pa_branch_lag.sym} 0 200 0 0 {name=xlag}
C {pa_combiner.sym} 300 0 0 0 {name=xcombiner}
