* Phase run of the PA cell, inlined into the testbench's .control block by xschem.
* The testbench sets available_dbm before it. The run writes its last cycles to point_1.txt
* and its record to phase.txt, and the figures come from the post script.

set num_threads=1
set wr_singlescale
set wr_vecnames

* RECORD
set f0 = 10e9
set period = 100e-12
set step = 0.5e-12
set cycles = 120
set saved_cycles = 12
set load_ohm = 50
set theta = 30
set supply_h = 0.5e-9
let stop = $cycles * $period
let start = ($cycles - $saved_cycles) * $period
set stop = "$&stop"
set start = "$&start"

echo available_dbm $available_dbm f0_hz $f0 load_ohm $load_ohm theta_deg $theta supply_h $supply_h > phase.txt

* ONE RUN
alterparam f0 = $f0
alterparam theta = $theta
alterparam supply_h = $supply_h
reset
tran $step $stop $start $step
linearize
wrdata point_1.txt v(out) v(xdut.drain_lead) v(xdut.drain_lag) v(check_a) v(check_b)

* CHECK PAIR
* The threshold passes through $&, which keeps six significant digits (1 uV here).
let check_vth = @n.xmcheck_a.nsg13_lv_nmos[vth]
echo check_vth_v $&check_vth >> phase.txt

* NGSPICE'S FOURIER OF BOTH DRAINS
* It reads the last cycle only, and only the tests compare it with the post script's figure.
fourier $f0 v(xdut.drain_lead) v(xdut.drain_lag)
echo end >> phase.txt
