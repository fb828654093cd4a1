v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase testbench of the PA cell. Both branches see the rated drive from 50 ohm at +30 and -30 deg,} 0 -420 0 0 0.3 0.3 {}
T {and the supply runs through lsupply, 0.5 nH. Mcheck_a and Mcheck_b are equal devices outside the cell,} 0 -390 0 0 0.3 0.3 {}
T {so their gate voltages differ only under the kit's mismatch.} 0 -360 0 0 0.3 0.3 {}
N 560 -60 560 -40 {lab=in_lead}
N 560 40 560 60 {lab=in_lag}
C {devices/vsource.sym} 100 -250 0 0 {name=Vsupply value=\{vdd\}}
C {devices/gnd.sym} 100 -220 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l2 lab=supply}
C {devices/ind.sym} 220 -250 0 0 {name=Lsupply value=\{supply_h\} m=1}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l3 lab=supply}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l4 lab=vdd}
C {devices/vsource.sym} 100 -50 0 0 {name=Vin_lead value="sin(0 \{amplitude\} \{f0\} 0 0 \{theta\})"}
C {devices/gnd.sym} 100 -20 0 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l6 lab=source_lead}
C {devices/res.sym} 220 -50 0 0 {name=Rin_lead value=50 m=1}
C {devices/lab_pin.sym} 220 -80 0 0 {name=l7 lab=source_lead}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l8 lab=in_lead}
C {devices/vsource.sym} 100 150 0 0 {name=Vin_lag value="sin(0 \{amplitude\} \{f0\} 0 0 \{-theta\})"}
C {devices/gnd.sym} 100 180 0 0 {name=l9 lab=0}
C {devices/lab_pin.sym} 100 120 0 0 {name=l10 lab=source_lag}
C {devices/res.sym} 220 150 0 0 {name=Rin_lag value=50 m=1}
C {devices/lab_pin.sym} 220 120 0 0 {name=l11 lab=source_lag}
C {devices/lab_pin.sym} 220 180 0 0 {name=l12 lab=in_lag}
C {pa_cell.sym} 660 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l13 lab=in_lead}
C {devices/lab_pin.sym} 560 60 0 0 {name=l14 lab=in_lag}
C {devices/lab_pin.sym} 560 0 0 0 {name=l15 lab=vbias}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l16 lab=vdd}
C {devices/gnd.sym} 660 100 0 0 {name=l17 lab=0}
C {devices/lab_pin.sym} 760 0 0 1 {name=l18 lab=out}
C {devices/res.sym} 880 50 0 0 {name=Rload value=50 m=1}
C {devices/lab_pin.sym} 880 20 0 0 {name=l19 lab=out}
C {devices/gnd.sym} 880 80 0 0 {name=l20 lab=0}
N 1080 -150 1080 -200 {lab=check_a}
N 1080 -200 1120 -200 {lab=check_a}
N 1120 -200 1120 -180 {lab=check_a}
N 1120 -150 1160 -150 {lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=Mcheck_a
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/gnd.sym} 1120 -120 0 0 {name=l30 lab=0}
C {devices/lab_pin.sym} 1160 -150 0 1 {name=l31 lab=0}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l32 lab=check_a}
C {devices/isource.sym} 1020 -230 2 0 {name=Icheck_a value=1u}
C {devices/gnd.sym} 1020 -200 0 0 {name=l33 lab=0}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l34 lab=check_a}
N 1280 -150 1280 -200 {lab=check_b}
N 1280 -200 1320 -200 {lab=check_b}
N 1320 -200 1320 -180 {lab=check_b}
N 1320 -150 1360 -150 {lab=0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=Mcheck_b
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/gnd.sym} 1320 -120 0 0 {name=l36 lab=0}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l37 lab=0}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l38 lab=check_b}
C {devices/isource.sym} 1220 -230 2 0 {name=Icheck_b value=1u}
C {devices/gnd.sym} 1220 -200 0 0 {name=l39 lab=0}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l40 lab=check_b}
C {devices/code_shown.sym} 0 260 0 0 {name=parameters only_toplevel=true
format="tcleval( @value )"
value="
.param f0=10e9 theta=30 supply_h=0.5n
.param available_dbm=$drive_rated
.param amplitude=\{sqrt(8*50*1e-3*pwr(10,available_dbm/10))\}
.options method=gear
"}
C {devices/code_shown.sym} 500 260 0 0 {name=run only_toplevel=true
format="tcleval( @value )"
value="
.control
set available_dbm = $drive_rated
[read_data_nonewline $phase_control]
.endc
"}
