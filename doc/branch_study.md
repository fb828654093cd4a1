# Branch study

The branch study puts both class-B branches and the series combiner on a bench of our own, so that a design point can be judged at the locked corners before the PA cell is drawn. Each branch is a stack of two `sg13_lv_nmos` (l = 0.13 um, bodies at ground). The lower device is common-source. The upper device has its gate on a capacitor to ground and takes its bias through a resistor. A tank inductor feeds each drain from VDD, and an inductor and capacitor in series from the lower gate to the middle node unilateralise the lower device. The leading drain drives the output node through Lc and the lagging drain through Cc, and the output node drives 50 ohm through a DC block.

The bench is `benches/branch/pa_branches.cir.j2`. `src/phoutphase/branch.py` renders it for one corner, angle and drive, runs it with ngspice in its own folder and measures the waveforms with `phoutphase.measure`. A design point is a TOML file in `benches/branch/points/` that holds every element value, the bias, the drive and its mode, so each attempt is a new file.

## Bench

### Circuit

X stands for `lead` or `lag`.

| element | nodes | values from the point |
| --- | --- | --- |
| `xlower_X` | `mid_X gate_X 0 0` | `[device]` w_um, l_um, ng |
| `xupper_X` | `drain_X upper_X mid_X 0` | `[device]` w_um, l_um, ng |
| `rupper_X`, `cupper_X` | upper bias to `upper_X`, `upper_X` to ground | `[bias]` gate_upper_v, gate_upper_ohm, gate_upper_pf |
| `ltank_X`, `rtank_X` | `vdd` to `drain_X` | `[tank]` lead_nh, lag_nh |
| `lunil_X`, `runil_X`, `cunil_X` | `gate_X` to `mid_X` | `[unilateral]` l_nh, c_pf |
| `lcomb`, `rcomb` | `drain_lead` to `out` | `[combiner]` lc_nh |
| `ccomb` | `drain_lag` to `out` | `[combiner]` cc_pf |
| `cblock`, `rload` | `out` to `load`, `load` to ground | `[combiner]` block_pf, load_ohm |

Every inductor has a series resistor of omega0 L / Q, with Q from `[passives]` (10 until the spiral model exists). Capacitors and resistors are ideal. VDD is the corner's supply, and the upper gate bias is the point's value at every corner.

### Drive

The leading source runs at +theta and the lagging one at -theta, so the leading branch is 2 theta ahead. There are two drive modes.

| mode | source | lower gate bias | input power of the gain |
| --- | --- | --- | --- |
| `gate` | ideal sine of `amplitude_v` through `series_ohm` into each lower gate | offset of the source | real power at f0 into both gates |
| `source` | sine source of `source_ohm` per branch whose open-circuit amplitude gives `available_dbm`, through the input match | `gate_lower_v` through `bias_kohm` | available power of both sources |

The gate mode is the drive of the feasibility study, and the source mode is the drive of the design. In both the gain counts only the fundamental, as the output does.

### Input match

In source mode each lower gate is matched by a high-pass L section. A capacitor runs in series from the source to the gate, and an inductor at Q = 10 in series with a 20 pF DC block runs from the gate to ground. The study sizes both from the gate's small-signal input impedance at f0 at quiescent bias at tt. That impedance comes from an `.ac` run of the same bench with 1 A into the gate under test and the other gate held at AC ground. The match sized at tt serves every corner. A point that gives `[drive.match]` keeps its own values.

The gate bias comes through 10 kohm, which is about 100 times the gate's parallel resistance at f0 (108 ohm), so it takes about 1 % of the drive.

Note that the loss of the shunt inductor counts. A gate whose parallel resistance lies above 50 ohm can still fall below 50 ohm once the Q = 10 inductor tunes it out, and then the section can't match and the study stops.

### Simulation

- `.tran` at a fixed step (0.5 ps, 200 steps a cycle) over `cycles` (40) with Gear integration and one thread.
- The last 12 cycles are written after `linearize`.
- Output power, supply power, drain phasors and gate power are taken over the last 5 cycles, and the terminal voltages over the last 10.
- Each run has its own folder under the build folder with its deck and ngspice log. The waveform file is removed once it is measured, and `ngspice -b bench.cir` in the folder repeats the run.

### Measurements

| figure | measured as |
| --- | --- |
| Pout | fundamental of `v(load)` into the load (`measure.fundamental_power`) |
| P_DC | mean power out of `vdd` (`measure.supply_power`) |
| drain efficiency | Pout / P_DC |
| Psat, theta_max | greatest Pout over the theta sweep and its angle |
| peak DE | greatest drain efficiency over the theta sweep |
| DE at Psat - 6 dB | first crossing of Psat - 6 dB from theta_max (`measure.backoff_point`), efficiency interpolated |
| gain | Pout over the input power of the drive mode at theta_max, with both drives lowered until Pout = Psat - 6 dB |
| drain phase error | phase of `v(drain_lead)` against `v(drain_lag)` less 2 theta, wrapped to +/-180 deg (`measure.phase_error`) |
| worst terminal | greatest v(g)-v(s), v(g)-v(d) and v(d)-v(s) in size of every device, with its sign and time (`measure.terminal_stress`) |

### Sweeps and searches

Every search is limited by a count of runs or steps, set at the top of `branch.py`.

- Theta is swept at 13 coarse angles (5, 15, then 30 to 165 in steps of 15, and 175 deg), which span the whole range that the combiner allows. A peak at an end is bracketed out to 0.5 or 179.5 deg.
- theta_max and the peak efficiency are refined by golden section between the coarse neighbours of the peak until the bracket is within 0.25 deg.
- The back-off crossing is bisected until its bracket is within 0.25 deg (8 steps at most) and then interpolated by `backoff_point`. The crossings below and above theta_max are each refined the same way.
- The terminal voltages are read at 1 dB above the drive. Every coarse local maximum within 10 % of the greatest (three at most) is refined by golden section to 0.25 deg, and the greatest refined value is taken. The values of the other device pairs in the printed table come from the same runs and are refined only where they share the peak.
- For the gain, the drive of both branches is bisected 10 times over the 20 dB below it, and one more run at the interpolated drive gives the figure.
- With `--rate` the study first finds the greatest drive that each of the six locked corners allows, such that the worst terminal stays within 1.6 V at 1 dB above it. The drive is stepped by 2 dB (8 steps at most) until the limit is bracketed and then bisected 6 times, which places it within 0.03 dB on the safe side. The rated drive is the least over the six corners, and every figure is then taken at it.

Note that `backoff_point` follows the side of theta_max whose neighbouring sample is lower. Once theta_max is refined to 0.25 deg, that choice rests on two samples close to the peak and can fall on either side from one corner to the next. The study therefore also prints the crossing on the other side.

### Checks against ngspice

`tests/test_branch.py` runs the bench once at tt and theta = 30 deg with ngspice's own analyses added to the deck, and holds our measurements against them.

| figure | held against | tolerance |
| --- | --- | --- |
| Pout | `fourier` of `v(load)` | 1 % |
| P_DC | `meas tran avg i(vdd)` over the same five cycles | 0.2 % |
| drain phase error | `fourier` phases of both drains | 0.5 deg |
| gate power at f0 | `fourier` of `v(gate_lead)` and `i(vin_lead)` | 2 % |
| worst terminal | `vecmax` of the drain-source voltage of the lagging upper device | 1e-6 |
| input match | power into both matched gates against the available power, 20 dB below the point's drive | 0.1 dB |

The same file runs theta = 30 and 90 deg at tt and holds the full-power output and efficiency near the figures of the reproduction below. The measurements have their own unit tests in `tests/test_measure.py`.

### Running

    phoutphase branch-study POINT.toml [--corners tt,ss_hot,ff_cold,ff_hot] [--workers N] [--build-dir build/branch] [--rate]

The command prints the figures of each corner with the verdict of its specification row and writes every figure and every run to `study.json` (`rated.json` with `--rate`) in the point's folder under the build folder. At most four ngspice runs go at once.

## Reproduction of the best known point

The best known point of the earlier study is `benches/branch/points/best_known_gate.toml`, in gate drive at 0.50 V through 5 ohm. Its decks were not kept, so this is a second simulation of the same circuit. The earlier figures are given beside ours.

| figure | tt, earlier | tt | ss_hot, earlier | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| Psat (dBm) | 11.4 | 11.46 | 10.6 | 10.58 | 12.26 | 13.28 |
| theta_max (deg) | | 86.85 | | 88.28 | 86.70 | 87.74 |
| output range over theta 5 to 90 deg (dB) | 21.5 | 21.57 | | 21.78 | 21.21 | 21.73 |
| output range over the whole sweep (dB) | | 28.1 | | 27.4 | 28.0 | 25.6 |
| DE at Psat - 6 dB below theta_max (%) | 8.7 | 8.71 at 37.85 deg | 8.3 | 8.29 at 37.76 deg | 8.74 at 37.13 deg | 8.93 at 36.09 deg |
| DE at Psat - 6 dB taken by `backoff_point` (%) | | 8.47 at 139.88 deg | | 8.29 at 37.76 deg | 8.74 at 37.13 deg | 8.76 at 142.48 deg |
| peak DE (%) | 26.3 | 26.12 | 25.5 | 25.30 | 26.05 | 26.51 |
| gain (dB) | 10.3 | 10.33 | 10.3 | 10.30 | 11.01 | 14.76 |

The worst terminal voltage was read at 0.561 V, 1 dB above the drive.

| worst terminal | ff_cold, earlier | ff_cold | ff_hot, earlier | ff_hot | tt | ss_hot |
| --- | --- | --- | --- | --- | --- | --- |
| theta 5 to 90 deg | 1.60 V | +1.599 V, lagging upper d-s, 22.63 deg | 1.54 V | +1.545 V, lagging upper d-s, 23.75 deg | +1.395 V | -1.215 V |
| whole sweep | | +1.608 V, leading upper d-s, 167.38 deg | | +1.549 V, leading upper d-s, 171.15 deg | +1.396 V | -1.219 V |

Every figure lands within 1 dB and 2 points of the earlier one.

- The earlier sweep ran from 5 to 90 deg, so its output range and its crossing lie below theta_max. Over the whole range the output falls by 25.6 to 28.1 dB. `backoff_point` takes the crossing above theta_max at tt and ff_hot, which is about 0.2 points lower.
- The gain counts the power at f0 into the gates. Taken over the mean of v i at the gates, the same runs give 11.39 dB at tt and 11.35 dB at ss_hot (`gain_over_mean_input_db` in the JSON), about 1.05 dB higher. Harmonic power flows out of the gates into the 5 ohm sources, so the mean lies below the power at f0. The earlier figures agree with the power at f0.
- The earlier drive was chosen as the largest within the model limit over theta 5 to 90 deg at ff_cold and ff_hot, and there we read 1.599 V as well. The mirror peak on the leading upper device near 167 deg reads 1.608 V at ff_cold, so over the whole sweep that drive lies just above the limit.

The drains do not hold the 2 theta between them that ideal voltage sources would. Their phase difference less 2 theta was:

| theta (deg) | 30 | 60 | 90 | 120 | 150 |
| --- | --- | --- | --- | --- | --- |
| tt (deg) | -32.1 | -42.8 | -5.5 | +33.4 | +23.8 |
| ss_hot (deg) | -31.8 | -43.8 | -6.1 | +33.5 | +23.0 |
| ff_cold (deg) | -31.4 | -41.1 | -5.1 | +32.2 | +23.4 |
| ff_hot (deg) | -28.3 | -37.3 | -6.8 | +26.2 | +18.7 |

These figures were made by `phoutphase branch-study benches/branch/points/best_known_gate.toml` on commit 70203cd, with the bench, the points, `branch.py` and the additions to `measure.py` not yet committed. It took 349 ngspice runs on 4 workers in 126 s. The median run of 40 cycles at 0.5 ps took 1.32 s.

## Design drive and rated drive

`benches/branch/points/best_known_source.toml` is the same circuit in source drive.

The study sized the input match at tt from the quiescent gate impedance:

| branch | gate impedance at f0 | series capacitor | shunt inductor |
| --- | --- | --- | --- |
| leading | 4.33 - j21.23 ohm | 0.540 pF | 0.304 nH |
| lagging | 4.19 - j21.12 ohm | 0.531 pF | 0.302 nH |

With `--rate` each locked corner allows the drive below, and the rated drive is the least of them, 3.47 dBm available per branch, set by ff_hot. ff_cold allows only 0.03 dB more.

| corner | allowed drive (dBm per branch) | worst terminal 1 dB above it |
| --- | --- | --- |
| tt | 4.88 | -1.598 V, leading lower g-d, 144.00 deg |
| ss_hot | 5.12 | -1.598 V, leading lower g-d, 143.85 deg |
| ss_hot_cap_low | 5.12 | -1.598 V, leading lower g-d, 143.85 deg |
| ss_cold | 5.97 | -1.598 V, leading lower g-d, 142.37 deg |
| ff_cold | 3.50 | +1.600 V, lagging upper d-s, 23.36 deg |
| ff_hot | 3.47 | -1.599 V, leading lower g-d, 149.26 deg |

At the rated drive the four study corners gave:

| figure | row limit | tt | ss_hot | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| Psat (dBm) | 8 min | 11.66 | 10.92 | 12.23 | 13.33 |
| theta_max (deg) | | 88.86 | 88.83 | 85.18 | 91.47 |
| peak DE (%) | 25 min | 24.98 | 24.40 | 24.67 | 25.01 |
| DE at Psat - 6 dB (%) | 18 min | 8.30 at 34.43 deg | 7.79 at 141.50 deg | 8.16 at 33.52 deg | 8.11 at 144.33 deg |
| DE at the other crossing (%) | | 8.04 at 141.14 deg | 7.97 at 34.57 deg | 7.84 at 141.70 deg | 8.30 at 32.63 deg |
| output range over the whole sweep (dB) | | 25.6 | 24.8 | 26.2 | 23.9 |
| gain (dB) | 5 min | 7.64 | 7.00 | 8.49 | 12.69 |
| worst terminal at 4.47 dBm (V) | 1.6 max | -1.452, leading lower g-d, 151.53 deg | -1.419, leading lower g-d, 144.88 deg | +1.599, lagging upper d-s, 22.17 deg | -1.599, leading lower g-d, 149.26 deg |

| drain phase error (deg) at theta | 30 | 60 | 90 | 120 | 150 |
| --- | --- | --- | --- | --- | --- |
| tt | -27.6 | -33.5 | -0.0 | +30.9 | +21.2 |
| ss_hot | -27.4 | -34.1 | -1.1 | +29.9 | +20.0 |
| ff_cold | -27.4 | -32.0 | +0.4 | +30.8 | +21.7 |
| ff_hot | -24.0 | -28.6 | -1.1 | +24.3 | +16.1 |

Psat, gain and the terminal voltage meet their rows at all four corners. Peak DE misses 25 % at tt, ss_hot and ff_cold by up to 0.6 points, and the efficiency at 6 dB back-off stays near 8 %, less than half of its row.

- In source drive the stress that sets the drive is the gate-drain voltage of the leading lower device near 142 to 152 deg at every corner but ff_cold, where it is the drain-source voltage of the lagging upper device near 23 deg. Both lie 22 to 38 deg from an end of the theta range, and a sweep that stops at 90 deg misses the first.
- The match was sized at quiescent bias at tt. At theta_max at the rated drive the gates take 0.25 dB (tt), 0.05 dB (ss_hot), 0.82 dB (ff_cold) and 0.81 dB (ff_hot) less than the available power (`delivered_dbm` against `input_dbm` in the JSON).
- The gain is the transducer gain over the available power, so the mismatch counts against it.

These figures were made by `phoutphase branch-study benches/branch/points/best_known_source.toml --rate` on commit 70203cd, with the same files not yet committed. It took 2440 ngspice runs on 4 workers in 1000 s, most of them for the rated drive. The median run of 40 cycles at 0.5 ps took 1.46 s.

Not run here: the figures of ss_hot_cap_low and ss_cold at the rated drive (only their allowed drive), mismatch samples, the extracted cell, the spiral model, VDD wiring inductance, and the rows steady, mu_lead and mu_lag.
