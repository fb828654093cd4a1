v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Leading branch of the PA cell, sizes from design/pa_cell.toml} -720 -420 0 0 0.3 0.3 {}
N -720 0 -660 0 {lab=in}
N -600 0 -510 0 {lab=series}
N -510 0 -500 0 {lab=series}
N -440 0 -400 0 {lab=gate_lower}
N -400 0 -260 0 {lab=gate_lower}
N -260 0 -180 0 {lab=gate_lower}
N -180 0 -80 0 {lab=gate_lower}
N -400 0 -400 30 {lab=gate_lower}
N -400 90 -400 110 {lab=trap_b}
N -400 110 -400 130 {lab=trap_b}
N -400 190 -400 210 {lab=trap}
N -400 210 -400 230 {lab=trap}
N -400 290 -400 310 {lab=vss}
N -720 210 -660 210 {lab=vbias}
N -600 210 -400 210 {lab=trap}
N -260 0 -260 30 {lab=gate_lower}
N -260 90 -260 110 {lab=unil}
N -260 110 -260 130 {lab=unil}
N -260 190 -260 240 {lab=mid}
N -260 240 120 240 {lab=mid}
N 120 240 120 0 {lab=mid}
N 120 0 80 0 {lab=mid}
N -720 -160 -660 -160 {lab=upper}
N -600 -160 -300 -160 {lab=gate_upper}
N -300 -160 -120 -160 {lab=gate_upper}
N -120 -160 -120 -40 {lab=gate_upper}
N -120 -40 -80 -40 {lab=gate_upper}
N -300 -100 -300 -80 {lab=vss}
N 0 -100 0 -160 {lab=drain}
N 0 -160 0 -220 {lab=drain}
N 0 -160 100 -160 {lab=drain}
N 0 -280 0 -320 {lab=vdd}
N -100 -320 0 -320 {lab=vdd}
N 0 -320 100 -320 {lab=vdd}
N -100 -260 -100 -240 {lab=vss}
N 0 60 0 100 {lab=vss}
C {ipin.sym} -720 0 0 0 {name=p1 lab=in}
C {ipin.sym} -720 210 0 0 {name=p2 lab=vbias}
C {ipin.sym} -720 -160 0 0 {name=p3 lab=upper}
C {iopin.sym} 100 -160 0 0 {name=p4 lab=drain}
C {iopin.sym} 100 -320 0 0 {name=p5 lab=vdd}
C {iopin.sym} 0 100 1 0 {name=p6 lab=vss}
C {lab_wire.sym} -510 0 0 0 {name=l1 lab=series}
C {lab_wire.sym} -180 0 0 0 {name=l2 lab=gate_lower}
C {lab_wire.sym} -400 110 0 0 {name=l3 lab=trap_b}
C {lab_wire.sym} -400 210 0 0 {name=l4 lab=trap}
C {lab_wire.sym} -260 110 0 0 {name=l5 lab=unil}
C {lab_wire.sym} 120 0 0 0 {name=l6 lab=mid}
C {lab_wire.sym} -120 -160 0 0 {name=l7 lab=gate_upper}
C {lab_pin.sym} -370 90 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -400 310 0 1 {name=l9 lab=vss}
C {lab_pin.sym} -230 90 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -300 -80 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 30 -280 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -100 -240 0 1 {name=l13 lab=vss}
C {pa_core.sym} 0 -20 0 0 {name=xcore}
C {sg13g2_pr/cap_cmim.sym} -630 0 3 0 {name=Cinput
model=cap_cmim
w="tcleval($input_cap_w)"
l="tcleval($input_cap_l)"
m="tcleval($input_cap_m)"
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -470 0 3 0 {name=Rstabiliser
w="tcleval($stabiliser_res_w)"
l="tcleval($stabiliser_res_l)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/inductor.sym} -400 60 0 0 {name=Ltrap
w="tcleval($trap_width)"
s="tcleval($trap_space)"
d="tcleval($trap_diameter)"
nr_r="tcleval($trap_turns)"
m=1
device=inductor
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -400 160 0 0 {name=Rtrap
w="tcleval($trap_res_w)"
l="tcleval($trap_res_l)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -400 260 0 0 {name=Ctrap
model=cap_cmim
w="tcleval($trap_cap_w)"
l="tcleval($trap_cap_l)"
m="tcleval($trap_cap_m)"
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -630 210 3 0 {name=Rfeed
w="tcleval($bias_feed_w)"
l="tcleval($bias_feed_l)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/inductor.sym} -260 60 0 0 {name=Lunilateral
w="tcleval($unilateral_width)"
s="tcleval($unilateral_space)"
d="tcleval($unilateral_diameter)"
nr_r="tcleval($unilateral_turns)"
m=1
device=inductor
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -260 160 0 0 {name=Cunilateral
model=cap_cmim
w="tcleval($unilateral_cap_w)"
l="tcleval($unilateral_cap_l)"
m="tcleval($unilateral_cap_m)"
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -630 -160 3 0 {name=Rupper
w="tcleval($upper_gate_res_w)"
l="tcleval($upper_gate_res_l)"
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -300 -130 0 0 {name=Cupper
model=cap_cmim
w="tcleval($upper_gate_cap_w)"
l="tcleval($upper_gate_cap_l)"
m="tcleval($upper_gate_cap_m)"
spiceprefix=X
}
C {sg13g2_pr/inductor.sym} 0 -250 2 1 {name=Ltank
w="tcleval($tank_lead_width)"
s="tcleval($tank_lead_space)"
d="tcleval($tank_lead_diameter)"
nr_r="tcleval($tank_lead_turns)"
m=1
device=inductor
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} -100 -290 0 0 {name=Cbypass
model=cap_cmim
w="tcleval($tank_bypass_w)"
l="tcleval($tank_bypass_l)"
m="tcleval($tank_bypass_m)"
spiceprefix=X
}
