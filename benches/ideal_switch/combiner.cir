ideal-switch class-B branches into the current-mode outphasing combiner

* BENCH VALUES
.param vdd=1
.param theta_deg=45
.param f0=10g
.param rl=50
.param xc=40
.param step=1p
.param stop=4n
.param twopi=6.283185307179586

* BRANCH VOLTAGES
vlead lead 0 sin(0 {vdd} {f0} 0 0 {theta_deg})
vlag lag 0 sin(0 {vdd} {f0} 0 0 {-theta_deg})

* BRANCH CURRENT SENSE
* Each branch has two 0 V sources of opposite sense, so that one switch of a pair
* closes on positive current and the other on negative current.
vsense_lead lead lead_a 0
vsense_lead_n lead_b lead_a 0
vsense_lag lag lag_a 0
vsense_lag_n lag_b lag_a 0

* COMBINER
lcomb lead_b out {xc/(twopi*f0)}
ccomb lag_b out {1/(twopi*f0*xc)}
rload out 0 {rl}

* SUPPLY RAILS
vpos_lead pos_lead 0 {vdd}
vneg_lead neg_lead 0 {-vdd}
vpos_lag pos_lag 0 {vdd}
vneg_lag neg_lag 0 {-vdd}

* CLASS-B STEERING
* The copy of the branch current is drawn from the +V rail while it is positive
* and pushed into the -V rail while it is negative, so each rail pair delivers
* vdd times the mean of abs(i). The 1 Gohm resistor holds the node while both
* switches are open, below 1 nA of branch current.
flead sw_lead 0 vsense_lead 1
wpos_lead sw_lead pos_lead vsense_lead steer
wneg_lead sw_lead neg_lead vsense_lead_n steer
rhold_lead sw_lead 0 1g
flag sw_lag 0 vsense_lag 1
wpos_lag sw_lag pos_lag vsense_lag steer
wneg_lag sw_lag neg_lag vsense_lag_n steer
rhold_lag sw_lag 0 1g
.model steer csw(it=1n ih=0 ron=1m roff=1e12)

* The run starts from zero inductor current and capacitor voltage (uic), with the
* sources at their sine phase.
.tran {step} {stop} 0 {step} uic

.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(lead) v(lag) i(vsense_lead) i(vsense_lag) i(vpos_lead) i(vneg_lead) i(vpos_lag) i(vneg_lag)
.endc

.end
