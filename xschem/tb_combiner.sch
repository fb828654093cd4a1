v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Combiner testbench. Ideal sources of equal amplitude drive both inputs at +90 and -90 deg, theta = 90 deg.} 0 -420 0 0 0.3 0.3 {}
T {Both sources sit at vdd, as the drains do in the cell through their tanks, so each MIM capacitor takes the voltage that it takes there.} 0 -360 0 0 0.3 0.3 {}
T {Vload is a 0 V source that carries the load's current, so the post script takes the load's power as V I.} 0 -390 0 0 0.3 0.3 {}
N 560 -60 560 -40 {lab=drain_lead}
N 560 40 560 60 {lab=drain_lag}
C {devices/vsource.sym} 100 -50 0 0 {name=Vlead value="dc \{vdd\} ac 1 90"}
C {devices/gnd.sym} 100 -20 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l2 lab=drain_lead}
C {devices/vsource.sym} 100 150 0 0 {name=Vlag value="dc \{vdd\} ac 1 -90"}
C {devices/gnd.sym} 100 180 0 0 {name=l3 lab=0}
C {devices/lab_pin.sym} 100 120 0 0 {name=l4 lab=drain_lag}
C {pa_combiner.sym} 660 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l5 lab=drain_lead}
C {devices/lab_pin.sym} 560 60 0 0 {name=l6 lab=drain_lag}
C {devices/gnd.sym} 660 100 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 760 0 0 1 {name=l8 lab=out}
C {devices/vsource.sym} 880 50 0 0 {name=Vload value=0}
C {devices/lab_pin.sym} 880 20 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 880 80 0 0 {name=l10 lab=load}
C {devices/res.sym} 1000 50 0 0 {name=Rload value=50 m=1}
C {devices/lab_pin.sym} 1000 20 0 0 {name=l11 lab=load}
C {devices/gnd.sym} 1000 80 0 0 {name=l12 lab=0}
C {devices/code_shown.sym} 0 260 0 0 {name=analysis only_toplevel=true
value="
.control
set num_threads=1
ac lin 1 10e9 10e9
write combiner.raw v(drain_lead) v(drain_lag) v(out) i(vlead) i(vlag) i(vload)
.endc
"}
