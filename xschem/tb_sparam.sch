v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {S-parameter testbench of the PA cell. Each RF port is an ngspice sp port of 50 ohm.} 0 -420 0 0 0.3 0.3 {}
T {Gforce is a conductance gforce from vbias to vforce. At 0 it leaves vbias open, as in use.} 0 -390 0 0 0.3 0.3 {}
N 560 -60 560 -40 {lab=in_lead}
N 560 40 560 60 {lab=in_lag}
N 560 0 500 0 {lab=vbias}
C {devices/vsource.sym} 100 -250 0 0 {name=Vsupply value=\{vdd\}}
C {devices/gnd.sym} 100 -220 0 0 {name=l1 lab=0}
C {devices/lab_pin.sym} 100 -280 0 0 {name=l2 lab=supply}
C {devices/ind.sym} 220 -250 0 0 {name=Lsupply value=\{supply_h\} m=1}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l3 lab=supply}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l4 lab=vdd}
C {devices/vsource.sym} 100 -50 0 0 {name=Vport_lead value="dc 0 ac 1 portnum 1 z0 50"}
C {devices/gnd.sym} 100 -20 0 0 {name=l5 lab=0}
C {devices/lab_pin.sym} 100 -80 0 0 {name=l6 lab=in_lead}
C {devices/vsource.sym} 100 150 0 0 {name=Vport_lag value="dc 0 ac 1 portnum 2 z0 50"}
C {devices/gnd.sym} 100 180 0 0 {name=l7 lab=0}
C {devices/lab_pin.sym} 100 120 0 0 {name=l8 lab=in_lag}
C {devices/vccs.sym} 280 90 0 0 {name=Gforce value=\{gforce\}}
C {devices/lab_pin.sym} 280 60 0 0 {name=l9 lab=vbias}
C {devices/gnd.sym} 280 120 0 0 {name=l10 lab=0}
C {devices/lab_pin.sym} 240 70 0 0 {name=l11 lab=vbias}
C {devices/lab_pin.sym} 240 110 0 0 {name=l12 lab=force}
C {devices/vsource.sym} 400 150 0 0 {name=Vforce value=\{vforce\}}
C {devices/gnd.sym} 400 180 0 0 {name=l13 lab=0}
C {devices/lab_pin.sym} 400 120 0 0 {name=l14 lab=force}
C {pa_cell.sym} 660 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l15 lab=in_lead}
C {devices/lab_pin.sym} 560 60 0 0 {name=l16 lab=in_lag}
C {devices/lab_pin.sym} 500 0 0 0 {name=l17 lab=vbias}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l18 lab=vdd}
C {devices/gnd.sym} 660 100 0 0 {name=l19 lab=0}
C {devices/lab_pin.sym} 760 0 0 1 {name=l20 lab=out}
C {devices/vsource.sym} 880 50 0 0 {name=Vport_out value="dc 0 ac 1 portnum 3 z0 50"}
C {devices/lab_pin.sym} 880 20 0 0 {name=l21 lab=out}
C {devices/gnd.sym} 880 80 0 0 {name=l22 lab=0}
C {devices/code_shown.sym} 0 260 0 0 {name=parameters only_toplevel=true
value="
.param supply_h=0.5n gforce=0 vforce=0 per_decade=100
.csparam per_decade=\{per_decade\}
"}
C {devices/code_shown.sym} 500 260 0 0 {name=runs only_toplevel=true
format="tcleval( @value )"
value="
.control
[read_data_nonewline $sparam_control]
.endc
"}
