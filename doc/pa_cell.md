# PA cell

`pa_cell` is the whole outphasing PA: two class-B branches driven at +theta and -theta, the series combiner, the shared gate bias generator and the VDD decoupling. It is drawn in xschem from kit devices only (`sg13_lv_nmos`, `cap_cmim`, `rppd` and the kit's `inductor`, which `models/spiral.lib` simulates), and every value comes from `design/pa_cell.toml` through `build/xschem/params.tcl`. The cell is not laid out yet, so signoff holds its rows on the schematic.

| port | direction | use |
| --- | --- | --- |
| `in_lead` | input | leading branch input, 50 ohm |
| `in_lag` | input | lagging branch input, 50 ohm |
| `out` | output | combined output into 50 ohm, DC blocked |
| `vbias` | inout | lower gates' bias, decoupled on chip and left open in use |
| `vdd` | supply | 1.08 to 1.32 V, drains and bias generator |
| `vss` | ground | sources, substrate, every `rppd` body and spiral substrate pin |

| cell | content | ports |
| --- | --- | --- |
| `pa_cell` | both branches, `pa_combiner`, `pa_bias`, and the VDD decoupling (`cap_cmim` 95.5 pF in series with a 1.99 ohm `rppd`) | `in_lead`, `in_lag`, `out`, `vbias`, `vdd`, `vss` |
| `pa_branch_lead`, `pa_branch_lag` | `pa_core`; Ld from the drain to `vdd` with its 15.9 pF bypass; Lu and Cu from the lower gate to the middle node; the trap (Lt, Rt, Ct) from the lower gate to `vss`, fed from `vbias` at Ct; the input series `cap_cmim`; the stabiliser `rppd` in series with the lower gate; the upper gate's `cap_cmim` and its bias `rppd` | `in`, `vbias`, `upper`, `drain`, `vdd`, `vss` |
| `pa_combiner` | Lc from the leading drain and Cc from the lagging drain to the summing node, and the output DC block | `drain_lead`, `drain_lag`, `out`, `vss` |
| `pa_bias` | the `rppd` from `vdd` into the diode-connected 200 um replica with its `cap_cmim` (`vbias`), and the `rppd` from `vdd` into two diode-connected 10 um devices (`upper`) | `vdd`, `vbias`, `upper`, `vss` |

The two branch cells differ only in Ld (0.576 nH, two turns, in the leading branch and 0.283 nH, one turn, in the lagging one), so they are two schematics with the same drawing. `tests/test_pa_cell_schematic.py` flattens the netlist of `pa_cell` and holds every device, with its nets and sizes, against the S-parameter bench of the sizing (`benches/sparam/branches_sp.cir.j2`) and the bias generator against the design file.

![pa_cell](pa_cell/pa_cell.svg)

![pa_branch_lead](pa_cell/pa_branch_lead.svg)

![pa_combiner](pa_cell/pa_combiner.svg)

![pa_bias](pa_cell/pa_bias.svg)

The pictures, this one and the testbenches' below, are made by `make pictures` with xschem's own SVG export. They leave out the kit's size texts, because the `cap_cmim` symbol's capacitance formula can't read the SI suffixes of the parameter file.

## Outphasing benches

`xschem/tb_outphase.sch` is the testbench. Each branch is driven by a sine source with 50 ohm source resistance at the rated drive, the available power of `drive.rated_dbm` in the design file (4.24 dBm a branch), the same at every corner. The lagging source is at -theta and the leading one at +theta. The output drives a 50 ohm load. The supply reaches `vdd` through `Lsupply`, which is 0.5 nH (the greatest lead the ports allow) and then 0 nH. Every figure is taken for both and the worse one is printed. The bench reads ports only (`out`, the inputs and the supply), so a layout fault can't void its runs.

![tb_outphase](pa_cell/tb_outphase.svg)

The Makefile netlists the same schematic into four decks, which differ only in the control script that xschem inlines into the control block and the search it runs:

| deck | signoff bench | control script | search |
| --- | --- | --- | --- |
| `build/netlist/tb_outphase.spice` | `outphase` | `benches/outphase/sweep.ctl` | theta_max, then the back-off crossing on both sides of it |
| `build/netlist/tb_gain.spice` | `gain` | `benches/outphase/sweep.ctl` | theta_max, then the drive at which the output is Psat - 6 dB |
| `build/netlist/tb_stress.spice` | `stress` | `benches/outphase/stress.ctl` | every stack device's greatest terminal voltage over theta at 1 dB above the rated drive (see [Stress bench](#stress-bench)) |
| `build/netlist/tb_psat90.spice` | `psat90` | `benches/outphase/sweep.ctl` | none: theta 90 deg alone, the full-power angle of eq. 8 |

Each run is 120 cycles of 10 GHz at a fixed 0.5 ps step with Gear integration, and the last 12 cycles are written out. At 1 ps the output read 0.13 to 0.22 dB low and the gain 0.08 dB high against finer steps, while 0.5, 0.25 and 0.125 ps agree within about 0.06 dB (review case O2). The sweep is coarse and then refined. Nine angles from 10 to 170 deg in 20 deg steps come first. The greatest output is then refined twice by halving the step (10 and 5 deg) around it. The output repeats every 180 deg of theta, so the walk from the peak to the first coarse angle below Psat - 6 dB wraps around, and each side's bracket is bisected twice, to 5 deg, before the interpolation. The gain deck lowers the drive at theta_max in 6 dB steps until the output lies below Psat - 6 dB and bisects that bracket three times, to 0.75 dB. For each supply case a corner takes 17 runs of the outphase deck, 18 of the gain deck and one of the full-power deck.

The full-power deck feeds the project's row psat_90, the output at theta = 90 deg at the rated drive, bounded to 8 dBm as row psat is. Psat is the greatest output over theta, so psat_90 never reads above psat, and the row binds: it asks no less than psat does, and it stands pending with psat until the layout exists. Its two runs a corner make it the bench that CI's fault entries for a doubled Lu and for the combiner's sign run against, in place of the outphase deck's 34 (see [Planted faults](#planted-faults)). At every corner theta_max lies at 90 deg or 95 deg, so psat_90 reads what psat reads there, and 0.04 dB less at ff_cold.

`phoutphase outphase` is the post script of all three. The figures of the outphase and gain benches are below, and those of the stress bench are in its own section. It takes each run's output fundamental from an FFT over the last five cycles, the supply power from the mean of V I over the same cycles, and the power that the input ports take in the same way.

| figure | how it is taken |
| --- | --- |
| `psat_dbm` | the greatest output over the theta sweep at the rated drive; its angle is `theta_max_deg` |
| `de_peak_pct` | the greatest drain efficiency over that sweep |
| `de_6db_pct` | the efficiency at the first crossing of Psat - 6 dB from theta_max towards falling output, interpolated in dB between the two runs that bracket it; its angle is `theta_6db_deg`. Where the two crossings' distances from theta_max differ by no more than the sweep's last step about the peak (5 deg) plus 1e-6 deg, the one of lower efficiency is taken. The 1e-6 deg (`measure.SAME_ANGLE_DEG`) keeps crossings mirrored about the peak a tie when rounding puts them a few ulps apart |
| `branch_gain_db` | at theta_max, the output over the summed available input power where the output is Psat - 6 dB, the drive interpolated in dB between the two runs that bracket it |
| `unsteady_pct` | the change of the output phasor between the last five cycles and the five before, over its last value, the greatest over every run |
| `periodic_pct` | the greatest abs(v(t) - v(t - T)) of the output over the last ten cycles against the fundamental's amplitude, the greatest over every run; the last sample is left out, because ngspice reaches it with a shortened step |
| `pae_psat_pct`, `pae_6db_pct`, `gain_6db_db` | for the datasheet: the added efficiency at theta_max and at the crossing, and the gain under outphasing at the crossing |

An output that is not steady still gives every figure, and row steady fails. A crossing that the sweep does not find leaves `de_6db_pct` out with a line that names the supply case, so the row fails as unmeasured.

Row steady compares groups of five cycles, so an oscillation whose period divides five drive cycles leaves it unmoved. The project's stretch row `periodic` prints `periodic_pct`, and a goal bounds it to 0.2 % through that row, because signoff's goals reach only the rows' figures. Rows `steady_gain` and `periodic_gain` do the same for the gain bench's runs, whose lowered drives feed row gain.

The FFT power was held against ngspice's own `fourier` of the same waveform at theta 75 deg at tt with the 0.5 nH lead (`test_fft_power_against_ngspice_fourier`, which allows 1 %): 12.207 mW against 12.211 mW, 0.03 % apart. ngspice's `fourier` takes the last cycle only.

## Settling

The lower gates' bias settles slowly. When the drive starts, the gate's mean voltage drops and `vbias` falls by about 30 mV within ten cycles. It then returns with a time constant of about 4 ns at tt, and of 5.6 to 8.2 ns at the other corners (review case B2), through the generator's resistor and replica, which charge the bias capacitor, both trap capacitors and the gates hanging on them. The table below comes from one run a corner at theta 90 deg with the 0.5 nH supply lead, 30 ns long at the bench's 0.5 ps step. The runs took the circuit of `build/netlist/tb_outphase.spice` at commit 3621c98 with the corner's model lines, as `one_point` in `tests/test_outphase.py` does, from a scratch script outside the project that kept no files in it.

| cycles | tt: change of the last five cycles | tt: output against 300 cycles | ss_hot_cap_low: change of the last five cycles | ss_hot_cap_low: output against 300 cycles |
| --- | --- | --- | --- | --- |
| 60 | 0.350 % | -0.119 dB | 0.411 % | -0.188 dB |
| 100 | 0.091 % | -0.021 dB | 0.105 % | -0.075 dB |
| 120 | 0.040 % | -0.014 dB | 0.094 % | -0.053 dB |
| 200 | 0.008 % | -0.003 dB | 0.020 % | -0.015 dB |

The bench therefore runs 120 cycles. Its figures lie up to about 0.05 dB below the settled output, on the safe side for psat. Review case B2 stands, since the bias network's time constant is still above the plan's 5 ns at five corners.

## Stress bench

The stress bench holds row soa. Its deck, `build/netlist/tb_stress.spice`, is the outphasing testbench with its own control script, `benches/outphase/stress.ctl`. Every run applies 1 dB above the rated drive (5.24 dBm available a branch from 50 ohm) at the bench's own corner, so each gate sees the amplitude that the corner's input match gives. The record is that of the other benches, 120 cycles at 0.5 ps with the last 12 written out, and the sweep runs once with 0.5 nH in series with `vdd` and once without. The worst terminal voltage of a run is the greatest abs(v) over the last ten cycles of the gate-source, gate-drain and drain-source voltages of the four stack devices.

For each supply case the deck runs:

- the nine coarse angles from 10 to 170 deg in 20 deg steps, which cover one period, since the stress repeats every 180 deg of theta;
- for every coarse local maximum of the worst terminal voltage within 10 % of the greatest coarse value, a golden-section search between its two coarse neighbours (40 deg), one run a step, until the best angle is bracketed to 0.25 deg.

The first and last coarse angles are neighbours, so a peak near 0 deg is found from either end, and a bracket may run past 0 or 180 deg. A 40 deg bracket takes 11 or 12 golden-section runs, and the deck gives up a search after 14, which the post script then refuses. Nine angles over a period hold at most four local maxima, so a supply case takes 9 + 12 k runs at most, with k from 1 to 4. In the runs below a single coarse maximum qualified in every supply case, and a corner took 40 to 42 runs.

`phoutphase outphase` prints the bench's figures:

| figure | how it is taken |
| --- | --- |
| `vmax_v` | the greatest terminal voltage in size over every run of both supply cases, which row soa bounds to 1.6 V |
| `theta_vmax_deg` | its angle, folded into 0 to 180 deg |
| `lead_lower_gs_v` to `lag_upper_ds_v` | the greatest gate-source, gate-drain and drain-source voltage in size of each stack device over every run of both supply cases |
| `bias_replica_gs_v` to `bias_top_ds_v` | the same for the three devices of `pa_bias` |
| `runs` | the runs of both supply cases |
| `unsteady_pct`, `periodic_pct` | as for the outphase bench, over the stress runs |

A note line gives the device, pair, sign and supply case of `vmax_v`, and one line a supply case gives its greatest voltage, its runs and the coarse angles that were refined. The post script fails with a message and prints no figure when:

- `run.log` holds an ngspice error, or does not end the sweep with the deck's `ran N points` for the N runs that `points.txt` lists;
- a listed run has no waveform file, a stack node is missing from it, or a value is not a number;
- a run lies at another drive than 1 dB above the rated one, or a supply case is missing;
- a supply case does not open with the coarse sweep, or a coarse maximum that had to be refined is not bracketed to 0.25 deg.

The deck ranks stresses as ngspice substitutes them into its variables, to six significant digits. Two runs within a unit of the sixth digit may therefore rank either way, and at ss_hot without the lead the search kept 167.082 deg while 166.819 deg read 2 uV more. The post script takes runs within 2e-5 V of the best as equal, and it holds the refinement of a maximum only where that maximum beats both neighbours and the 10 % line by 2e-5 V. Near its peak the stress moves by less than 0.3 mV over several degrees, and at ss_cold it has two shallow maxima 0.08 mV apart (10.0 and 12.9 deg), so the search settles on either.

Only the worst terminal voltage is refined, so the other devices' figures are the greatest over the runs taken (review case O5). A sweep in 5 deg steps at tt with the 0.5 nH lead, run with the deck's control script, a 5 deg grid and no refinement from a scratch script outside the project, put the bench's device figures for that case up to 8.7 mV below it (lead lower ds, whose peak lies at 0 deg, between two coarse angles) and the case's greatest voltage 0.3 mV above it. The bench also reads the three diode-connected devices of `pa_bias` (the replica and the two devices of the upper gates' stack), whose gate-drain voltage is 0 V, and takes them into `vmax_v`. The deck ranks runs by the stack devices only, because the bias devices sit far below them. Run with `signoff sim signoff/pa_cell.toml stress --schematic --corner C` on the work tree after commit 285cb51, with the bias nodes added to the deck, they read at most 0.454 V (replica), 0.754 V (upper diode) and 0.686 V (lower diode) at tt, 0.456, 0.812 and 0.736 V at ff_cold, and 0.358, 0.762 and 0.691 V at ff_hot, where `vmax_v` and its angle came out as before. The other three corners were not run again.

### Figures

The table comes from `signoff sim signoff/pa_cell.toml stress --schematic --corner C --out build/signoff/stress_C` at commit fe0c5b1, one corner to a core, three at a time. The wall time is that of the whole command, at 8.2 s a run on average. Each device's figures are in the corner table below.

| corner | vmax_v (V) | device and pair | voltage (V) | theta (deg) | supply lead | runs | wall time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.380 | lag upper ds | +1.3804 | 20.19 | none | 40 | 344 |
| ss_hot | 1.182 | lead upper ds | +1.1819 | 166.82 | none | 41 | 327 |
| ss_hot_cap_low | 1.146 | lag upper ds | +1.1458 | 12.07 | none | 42 | 317 |
| ss_cold | 1.243 | lag upper ds | +1.2429 | 10.00 | none | 40 | 332 |
| ff_cold | 1.572 | lag upper ds | +1.5724 | 22.26 | none | 41 | 346 |
| ff_hot | 1.578 | lead lower gd | -1.5775 | 160.82 | 0.5 nH | 41 | 347 |

Row soa is met on the schematic at every corner, with 22.5 mV in hand at ff_hot. The six corners took 2013 s on one core each, 245 runs in all. The swing deck that the bench replaces took 30 runs a corner (246 s at tt on the same machine), so the stress bench adds about 65 runs to a CI run, which is 2 to 4.5 minutes on 2 cores at the 3.5 to 8 s a run seen there. The record stays at 120 cycles, and no shorter one was tried. The whole `signoff run signoff/pa_cell.toml` at commit 37b1c48 took 3286 s on three cores of the same machine, 1761 s of it in the specification rows and 1523 s in the faults.

### Reading against ngspice's meas

`test_stress_reading_against_ngspice_meas` runs one point of the stress deck's circuit at tt, theta 20 deg, with the 0.5 nH lead and 1 dB above the rated drive. In the same run ngspice's `meas tran max` and `min` take each of the 21 differences of the seven devices over the same ten cycles, and the test holds the post script's reading against whichever of the two is larger in size, within 2 mV. A swapped terminal negates the reading, which then lies at least 0.198 V from ngspice's extreme of that sign (lead upper gd), and a factor of 2 moves every reading by at least 0.32 V.

| device and pair | reading (V) | meas max (V) | meas min (V) | difference (mV) |
| --- | --- | --- | --- | --- |
| lead lower gs | +0.91384 | +0.91388 | -0.15799 | -0.036 |
| lead lower gd | -1.26697 | +0.90381 | -1.26708 | +0.109 |
| lead lower ds | +1.16740 | +1.16750 | +0.00425 | -0.101 |
| lead upper gs | +0.64670 | +0.64671 | +0.47221 | -0.009 |
| lead upper gd | -0.74216 | +0.54461 | -0.74226 | +0.099 |
| lead upper ds | +1.30163 | +1.30175 | +0.01591 | -0.121 |
| lag lower gs | +0.91801 | +0.91802 | -0.14955 | -0.006 |
| lag lower gd | -1.32195 | +0.89542 | -1.32199 | +0.044 |
| lag lower ds | +1.17608 | +1.17619 | +0.01290 | -0.115 |
| lag upper gs | +0.67636 | +0.67638 | +0.37389 | -0.023 |
| lag upper gd | -0.80159 | +0.49592 | -0.80173 | +0.144 |
| lag upper ds | +1.37135 | +1.37153 | +0.06953 | -0.180 |

The reading comes from the waveform that `linearize` puts on the 0.5 ps grid, and `meas` works on ngspice's own time points, so the reading lies up to 0.18 mV inside the extreme.

## Figures at every corner

<!-- begin corners, made by `phoutphase pa-cell-report` -->
Figures of `signoff run signoff/pa_cell.toml` on the schematic at commit 37b1c48, the worse of the two supply cases at each corner.

| figure | tt | ss_hot | ss_hot_cap_low | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| psat (dBm) | 11.46 | 9.39 | 8.53 | 9.42 | 12.65 | 12.32 |
| theta_max (deg) | 90.0 | 90.0 | 90.0 | 90.0 | 95.0 | 90.0 |
| de_peak (%) | 24.04 | 19.45 | 17.26 | 20.38 | 26.20 | 23.38 |
| de_6db (%) | 7.83 | 6.12 | 5.28 | 6.46 | 8.31 | 7.44 |
| theta at Psat - 6 dB (deg) | 39.3 | 140.7 | 38.0 | 39.0 | 41.2 | 140.1 |
| gain (dB) | 6.06 | 2.93 | 2.48 | 4.90 | 7.91 | 6.38 |
| steady (%) | 0.118 | 0.182 | 0.131 | 0.109 | 0.073 | 0.091 |
| periodic (%) | 0.056 | 0.085 | 0.081 | 0.068 | 0.112 | 0.048 |
| steady, gain runs (%) | 0.118 | 0.182 | 0.136 | 0.133 | 0.073 | 0.091 |
| PAE at Psat (%) | 16.01 | 8.26 | 5.24 | 9.74 | 20.23 | 16.90 |
| PAE at Psat - 6 dB (%) | -2.50 | -7.85 | -9.22 | -6.89 | 0.91 | -0.74 |
| gain at Psat - 6 dB under outphasing (dB) | -1.79 | -3.86 | -4.72 | -3.83 | -0.59 | -0.93 |
| greatest terminal voltage at rated + 1 dB (V) | 1.380 | 1.182 | 1.146 | 1.243 | 1.572 | 1.577 |
| its theta (deg) | 20.19 | 166.82 | 12.07 | 10.00 | 22.26 | 160.82 |
| its device and pair | lag upper ds | lead upper ds | lag upper ds | lag upper ds | lag upper ds | lead lower gd |
| lead lower gs (V) | 0.920 | 0.897 | 0.891 | 1.011 | 0.906 | 0.802 |
| lead lower gd (V) | 1.318 | 1.127 | 1.105 | 1.010 | 1.507 | 1.577 |
| lead lower ds (V) | 1.192 | 0.985 | 0.966 | 0.950 | 1.397 | 1.383 |
| lead upper gs (V) | 0.691 | 0.677 | 0.666 | 0.736 | 0.681 | 0.618 |
| lead upper gd (V) | 0.791 | 0.632 | 0.539 | 0.543 | 0.945 | 1.044 |
| lead upper ds (V) | 1.356 | 1.182 | 1.094 | 1.193 | 1.513 | 1.495 |
| lag lower gs (V) | 0.919 | 0.898 | 0.891 | 1.012 | 0.906 | 0.802 |
| lag lower gd (V) | 1.329 | 1.125 | 1.130 | 1.040 | 1.536 | 1.562 |
| lag lower ds (V) | 1.187 | 0.969 | 0.981 | 0.964 | 1.412 | 1.358 |
| lag upper gs (V) | 0.698 | 0.682 | 0.673 | 0.743 | 0.691 | 0.624 |
| lag upper gd (V) | 0.813 | 0.627 | 0.588 | 0.590 | 0.999 | 1.025 |
| lag upper ds (V) | 1.380 | 1.176 | 1.146 | 1.243 | 1.572 | 1.476 |
| steady, stress runs (%) | 0.102 | 0.184 | 0.122 | 0.181 | 0.062 | 0.089 |
| stress runs | 40 | 41 | 42 | 40 | 41 | 41 |
<!-- end corners -->

The outphase and gain figures are those of the run at commit 177da91 to the last digit printed, and the theta plots differ from that run's only in the commit they name, since taking out the swing deck left both decks' sweeps as they were. The stress rows take the place of the swing deck's. Lead lower ds at tt reads 1.192 V against the swing deck's 1.200 V, because its peak lies at 0 deg between two coarse angles and is not refined (review case O5).

At every corner the drain efficiency at back-off is far below 18 %, as the branch study's analysis predicts for a class-B stack held within 1.6 V. Peak efficiency is met only at ff_cold, and the gain misses at the three slow corners. Psat is met at every corner, with 0.53 dB to spare at ss_hot_cap_low. These figures take pa_core as drawn in its schematic. With its extracted netlist in its place, Psat misses at ss_hot, ss_hot_cap_low and ss_cold, and peak efficiency and gain miss at every corner. Row steady is met with little margin (0.182 % at ss_hot); a run at commit 3621c98, whose 15 deg grid sampled theta 146 deg at ss_cold, read 0.227 % there.

![Output power and drain efficiency against theta at tt](pa_cell/theta_tt.svg)

![Output power and drain efficiency against theta at ss_hot_cap_low](pa_cell/theta_ss_hot_cap_low.svg)

## S-parameter bench

Signoff's bench `sparam` holds rows mu_lead and mu_lag. Its testbench, `xschem/tb_sparam.sch`, puts an ngspice `sp` port of 50 ohm on each RF port of `pa_cell` and feeds the supply through `Lsupply` (parameter `supply_h`). `vbias` goes to `Gforce`, a conductance `gforce` from `vbias` to the source `Vforce`. At 0 S it leaves the node open, as in use, so that the bias generator sets it. At 1 kS it forces `vbias`, which came within 21 uV of its target in every run below. The ideal elements sit in the testbench only.

| port | sp port | reference |
| --- | --- | --- |
| `in_lead` | 1 | 50 ohm |
| `in_lag` | 2 | 50 ohm |
| `out` | 3 | 50 ohm |

![tb_sparam](pa_cell/tb_sparam.svg)

The control script `benches/sparam/pa_cell.ctl` is inlined by xschem into `build/netlist/tb_sparam.spice`. It takes an operating point with `vbias` open and reads the quiescent bias from it. It then runs six cases. Each takes its own operating point, writes the bias that it reached to `runs.txt`, and writes its `sp` run to `sp_N.raw`.

| run | supply lead | vbias |
| --- | --- | --- |
| 1 | 0.5 nH | open, at its quiescent value |
| 2 | 0.5 nH | forced 0.15 V above the quiescent value |
| 3 | 0.5 nH | forced 0.3 V above the quiescent value |
| 4, 5, 6 | 0 nH | as runs 1, 2 and 3 |

`phoutphase sparam` is the post script. It reads each raw file with spicelib, writes the three-port as `sp_N.s3p` with scikit-rf and reads that file back. Each branch is the two-port from its input to `out` with the other input left in its 50 ohm reference, and its mu is Edwards and Sinsky's load-side factor, computed by `stability.mu` as in the sizing's own check. The script prints `mu_lead_min` and `mu_lag_min`, the least over frequency, bias case and supply case, with their frequencies (`mu_lead_min_hz`, `mu_lag_min_hz`), the quiescent bias (`vbias_quiescent_v`) and a note naming the case of each.

The script stops with a message naming the file, and prints no figure, when any of these holds:

- a raw file is missing or can't be read, or one of its S-parameters is not finite
- a raw file's frequencies are not the grid that `runs.txt` gives
- scikit-rf can't read a Touchstone file back, or reads other frequencies, another reference or a value that is not finite
- `runs.txt` lacks its end line or one of the six cases, or gives fewer than 40 points a decade or a sweep short of 0.1 to 40 GHz
- a run's bias lies more than 1 mV from the quiescent value plus its offset

The bench's mu is held against a hand calculation in `tests/test_sparam.py`. From the four S-parameters of the leading branch at 10 GHz in the Touchstone file of run 1 at tt, mu is 2.506946 by hand, and the bench agrees within 1e-5. With the ports swapped, the source-side factor gives 5.597357. The lagging branch's two-port gives 2.538051.

### Spacing

The sweep is logarithmic from 0.1 GHz to the first point of its grid at or above 40 GHz, so the whole band is covered. At 100 points a decade that point is 40.74 GHz, and a least value found there lies on the safe side. The spacing is the deck's parameter `per_decade`, so a finer run needs no other deck:

    signoff sim signoff/pa_cell.toml sparam --schematic --corner C --at per_decade=1000

We ran this at every corner at commit 8869ee7. Grids of 40, 50, 100 and 200 points a decade are subsets of the 1000-point grid, so each was taken from the same runs. For each pair of neighbouring points of a coarser grid we took how far the least mu of the fine run between them lies below the lesser of the two, which is the depth of a dip that the coarser grid would not see. The table gives the greatest depth over every corner, case and branch, split by how low mu is there. It comes from a scratch script outside the project that read the runs' Touchstone files.

| points a decade | where mu < 1.2 | where mu < 1.5 | where mu < 2 |
| --- | --- | --- | --- |
| 40 | 0.0030 | 0.0071 | 0.0113 |
| 50 | 0.0030 | 0.0048 | 0.0080 |
| 100 | 0 | 0.0015 | 0.0019 |
| 200 | 0 | 0.0002 | 0.0005 |

The bench runs at 100 points a decade. A dip hidden there is at most 0.002 deep wherever mu is below 2, a tenth of the least margin over 1 (0.022). Near 10 to 11 GHz mu rises sharply to between 2 and 14, and dips of up to 0.87 lie between the points there, far above 1. The figures of both runs agree at every corner but ss_hot, where the least lies at the grid's top point, which is 40.74 GHz in one run and 40.09 GHz in the other.

| corner | mu_lead_min, 100 a decade | mu_lead_min, 1000 a decade | mu_lag_min, 100 a decade | mu_lag_min, 1000 a decade |
| --- | --- | --- | --- | --- |
| tt | 1.03257 at 0.1 GHz | 1.03257 at 0.1 GHz | 1.03268 at 0.1 GHz | 1.03268 at 0.1 GHz |
| ss_hot | 1.03723 at 40.74 GHz | 1.03858 at 40.09 GHz | 1.03691 at 40.74 GHz | 1.03824 at 40.09 GHz |
| ss_hot_cap_low | 1.03490 at 0.1 GHz | 1.03490 at 0.1 GHz | 1.03503 at 0.1 GHz | 1.03503 at 0.1 GHz |
| ss_cold | 1.02211 at 0.1 GHz | 1.02211 at 0.1 GHz | 1.02220 at 0.1 GHz | 1.02220 at 0.1 GHz |
| ff_cold | 1.02218 at 0.1 GHz | 1.02218 at 0.1 GHz | 1.02221 at 0.1 GHz | 1.02221 at 0.1 GHz |
| ff_hot | 1.04861 at 0.1 GHz | 1.04861 at 0.1 GHz | 1.04880 at 0.1 GHz | 1.04880 at 0.1 GHz |

### Figures at every corner

The figures below come from `signoff sim signoff/pa_cell.toml sparam --schematic --corner C` at commit 8869ee7, one run for each locked corner. The same command at commit 507f81e, where the post script reads raw files through the sizing's reader, printed the same figures. A case is named by its bias above the quiescent value and its supply lead. Of a corner's wall time, ngspice takes about 2 s for seven operating points and six `sp` runs, so about 0.3 s a run (1.8 to 2.2 s when the decks of tt, ss_cold and ff_hot were run again alone). The post script takes about 3 s, most of it Python's start-up, and signoff the rest.

| corner | quiescent vbias (V) | mu_lead_min | at (GHz) | case | mu_lag_min | at (GHz) | case | wall time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.4500 | 1.03257 | 0.1 | +0.3 V, 0 nH | 1.03268 | 0.1 | quiescent, 0 nH | 6.5 |
| ss_hot | 0.4287 | 1.03723 | 40.74 | quiescent, 0 nH | 1.03691 | 40.74 | quiescent, 0 nH | 5.8 |
| ss_hot_cap_low | 0.4287 | 1.03490 | 0.1 | +0.3 V, 0 nH | 1.03503 | 0.1 | +0.3 V, 0 nH | 6.3 |
| ss_cold | 0.5252 | 1.02211 | 0.1 | +0.3 V, 0 nH | 1.02220 | 0.1 | quiescent, 0 nH | 6.0 |
| ff_cold | 0.4507 | 1.02218 | 0.1 | +0.3 V, 0 nH | 1.02221 | 0.1 | quiescent, 0 nH | 6.9 |
| ff_hot | 0.3536 | 1.04861 | 0.1 | +0.3 V, 0 nH | 1.04880 | 0.1 | quiescent, 0 nH | 6.9 |

Both rows are met on the schematic at every corner, with 0.022 to spare at ss_cold and ff_cold. The least lies at 0.1 GHz at five corners and at the top of the sweep at ss_hot. At 0.1 GHz the input's series capacitor and the output's DC block leave each two-port nearly passive, and mu of a lossless passive two-port is exactly 1, so the margin there measures the loss at the band's low edge rather than the devices' gain. The six cases move mu at 0.1 GHz by less than 0.001 in either branch. Away from the band's edges the least mu in the 1000-point runs is 1.184, at 8.13 GHz at ff_cold in the leading branch with `vbias` forced 0.15 V above quiescent and no supply lead. The cell is not laid out yet, so both rows stay on `signoff/pending` until the extracted cell is run.

### Input match

The post script also prints `s11_f0_db`, the greatest S11 at f0 of either branch's two-port over the two runs at quiescent bias, for the project's stretch row input_match (at most -10 dB). This is the small-signal match that the sizing designs at tt, with the trap as its shunt arm. The runs with `vbias` forced above quiescent are left out, because a gate biased 0.15 V or 0.3 V higher presents another impedance (S11 of -6.1 dB and -3.2 dB at tt), and the cell is never used there. From the tt Touchstone case, S11 of the leading branch at 10 GHz is -0.000619 - 0.151156j, which is -16.412 dB by hand, and the test holds the bench's figure to it.

| corner | tt | ss_hot | ss_hot_cap_low | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| `s11_f0_db` (dB) | -15.78 | -24.29 | -19.45 | -15.09 | -8.96 | -13.97 |

These come from `signoff sim signoff/pa_cell.toml sparam --schematic --corner C` on the work tree after commit dacd587. The row is missed at ff_cold by 1.04 dB. The match is sized at tt, and the fast cold devices move the gate's impedance further from it than the slow ones do. The row gates nothing, and the miss stands with its figure.

### Planted faults on mu_lead

Two fault entries are aimed at row mu_lead. `trap_resistor_shorted` replaces the leading trap's `rppd` by metal in the schematic (`tests/faults/trap_resistor_shorted.patch`), and `unilateral_inductor_doubled_mu` gives Lu the geometry of a spiral of twice its inductance, the patch that the psat entry also uses. We ran the bench on each patched copy at the six corners. Neither patch moves mu_lead at any corner to four figures, because the least lies at the band's edges, and with the trap shorted the leading branch's least from 0.5 to 35 GHz is still 1.08 (ff_cold, 34.7 GHz). Both entries stay in signoff's configuration and run in every CI run, and both are listed misses on `signoff/pending`.

## Combiner bench

Signoff's bench `combiner` measures stretch row combiner_loss on `pa_combiner` alone. Its testbench, `xschem/tb_combiner.sch`, drives both inputs from ideal voltage sources of equal amplitude at +90 and -90 deg, which is theta = 90 deg, the angle of full output of the current-mode combiner. `out` drives a 50 ohm load through `Vload`, a 0 V source that carries the load's current. The ideal elements sit in the testbench only.

| element | nodes | value |
| --- | --- | --- |
| `Vlead` | `drain_lead` to ground | dc vdd, ac 1 V at +90 deg |
| `Vlag` | `drain_lag` to ground | dc vdd, ac 1 V at -90 deg |
| `Vload` | `out` to `load` | 0 V |
| `Rload` | `load` to ground | 50 ohm |

`vss` of the cell is ground. Both sources sit at vdd, as the drains do in the cell through their tanks, so each MIM capacitor takes the bias that it takes there; signoff refuses a bench whose deck never uses the corner's vdd. With the kit's `cap_cmim` free of voltage coefficient the bias does not move the loss: the deck with the sources at 0 V gave the same 0.42967 dB at tt. The control block, inlined in the schematic and netlisted by the Makefile into `build/netlist/tb_combiner.spice`, runs one `.ac` point at f0 (`ac lin 1 10e9 10e9`) and writes the phasors of the three nodes and the three sources to `combiner.raw`. We chose `.ac` over a short transient with an FFT because the cell is linear. The `.ac` point gives the steady-state phasors at f0 exactly, in 0.4 s of ngspice, with no settling, time step or window to choose.

The loss does not depend on the amplitude. The spiral model is R, L and C whose values move with temperature only, and the kit's `cap_cmim` is a capacitor with 55 mohm in series and no voltage coefficient. Every power therefore goes with the square of the amplitude, and their ratio stays. `test_loss_does_not_move_with_the_drive` runs the deck at 0.5 V and at 1 V, and the two losses agree within 1e-9 dB.

![tb_combiner](pa_cell/tb_combiner.svg)

`phoutphase combiner-loss` is the post script. It reads `combiner.raw` with spicelib and takes each power as Re(V I*) / 2 of the peak phasors. Each source's current is the one that leaves its plus pin into the cell, which is -i(V) in ngspice's sign.

| figure | how it is taken |
| --- | --- |
| `lead_input_mw`, `lag_input_mw` | the power that each source feeds into `drain_lead` and `drain_lag` |
| `input_mw` | the sum of the two |
| `load_mw` | the load's power, from v(out) and the current through `Vload` |
| `loss_db` | 10 log10(input_mw / load_mw), positive for a lossy network |

The powers are those of 1 V sources. The script stops with a message and prints no figure when:

- `combiner.raw` is missing or can't be read, lacks one of the six vectors, or holds a value that is not finite
- the run is not a single point within 1e-9 of f0, which it reads from `spec/pa10g.toml`
- v(drain_lag) differs from -v(drain_lead) by more than 1e-6 of its size, so the inputs are not in antiphase at equal amplitude
- a source's power or the load's is zero or negative
- the load takes more than the sources feed in, by more than 1e-9 of its power

### Figures at every corner

The table comes from `signoff sim signoff/pa_cell.toml combiner --schematic --corner C -j 1 --out build/signoff/combiner_C` at commit 4f87f0b, one corner after another on two cores. The wall time is that of the whole command. ngspice takes 0.4 s of it and the post script about 2.4 s, most of which is Python's start-up.

| corner | temp (C) | cap | lead_input_mw | lag_input_mw | load_mw | loss_db | wall time (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 27 | typ | 10.024 | 9.518 | 17.701 | 0.430 | 3.1 |
| ss_hot | 125 | wcs | 10.449 | 10.777 | 18.850 | 0.516 | 3.8 |
| ss_hot_cap_low | 125 | bcs | 9.463 | 8.046 | 15.645 | 0.489 | 5.4 |
| ss_cold | -40 | bcs | 9.521 | 8.215 | 16.304 | 0.365 | 4.9 |
| ff_cold | -40 | bcs | 9.521 | 8.215 | 16.304 | 0.365 | 5.2 |
| ff_hot | 125 | wcs | 10.449 | 10.777 | 18.850 | 0.516 | 3.6 |

Row combiner_loss is met on the schematic at every corner, with 0.516 dB at ss_hot and ff_hot against 0.8 dB. The cell holds no MOS device and no resistor, so only the temperature and the MIM corner move the figure, and corners that share both read the same. Lc's series resistance at f0 is 5.33 ohm at -40 C, 6.20 ohm at 27 C and 7.36 ohm at 125 C. The MIM corners move Cc from 0.227 pF to 0.205 pF (bcs) and 0.250 pF (wcs), so its reactance of 70.0 ohm becomes 77.7 and 63.7 ohm against Lc's 70.0 ohm. At 125 C the wcs corner reads 0.027 dB more than the bcs one. The cell is not laid out yet, so no extracted figure exists.

### Hand check

`test_tt_loss_against_the_hand_figure` in `tests/test_combiner_loss.py` holds the tt figure against a hand figure that counts Lc's resistance alone. The spiral model's series branch of Lc (w = 6.5 um, s = 2.1 um, d = 119.35 um, 2 turns) at f0 and 27 C is 6.195 + j 69.998 ohm. With the lossless currents of eqs. 8 and 9 at theta = 90 deg, V = 1 V and RL = 50 ohm:

    I(Lc) = V / Xc + j 2 V RL / Xc^2 = 14.286 + j 20.409 mA, |I|^2 = 6.2064e-4 A^2
    Vout  = 2 V RL / Xc = 1.42861 V, load power = Vout^2 / (2 RL) = 20.409 mW
    in Lc = |I|^2 R / 2 = 1.9225 mW
    loss  = 10 log10((20.409 + 1.9225) / 20.409) = 0.391 dB

The bench gives 0.430 dB at tt, 0.039 dB above the hand figure. The parts left out of the hand figure account for the difference. We took each from ngspice runs of the deck's circuit at tt with one part removed at a time (Lc with `oxide=0`, then both capacitors as ideal ones of the kit's value, then the DC block shorted), from a scratch script outside the project.

| left out of the hand figure | adds at tt (dB) |
| --- | --- |
| the spiral's oxide and substrate branches | 0.023 |
| the 55 mohm in series with Cc and with each plate of the DC block | 0.006 |
| the DC block's reactance (1.0 ohm) | 0.007 |
| the change of the currents by Lc's own resistance, and the capacitance between the spiral's ends | 0.002 |

The test requires the simulated loss to lie from 0 to 0.06 dB above the hand figure. Twice or half Lc's resistance moves the hand figure to 0.750 or 0.200 dB, outside that window, and the test holds this too. The hand figure does not cover the MIM corners' detuning of Cc from Lc.

## Phase bench

Signoff's bench `phase` holds the stretch row phase_imbalance, one sigma of the phase between the branches over 30 mismatch samples at tt. Its testbench, `xschem/tb_phase.sch`, drives `pa_cell` as the outphasing testbench does, with both sources at the rated drive (4.24 dBm available from 50 ohm) and the output into 50 ohm, but at theta 30 deg and with the 0.5 nH supply lead only. Beside the cell it carries a check pair, two diode-connected `sg13_lv_nmos` of 1 um by 1 um, each fed 1 uA from its own current source. They are equal in the schematic, so their gate voltages differ only where the kit's mismatch is applied.

![tb_phase](pa_cell/tb_phase.svg)

The Makefile netlists the testbench with its control script, `benches/phase/phase.ctl`, into `build/netlist/tb_phase.spice`. The deck runs once, with the outphase bench's record: 120 cycles of 10 GHz at a fixed 0.5 ps step, the last 12 cycles written to `point_1.txt`. It writes its conditions and the threshold of `Mcheck_a` at its operating point to `phase.txt`, and it prints ngspice's `fourier` of both drains into its log.

`python -m phoutphase.phase` is the post script. `phoutphase phase` does the same from the command line, but it loads every subcommand first and takes 3 s to start against 0.5 s for the module.

| figure | how it is taken |
| --- | --- |
| `branch_phase_deg` | the phase of the fundamental of `xdut.drain_lead` less that of `xdut.drain_lag` less 2 theta, from an FFT over the last five cycles, wrapped into (-180, 180] deg; it is positive where the leading drain is more than 2 theta ahead |
| `unsteady_pct`, `periodic_pct` | as for the outphase bench, of the output |
| `check_offset_v` | the gate voltage of `Mcheck_a` less that of `Mcheck_b`, averaged over the last five cycles |
| `check_vth_v` | the threshold of `Mcheck_a` from the device model (`@n.xmcheck_a.nsg13_lv_nmos[vth]`), to six digits |

The post script fails with a message and prints no figure when:

- `run.log` is missing or holds an ngspice error
- `phase.txt` is missing or garbled, lacks its closing line `end`, or gives another angle than 30 deg or another supply lead than 0.5 nH
- the waveform file is missing, lacks a vector, holds a value that is not a finite number, or is shorter than the two five-cycle windows
- a drain's fundamental is zero
- the check pair's gates lie within 1 uV of each other, so the run had no mismatch

### Samples

Signoff runs a row's samples at the typical corner only. Each sample is one run of the deck with the kit's mismatch sections in place of the plain ones (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch` and the others) and its own `.option seed`, 1 to 30 in the default draw, and the post script is told the seed in `SIGNOFF_SEED`. The deck sets no seed of its own. Row phase_imbalance takes the sigma of the 30 values. The project rows steady_phase and periodic_phase read the same 30 runs, and their goals bound the steady and periodic figures of every sample to 0.2 %, so the phase bench's record is held to row steady's limit in every CI run.

The bench keeps the outphase bench's 120 cycles. Over the 30 samples below the steady figure lies between 0.063 and 0.111 % and the periodic figure between 0.028 and 0.045 %. No shorter record was tried, since the 30 samples already take under 3 minutes on 2 cores.

### Figures

The figures come from `signoff sim signoff/pa_cell.toml phase --schematic --corner tt --samples 30` at commit a6f636c, the default draw (seeds 1 to 30).

| figure | value |
| --- | --- |
| mean of `branch_phase_deg` | -31.09 deg |
| sigma of `branch_phase_deg` (row phase_imbalance) | 1.407 deg |
| least | -33.69 deg (sample 5) |
| greatest | -28.35 deg (sample 16) |
| the same circuit without mismatch | -31.28 deg |
| greatest `unsteady_pct` (row steady_phase) | 0.111 % (sample 26) |
| greatest `periodic_pct` | 0.045 % (sample 26) |
| sigma of `check_offset_v` | 5.51 mV |
| sigma of `check_vth_v` | 4.08 mV (0.2454 to 0.2612 V) |

Row phase_imbalance is missed on the schematic: 1.41 deg against 1 deg, so 3 sigma is 4.2 deg against the 3 deg that the row aims at. The row is a stretch row and gates nothing.

Nearly all of the spread comes from the kit's draw of gate length. Its mismatch model moves each device's L by 2 nm and W by 4 nm at one sigma, once for each instance and whatever the device's width or finger count, so each 240-finger stack device's 130 nm gate moves as a whole by 1.5 %. Two scratch runs of 30 samples each, made outside the project with the bench's deck, split it:

- with the kit's `sg13g2_lv_nmos_dl_mm` set to 0 and every other mismatch parameter as the kit gives it, sigma was 0.062 deg
- with that length draw alone (threshold, mobility and width mismatch of the nmos set to 0, resistors and capacitors in their plain sections), sigma was 1.19 deg

We have not judged whether an unscaled 2 nm suits a device of 240 fingers. The design and the bench are left as they are, and the miss stands with its figure.

### Mismatch in these runs

Every sample differs from the others. Sample 1 gave -29.881 deg with the check pair 4.693 mV apart (`Mcheck_a` the lower), and sample 2 gave -30.560 deg with the pair 0.826 mV apart the other way.

The kit's mismatch library of the low-voltage MOS gives every `sg13_lv_nmos` instance, with W its whole width over all fingers and W and L in metres:

- `delvto = agauss(0, 0.0039 / sqrt(m W L 1e12), 1)`, a threshold shift whose sigma is 3.9 mV um over the square root of the area in um2
- `factuo = agauss(1, 0.005 / sqrt(m W L 1e12), 1)`, a mobility factor of sigma 0.5 % um over the same root
- W and L drawn about their drawn values with sigmas of 4 nm and 2 nm, with no scaling

The finger count enters none of them. For `Mcheck_a`, with W = L = 1 um and m = 1:

    sigma(delvto) = 0.0039 V / sqrt(1 x 1e-6 x 1e-6 x 1e12) = 0.0039 V / sqrt(1) = 3.9 mV

Over the 30 samples `check_vth_v` has a sigma of 4.08 mV, 1.05 times the hand value. The sample sigma of 30 draws lies within 0.74 to 1.26 times the true one at 95 %, so the spread is the kit's for this area. The model's threshold also moves with the W and L draws, 0.4 and 0.2 % of 1 um here, whose share we did not separate. The pair's difference has sqrt(2) x 3.9 = 5.5 mV by hand and read 5.51 mV. For comparison, a stack device (1200 um by 0.13 um) draws 3.9 mV / sqrt(156) = 0.31 mV.

The check pair catches a run that ngspice made with the kit's plain sections, as after a change in how signoff loads the models. Its gates then come out equal to the last digit and the post script fails. `signoff sim signoff/pa_cell.toml phase --schematic --corner tt --samples 0`, which runs the bench once without samples, fails in this way ("the check pair's gates lie 0 V apart"). `test_short_run_fails_without_mismatch` runs the deck at tt with and without the mismatch sections, on a record shortened to 14 cycles at 1 ps, and the run without them fails. The pair can't see a device inside the cell whose draw is switched off (an instance with `mm_ok = 0`, or an extracted netlist that drops the kit's mismatch parameters), the spiral inductors, whose model has no mismatch, or two samples given the same seed. Signoff also refuses a sigma row whose samples all print one value. That case was not run here.

### Against ngspice's fourier

`test_branch_phase_against_ngspice_fourier` runs the deck at tt as signoff runs sample 1 (the mismatch sections and seed 1) and reads ngspice's `fourier` table of both drains from the log. ngspice's `fourier` takes the last cycle only, so the test holds our FFT over that one cycle against it within 1e-4 deg, and the bench's five-cycle figure against it within 0.5 deg. The five-cycle window also averages what the drains still move from cycle to cycle.

| reading | leading drain (deg) | lagging drain (deg) | leading less lagging less 2 theta (deg) |
| --- | --- | --- | --- |
| ngspice `fourier`, last cycle | -167.7113 | 162.1645 | -29.87583 |
| our FFT, last cycle | | | -29.87583 |
| `branch_phase_deg`, last five cycles | | | -29.88105 |

The one-cycle FFT lies 4e-7 deg from `fourier`, and the bench's figure 0.0052 deg. The run gave the same `branch_phase_deg` as signoff's sample 1 to nine digits.

### Run time

The 30 samples took 165 s (2 min 45 s) of wall time under `taskset -c 2,3`, in the run that gave the figures above: ngspice 7.5 to 13.3 s a run (10.2 s on average) and the post script 0.5 s. With `phoutphase phase` as the post script, an earlier run of the same deck took 192 s. The phase bench and its two project rows add these 30 runs to every CI run.

## Planted faults

Each schematic fault is planted by a patch that signoff applies to a copy of the project before it netlists and runs the row that the entry names. The outphase bench takes 34 runs a corner, so an entry on psat would add about 27 minutes on one core to a CI run. The entries that CI runs therefore use the cheapest binding row that each patch turns from met to missed, and the entries on psat and de_6db run at a release only. A stretch row can't serve: it gates nothing, so signoff's fault check judges nothing on it. An entry on stretch row combiner_loss failed CI that way at commit ab24a15.

| patch | entry run in CI | its row on the patched copy | entries at a release only |
| --- | --- | --- | --- |
| `combiner_capacitor_sign.patch` (Cc becomes a spiral of equal reactance) | `combiner_capacitor_sign_psat90` | psat_90 -0.19 dBm at ss_hot_cap_low, 2.34 dBm at tt and 3.08 dBm at ff_hot, against 8 dBm, since two inductive paths in antiphase cancel at the output (combiner_loss 317.7 dB at tt) | `combiner_capacitor_sign` (de_6db), `combiner_capacitor_sign_psat` |
| `unilateral_inductor_doubled.patch` (Lu of twice its inductance) | `unilateral_inductor_doubled_psat90` | psat_90 from 6.98 dBm (ss_hot_cap_low) to 9.74 dBm (ff_hot), below 8 dBm at ss_hot, ss_hot_cap_low and ss_cold | `unilateral_inductor_doubled` (de_6db), `unilateral_inductor_doubled_psat` |
| `unilateral_inductor_doubled.patch` | `unilateral_inductor_doubled_mu` | mu_lead unchanged to four figures, a listed miss (see [S-parameter bench](#planted-faults-on-mu_lead)) | |
| `trap_resistor_shorted.patch` (the leading Rt becomes metal) | `trap_resistor_shorted` | mu_lead unchanged to four figures, a listed miss | |

The figures come from `signoff sim signoff/pa_cell.toml BENCH --schematic --corner C` on patched copies of the work tree after commit dacd587 (the combiner bench at tt and ss_hot, and the full-power deck under the Lu patch at all six corners) and at commit ab24a15 (the full-power deck under the combiner patch at ss_hot_cap_low, tt and ff_hot), where the clean cell gives 8.53 dBm (ss_hot_cap_low) to 12.61 dBm (ff_cold).

## Sizing against simulation

The sizing predicts Psat at the rated drive from the drain swing that the stack reaches there. At the drain's trough the upper gate has fallen with the drain through Cgd and C2, so the upper device carries the class-B crest current only up to a knee, which sets the swing below what a stiff branch would give (see the sizing notes, Predictions). At tt it predicts 11.92 dBm against 11.46 dBm on the schematic, 0.46 dB apart, where the voltage-source equations gave 13.72 dBm. `test_sizing_predicts_psat_at_tt_within_1p5_db` runs the outphase deck's circuit at tt and theta 90 deg with and without the 0.5 nH lead and holds the prediction to the lesser within 1.5 dB.

| corner | Psat predicted (dBm) | Psat on the schematic (dBm) | difference (dB) |
| --- | --- | --- | --- |
| tt | 11.92 | 11.46 | +0.46 |
| ss_hot | 10.34 | 9.39 | +0.95 |
| ss_hot_cap_low | 10.34 | 8.53 | +1.81 |
| ss_cold | 9.95 | 9.42 | +0.53 |
| ff_cold | 13.03 | 12.65 | +0.38 |
| ff_hot | 12.90 | 12.32 | +0.58 |

The schematic's figures are those of the corner table above. The prediction leaves out the capacitor corners, which is why ss_hot_cap_low lies furthest from it.
