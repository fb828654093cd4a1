# Sizing of the power path

Each branch of the PA is a stack of two `sg13_lv_nmos` (l = 0.13 um, 5 um fingers). The lower device is common-source. The upper device has its gate on a `cap_cmim` to ground and takes its bias through an `rppd`. A drain inductor Ld from the upper drain to VDD, bypassed by a `cap_cmim` at its VDD end, resonates the drain capacitance and takes up the branch's susceptance. Lu in series with the `cap_cmim` Cu, from the lower gate to the middle node, resonates the lower device's Cgd at f0. The leading branch drives the output node through Lc and the lagging branch through Cc, both of reactance Xc, and an output DC block passes the output to RL = 50 ohm.

`phoutphase size` sizes all of these from three inputs and writes `design/pa_cell.toml`:

- the design intent in `spec/pa10g.toml` (f0, RL, margins, the inductor Q, the design point of the branch study),
- the rows psat, de_peak, de_6db and soa and the six corners of the locked table `signoff/pa_cell.limits.toml`, read by name,
- the device data of every locked corner written by `phoutphase characterise`.

`make size` runs it on `build/devices` once `make devices` has run. The committed design file and branch-study point were made by `phoutphase size spec/pa10g.toml --devices tests/cases/devices --point benches/branch/points/sized.toml`, on commit 6b018bf with the sizing changes uncommitted. `tests/test_sizing.py` makes both again from the same inputs and requires them to be identical, the design file byte for byte through the command, so a size is changed in the sizing or the spec and never by hand. The files of `tests/cases/devices` are the same as those that `make devices` writes into `build/devices`, so `phoutphase size spec/pa10g.toml --devices build/devices` writes the same file.

## Design point

We follow the best known point of the branch study. The values that it fixes are held in `[point]` and `[passive]` of the spec.

| key | value | meaning |
|---|---|---|
| `xc_over_rl` | 1.4 | Xc = 70 ohm |
| `knee_v` | 0.065 V | drop across the stack at the crest of the drain current, at every corner |
| `lower_gate_v` | 0.45 V | lower gate bias at tt, the generator's target |
| `upper_gate_v` | 1.1 V | upper gate bias at tt, the stack's target |
| `upper_gate_share` | 0.49 | share of the drain swing that the upper gate follows at the drain's crest |
| `drain_capacitance_ratio` | 0.928 | large-signal drain capacitance over the small-signal Cds + Cgd |
| `rated_drive_dbm` | 4.24 dBm | available power per branch, the rated drive of the sized path through the spiral model |
| `tank_theta_deg` | 90 deg | the tanks make each branch's load real at this angle |
| `unilateral_resonance_hz` | 2.5 GHz | series resonance of Lu and Cu |
| `inductor_q` | 10 | every spiral until the spiral model exists |

The best known point uses 1200 um devices, chosen to stiffen the branch towards a voltage source. Expressed as the stack's drop at the crest current of ss_hot, that width is a knee of 65 mV, and the spec holds this figure. A larger knee gives smaller devices and a softer branch.

At the drain's crest both devices are off, and the upper gate sits on a divider of Cgd to the drain and C2 to ground. The share of the drain swing that it follows splits the crest between the upper device's drain-source voltage and the lower device's gate-drain voltage. A larger share eases the first and loads the second. Balancing the two over the corners from the device data, with the study's fixed 1.1 V and 0.45 V, gives a share of 0.433, with the upper device binding at ff_cold and the lower one at ff_hot, as the branch study found. The study's rating is steep there, though. The sized power path rated -0.05 dBm with C2 = 0.646 pF (share 0.433) and 1.31 dBm with 0.603 pF (share 0.45), both with the small-signal tanks below. The spec therefore holds a share found by rated runs, and the balance is printed beside it. The share was 0.45 against ideal inductors and is 0.49 through the spiral model (see Checks by simulation).

## Equations

Sources are "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining for High Backoff Efficiency and Constant Envelope Operation", Section III, where an equation number is given, and a derivation in the function's docstring otherwise, in `src/phoutphase/power_path.py` for the load line, the stack, the swing, Psat, the stress at the crest and the drive, and in `src/phoutphase/networks.py` for every network. Eq. 10 is used in the corrected form that `doc/combiner.md` gives.

| quantity | equation | source |
|---|---|---|
| Psat of the pair | 2 V^2 RL / Xc^2 | eq. 11a |
| branch load at theta | R = Xc^2 / (2 RL sin^2 theta), 49 ohm at 90 deg | eq. 10 |
| branch susceptance | B = 1/Xc - sin(2 theta) RL / Xc^2, -B leading and +B lagging | eq. 10 |
| crest drain current | Ipk = 2 V / R (class B) | derived |
| device width | W = 2 ron Ipk / Vknee with V = vdd - Vknee, greatest over the corners | derived |
| fingers | least even count of whole 5 um fingers giving W | derived |
| drain swing of a stiff branch | V = vdd / (1 + 2 Rs / R), Rs = 2 ron / W | derived |
| drain swing at the upper device's knee | root of Vu - a V = Ipk ron / W + Vgs(Ipk / W) with Ipk = 2 V / R, Vu the upper gates' bias at the corner and Vgs the saturated gate-source voltage that the diode curve gives for that current | derived |
| gate amplitude at the rated drive | abs(sqrt(8 Rs P) Zp / (Rs + Zin)), Zp the gate with the trap across it and Zin the predicted input, with the drawn parts | derived |
| drain swing that the drive gives | gm W Vg / 2 into 1/R + gd, gd = 12 mS the branch's output conductance (the branch study, attempt 3) | derived |
| drain swing at the rated drive | the least of the three above | derived |
| upper gate capacitor | C2 = Cgd W (1/a - 1) with a = `upper_gate_share`, Cgd of tt | derived |
| upper gate bias | Rb = 20 / (omega C2), Rb C2 below 5 ns | derived |
| drain tank | 1/(omega Lt) = omega Cdrain -/+ B (leading/lagging), Cdrain = r (Cds + Cgd) W, r = `drain_capacitance_ratio` | derived |
| Ld | Ld = Lt, the bypass on the cell's vdd node, which the decap and the other tank's bypass hold at AC ground | derived |
| bypass and DC block | reactance 0.02 RL at f0 | stated criterion |
| unilateralisation | Lu = 1 / (omega^2 Cgd (1 - (omega_s/omega)^2)), Cu = 1 / (omega_s^2 Lu) | derived |
| combiner | Lc = Xc / omega, Cc = 1 / (omega Xc) | Section III |
| Psat with the loss of Lc | output node with Z1 = Xc/Q + j Xc, Z2 = -j Xc, Q that of Lc's spiral | derived, eq. 8 without loss |
| efficiency at 6 dB back-off | eq. 12 with the tanks cancelling the branch susceptance at theta_c: (pi/2) sin^2 theta / sqrt(4 sin^4 theta + (sin 2 theta - sin 2 theta_c)^2) at sin theta = 10^(-6/20) | eq. 10 and 12, derived (`combiner.compensated_efficiency`) |
| gate amplitude | Vg = vdd - 0.45 V at the corner that sets the width | derived |
| available power | Vg^2 omega Cgs / (2 Q) | derived |
| terminals at the drain's crest | upper d-s = vdd + V - Vm, lower g-d = Vm - (Vg0 - Vg) with Vm = Vb + a V - Vth and V the swing of a stiff branch, worst of the two at each corner | derived |
| balanced share | a at which the greatest upper d-s over the corners equals the greatest lower g-d, printed only | derived |

The device data gives ron at Vgs = vdd and small Vds, gm at the class-B bias, the diode-connected curve, and Cgs, Cgd and Cds from `.ac` Y-parameters. Widths and the terminal voltages answer to every corner. Cdrain, Cgd and Cgs of the reactive elements, of the upper gate and of the drive come from the nominal corner (tt).

The command stops, naming the figure it reached, when Psat at the worst corner at the rated drive falls below row psat plus the 1 dB margin, when the upper device's knee lies outside its diode curve, when a terminal at the drain's crest exceeds row soa less the stress margin at any corner, when eq. 12 with the tanks' shunts misses row de_6db or de_peak, when no share balances the two terminals, or when a tank, capacitor or resistor can't be drawn. A missing or garbled spec key, device file or device key stops it with the key's name.

## Input, supply and bias networks

The lower gate is matched to 50 ohm by a high-pass L section. Its shunt arm is the gate trap, Lt, Rt and Ct in series from the gate to ground, which is series-resonant at the Lu-Cu resonance (2.5 GHz) to damp it and inductive at f0. Ct blocks DC, so the trap does not pull the gate bias down, and the bias enters at the node between Rt and Ct, where Ct holds it near AC ground at f0. The series arm is a `cap_cmim` from the input, and the stabiliser is an `rppd` in series between the series arm and the gate.

| quantity | equation | source |
|---|---|---|
| Rt | sqrt(Lu / Cu) / Q_t, with Q_t = `input.trap_q` the Lu-Cu loop's Q from Rt alone | derived |
| Ct | 1 / (omega_u^2 Lt), omega_u the Lu-Cu resonance | derived |
| stabiliser | Rs = 1 / (omega_s Cgs W Q_s), the gate loop's Q at `input.stabiliser_hz` held to `input.stabiliser_q` | stated criterion (review case DR2) |
| Lt | root of Re(Zn) = 50 ohm below the gate's parallel resonance with the trap, Zn = Rs + (1/Zg + 1/Zt)^-1 | derived |
| series arm | 1 / (omega Im Zn) | derived |
| VDD decap | `supply.decap_ratio` times the two tanks' bypasses, and at least what puts 0.5 nH in resonance with all of them at half the Lu-Cu resonance | stated criterion (review case R2-4) |
| its damping rppd | sqrt(L / C_total) | derived |
| upper gate stack | two diode-connected devices in series at `point.upper_gate_v` / 2 each at tt, whole 5 um fingers carrying at least `supply.upper_bias_a`, and an `rppd` from vdd for the rest | derived |
| stack voltage at a corner | root of (vdd - V) / R = J(V / 2) W on the corner's diode curve | derived |

Zg is the lower gate's small-signal impedance at f0 at quiescent bias at tt with Lu and Cu in place, 3.82 - j24.45 ohm, which the branch study's `.ac` gives for the sized path. The spec holds it as `point.gate_r_ohm` and `point.gate_x_ohm`, since the device data is taken at the threshold and not at the 0.45 V bias. An `rppd` of a few ohms is drawn wide and short, with its two ends taking a third of its value.

| element | value | drawn as |
|---|---|---|
| Lt | 0.339 nH | spiral w 10.5, s 4, d 128.86 um, one turn |
| Rt | 2.87 ohm | `rppd` w = 73.21 um, l = 0.54 um |
| Ct | 11.97 pF | two `cap_cmim` 63.1 x 63.1 um |
| series arm | 0.772 pF | `cap_cmim` 22.635 x 22.635 um |
| stabiliser | 1.79 ohm | `rppd` w = 117.31 um, l = 0.54 um |
| upper gate stack | 679 ohm into two 10 um diodes, 1.100 V at tt | `rppd` w = 1 um, l = 2.37 um; two `sg13_lv_nmos` w = 10 um, ng = 2 |
| VDD decap | 95.5 pF with 1.99 ohm, 0.63 GHz with 0.5 nH | twelve `cap_cmim` 72.785 x 72.785 um, `rppd` w = 105.975 um, l = 0.54 um |

The match takes Lt's own spiral (Q 11.3 at f0): it is solved with the spec's Q, the spiral for that Lt is synthesized, and the match is solved again with its Q until Lt moves by less than 0.1 %. With the drawn parts it presents 50.0 + j0.0 ohm at f0. The losses are not free. At f0 the loss of Lt takes 43 % of the available power (2.4 dB), Rt a further 2.0 dB and the stabiliser 0.2 dB, by the same equations with each loss added in turn. A loop Q of 3 at the Lu-Cu resonance was chosen against that cost, and the S-parameter check below decides whether it damps enough.

### Upper gate bias

The branch study held the upper gates at a fixed 1.1 V, which no network can draw from a 1.08 V supply. The sizing feeds them from an `rppd` into two diode-connected `sg13_lv_nmos` in series, which give 1.100 V at tt and follow the threshold and temperature down: 1.020 V at ss_hot, 1.063 V at ss_cold, 1.151 V at ff_cold and 1.077 V at ff_hot. A divider of vdd was tried first. It puts 1.21 V on the upper gates at both ff corners, which raises the middle node's crest at ff_hot. With the input networks in place and the lower gates at a fixed 0.45 V, the rated drive fell to -2.56 dBm at a share of 0.45 (lower device's drain-source voltage at ff_hot), and to -4.56 and -3.50 dBm at shares of 0.30 and 0.33 (upper device's drain-source voltage at ff_cold). The same path without the input networks, at a fixed 1.1 V, had rated 3.56 dBm. How much of the fall the networks take was not separated.

The share of 0.45 was kept after three rated runs with ideal inductors, the stack's predicted voltages, the replica bias and the input networks in place, and raised to 0.49 once the spirals came in (see Checks by simulation):

| share | C2 (pF) | rated drive (dBm), set by | tt Psat (dBm) | tt peak DE (%) |
|---|---|---|---|---|
| 0.38 | 0.805 | -1.47, ff_cold upper d-s | | |
| 0.42 | 0.681 | 1.47, ff_cold upper d-s | 10.79 | 24.45 |
| 0.45 | 0.603 | 3.87, ff_hot lower g-d (ff_cold allows 4.56) | 11.46 | 24.90 |

At 0.45 the two ff corners bind within 0.7 dB, so a larger share would trade them against each other and gain little. The balance equation of the design point section, with the stack's and the generator's biases at each corner, puts the balance at 0.384 and predicts 1.537 V at ff_hot for a share of 0.45. The spec's stress margin was therefore lowered from 0.1 to 0.05 V, and to 0 once the share rose to 0.49 with the spirals (1.588 V predicted at ff_hot). Row soa is held by the rated runs, which put every terminal within 1.6 V at 1 dB above the rated drive, and not by this prediction.

### Lower gate bias

The generator is an `rppd` from vdd into a diode-connected replica, 1/6 of the lower device (200 um, 40 fingers), decoupled by a `cap_cmim` at `vbias`, with an `rppd` feed from `vbias` to each trap's Ct. `src/phoutphase/bias.py` sizes it from the diode curves of the device data, and its equations are in the device notes (`doc/devices.md`, Lower gate bias). The sizing takes the largest replica ratio whose gate settles within 5 ns at every corner, counting the vbias node, which both traps' Ct load, and the feed. 1/8 reached 5.15 ns at ss_hot, so 1/6 was taken, which draws 636 uA at tt and 893 uA at ff_hot.

| corner | threshold (V) | vbias (V) | vbias less threshold (mV) | current (uA) | gate Elmore delay (ns) |
|---|---|---|---|---|---|
| tt | 0.516 | 0.4500 | -66.2 | 636 | 2.91 |
| ss_hot | 0.503 | 0.4287 | -74.7 | 498 | 4.06 |
| ss_hot_cap_low | 0.503 | 0.4287 | -74.7 | 498 | 3.33 |
| ss_cold | 0.613 | 0.5252 | -87.4 | 433 | 3.02 |
| ff_cold | 0.499 | 0.4507 | -48.2 | 818 | 2.13 |
| ff_hot | 0.383 | 0.3536 | -29.5 | 893 | 2.84 |

vbias follows the threshold by 0.748 V per V from ff_hot to ss_cold. The simulated vbias lies within 0.01 mV of the prediction at every corner, and the simulated 63 % settling time within 1.3 % of the Elmore delay. These figures were made by `phoutphase bias --devices tests/cases/devices --build-dir build/issue10/bias` with the committed design file.

## Checks by simulation

Every check below ran on the committed design file with the kit's `rppd`, `cap_cmim` and `sg13_lv_nmos` and ideal inductors at Q = 10.

### Input match and mu

`phoutphase stability --design design/pa_cell.toml --corner tt` runs an `sp` of both branches and the combiner from 0.1 to 40 GHz (799 points, 0.5 s), with `vbias` forced at the quiescent bias and 0.3 V above it (review case DR6), and with and without 0.5 nH in series with vdd (review case R2-4). Each branch is the two-port from its input to `out` with the other input in 50 ohm, and mu comes from scikit-rf's S-parameters. Every inductor is its sized spiral through the spiral model.

| vbias (V) | supply lead (nH) | branch | least mu | at (GHz) | Zin at f0 (ohm) | S11 at f0 (dB) |
|---|---|---|---|---|---|---|
| 0.45 | 0 | lead | 1.033 | 0.10 | 47.74 - j14.24 | -16.71 |
| 0.45 | 0 | lag | 1.033 | 0.10 | 47.76 - j15.20 | -16.17 |
| 0.45 | 0.5 | lead | 1.033 | 0.10 | 48.12 - j14.65 | -16.54 |
| 0.45 | 0.5 | lag | 1.033 | 0.10 | 48.32 - j15.93 | -15.87 |
| 0.75 | 0 | lead | 1.033 | 0.10 | 12.93 - j31.38 | -3.22 |
| 0.75 | 0 | lag | 1.033 | 0.10 | 12.60 - j31.72 | -3.11 |
| 0.75 | 0.5 | lead | 1.033 | 0.10 | 12.88 - j31.50 | -3.19 |
| 0.75 | 0.5 | lag | 1.033 | 0.10 | 12.45 - j32.03 | -3.06 |

- The sizing predicts 50.0 + j0.0 ohm at f0, and the simulation finds 47.7 - j14.2 ohm at quiescent bias, an S11 of -16.7 dB. The reactance comes from the gate's impedance, which the sizing takes from the branch study's bench with ideal inductors, where Lu's model differs.
- mu stays above 1 at both biases and both supplies, and its least value (1.033) lies at 0.1 GHz, the low end of the sweep. With ideal inductors at Q = 10 the same run gave 1.048 at 40 GHz. A margin of 0.033 is thin, and the stabiliser's criterion was not varied.
- This is the sizing's own check at tt only. Signoff's S-parameter bench on the extracted cell (rows mu_lead and mu_lag) does not exist yet.

### Gate trap

`phoutphase trap --design design/pa_cell.toml --corner CORNER` drives each network alone with 1 A from 0.5 to 20 GHz (3207 points) and finds its series resonance. It holds the sizing's L and C, so its inductors stay ideal at Q = 10.

| figure | predicted | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lu-Cu resonance (GHz) | 2.5001 | 2.5001 | 2.3834 | 2.6354 |
| trap resonance (GHz) | 2.4996 | 2.4989 | 2.3825 | 2.6339 |
| trap over Lu-Cu resonance | 0.9998 | 0.9995 | 0.9996 | 0.9995 |
| trap reactance at f0 (ohm) | 19.95 | 19.95 | 20.07 | 19.80 |
| trap resistance at f0 (ohm) | 5.00 | 5.03 | 5.17 | 4.88 |

Both networks move together with the kit's MIM corner, so the trap stays on the Lu-Cu resonance.

### The power path through the spiral model

The committed point (`benches/branch/points/sized.toml`) draws every inductor through the spiral model, as the sizing synthesized it, with the input networks, the generator's vbias at each corner and the upper gates' stack as a circuit. With the share of 0.45, which had balanced ff_cold against ff_hot with ideal inductors, the rated drive fell to 0.84 dBm, set by the lagging upper device's drain-source voltage at ff_cold (+1.600 V at 21.11 deg), and Psat missed at ss_hot (7.55 dBm). A share of 0.49 (C2 = 0.513 pF) softens the upper gate and balances the two ff corners again within 0.5 dB:

| corner | allowed drive (dBm) | Psat (dBm), 8 min | peak DE (%), 25 min | DE at 6 dB (%), 18 min | gain (dB), 5 min |
|---|---|---|---|---|---|
| tt | 7.18 | 11.39 | 23.98 | 7.92 | 6.08 |
| ss_hot | 8.93 | 8.94 | 18.37 | 5.87 | 2.85 |
| ss_hot_cap_low | 8.93 | 8.94 | 18.37 | 5.87 | 2.85 |
| ss_cold | 9.43 | 9.72 | 21.25 | 7.00 | 5.27 |
| ff_cold | 4.25 | 12.96 | 27.60 | 9.43 | 8.11 |
| ff_hot | 4.75 | 11.80 | 22.28 | 7.24 | 6.09 |

The rated drive is 4.25 dBm, set by the lagging upper device's drain-source voltage at ff_cold (+1.600 V at 24.64 deg at 1 dB above), and the spec's `rated_drive_dbm` carries 4.24 dBm. Psat meets its row at every corner. The hot corners lose most against the ideal inductors: the spirals' resistance rises with the aluminium's 3800 ppm/K, so at 125 C Ld leading's R at f0 rises from 4.17 to 4.93 ohm and its Q falls from 8.47 to 7.18, where the benches at Q = 10 held the loss fixed at every corner. Gain misses at ss_hot (2.85 dB), and peak DE meets only at ff_cold. The sizing's crest prediction reads 1.588 V at ff_hot for this share, where the rated run found ff_hot allowing 0.5 dB more than ff_cold, so the spec's stress margin is 0 and row soa rests on the rated runs.

These runs were made by `phoutphase branch-study POINT --rate --corners tt,ss_hot,ss_hot_cap_low,ss_cold,ff_cold,ff_hot --workers 4` on commit b134fd0 with the sizing's spirals uncommitted, the share of 0.45 from `benches/branch/points/sized.toml` (2549 ngspice runs, 691 s, median run 0.89 s) and the share of 0.49 from a point written by the same sizing with the share changed in a copy of the spec (2517 runs, 829 s), which is the committed point.

### The power path with its networks and ideal inductors

`phoutphase size --point` writes the whole power path with its input networks, the generator's vbias at each corner and the upper gates' stack as a circuit (`benches/branch/points/sized.toml`). Its rated run:

| corner | allowed drive (dBm) | Psat (dBm), 8 min | peak DE (%), 25 min | DE at 6 dB (%), 18 min | gain (dB), 5 min |
|---|---|---|---|---|---|
| tt | 7.12 | 11.65 | 25.41 | 8.55 | 6.69 |
| ss_hot | 8.28 | 9.66 | 21.33 | 6.78 | 4.29 |
| ss_hot_cap_low | 8.28 | 9.66 | 21.33 | 6.78 | 4.29 |
| ss_cold | 9.75 | 9.75 | 21.49 | 7.07 | 5.14 |
| ff_cold | 4.40 | 13.03 | 27.74 | 9.52 | 8.10 |
| ff_hot | 3.87 | 12.51 | 25.67 | 8.59 | 7.66 |

The rated drive was 3.87 dBm, set by the leading lower device's gate-drain voltage at ff_hot (-1.598 V at 161.22 deg at 1 dB above), with every inductor ideal at Q = 10 and the match solved at that Q. Against the branch study's design point, the networks cost about 1.6 dB of gain at tt (Rt and the Q of Lt), and the ss corners lose Psat and peak DE, because the stack puts only 1.03 to 1.07 V on the upper gates there. Gain misses at ss_hot, and peak DE is 3.5 to 3.7 points short at the ss corners.

This run was made by `phoutphase branch-study benches/branch/points/sized.toml --rate --corners tt,ss_hot,ss_hot_cap_low,ss_cold,ff_cold,ff_hot --workers 4 --build-dir build/issue9/stackbench` on commit 5810130 with the bench's stack uncommitted (2345 ngspice runs, 584 s). An earlier run held the upper gates at the stack's predicted voltages instead. It found the same rated drive with 0.03 to 0.30 dB less Psat, because the prediction lies up to 36 mV below the simulated stack (review case B4). The shares of 0.38 and 0.42 and the divider runs were made in that earlier way, with their point files outside the project. The generator there was the 1/8 replica that came before the 5 ns bound was put on the gate, whose vbias differs from the committed one by 0.2 mV at most.

## Spirals and area

Each inductor is drawn as the spiral of greatest Q at f0 that the spiral model's synthesis finds for its value within the 150 um outer size (see the spiral notes, `doc/spiral.md`). The design file carries each geometry with its resistance and Q, and `spiral_ld` is drawn from the leading Ld.

| inductor | L (nH) | w, s, d (um), turns | outer (um) | R at DC, at f0 (ohm) | Q at f0 |
|---|---|---|---|---|---|
| Ld leading | 0.576 | 6.5, 2.1, 66.45, 2 | 96.67 | 1.66, 4.17 | 8.47 |
| Ld lagging | 0.283 | 12, 4, 112.17, 1 | 136.17 | 0.43, 1.46 | 12.00 |
| Lu | 0.548 | 6.5, 2.1, 63.43, 2 | 93.65 | 1.62, 4.06 | 8.30 |
| Lt | 0.339 | 10.5, 4, 128.86, 1 | 149.86 | 0.54, 1.85 | 11.32 |
| Lc | 1.114 | 6.5, 2.1, 119.35, 2 | 149.57 | 2.25, 6.20 | 10.47 |

The predictions count Lc's own Q in Psat and Lt's in the drive's loss and the match. The branch bench and the S-parameter check simulate every spiral through the model. The trap check alone keeps ideal inductors, because it holds the sizing's L and C. Ld leading and Lu fall below 10 (8.47 and 8.30), and Ld lagging, Lt and Lc lie above it.

The sizing used to add the bypass's reactance to Ld (Ld = Lt + 1 / (omega^2 Cb), 0.592 nH), as if the bypass were the tank's only return to ground. It sits on the cell's vdd node, though, with the 95.5 pF decap and the other tank's bypass, so Ld is Lt itself. The branch study's tanks, with an ideal vdd, were Lt already, so its runs are unaffected.

The branch bench draws its inductors through the model where a point gives a `[spirals]` table (`test_spirals_through_the_model`), and `phoutphase size --point` writes one. A first version of the model took its element values from `temper`, which ngspice turns into behavioural sources that Gear could not integrate, and a run took 60 s with the trapezoidal rule. The model now carries its temperature in the elements' own coefficients, and a run takes about 0.9 s with Gear (`test_branch_transient_through_the_model_runs_with_gear` in `tests/test_spiral.py`).

A trial run of the trap check with the spiral model, not kept, put the Lu-Cu resonance at 2.34 GHz at tt (2.21 GHz at ss_hot, 2.49 GHz at ff_cold) and the trap's at 2.36 GHz. The model's ladder raises a spiral's inductance by about 11 % at 2.5 GHz against its value at f0, so both networks resonate about 6 % below the 2.5 GHz that the sizing asks for. The trap still sits on the Lu-Cu resonance within 1 %.

The sizing then estimates the cell's floorplan area from the sized parts with `src/phoutphase/floorplan.py`. Seven spirals sit in one row with the kit's 30 um keep-out, and no neighbouring pair couples above 0.02 at that pitch. The MIM capacitors count by their plates with the kit's bottom-plate margin, the two stacks by their drawn outline (131.18 x 27.88 um), and routing as a third more. The estimate is 514,418 um2 (spirals 246,167, capacitors 132,332, stacks 7,315 and routing 128,604), within the 800,000 um2 of row area, and the sizing stops above it. For the sized `spiral_ld` alone the same footprint rule gives 25,022 um2, the area that signoff's lvs reports for the built cell.

## Kit passives

Capacitors are square `cap_cmim` plates on the 5 nm grid, and a capacitor above the PCell's 8 pF is split into equal plates (`m`). The `rppd` is 1 um wide and its length is solved for the resistance. The values are read from the kit's ngspice models at the typical corner and from its PCell table.

| value | figure | where in the kit |
|---|---|---|
| MIM area capacitance | 1.5 fF/um2 | `cap_carea` of `cap_typ` in `cornerCAP.lib` |
| MIM perimeter capacitance | 0.04 fF/um | `CJSW` of `cmim_core` in `capacitors_mod.lib` |
| least MIM side, largest MIM | 1.14 um, 8 pF | `cmim_minLW`, `cmim_maxC` of the PCell table |
| rppd sheet resistance | 260 ohm/sq | `rsh_rppd` of `res_typ` in `cornerRES.lib` |
| rppd end resistance | 35 ohm um at each end | `rzspec` of `rppd` in `resistors_mod.lib` |
| rppd width offset | 12 nm | 6 nm in `weff` of the subcircuit plus `xw` of `res_rppd` |

Note that the kit's xschem symbol of `rppd` counts only 6 nm of width offset, so its displayed value reads about 0.5 % high at 1 um width. A test runs ngspice on the sized `rppd` and two sized `cap_cmim` and holds them to the drawn values within 0.2 %.

## Sized values

| element | value | drawn as |
|---|---|---|
| lower and upper device | 1200 um each (1193.4 um needed at ss_hot) | `sg13_lv_nmos` w = 1200 um, l = 0.13 um, ng = 240 |
| upper gate capacitor C2 | 0.513 pF (share 0.49) | `cap_cmim` 18.445 x 18.445 um |
| upper gate bias | 620 ohm, 0.32 ns with C2 | `rppd` w = 1 um, l = 2.14 um |
| drain capacitance | 0.667 pF at tt (0.928 of 0.719 pF) | |
| Ld leading | 0.576 nH | spiral w 6.5, s 2.1, d 66.45 um, two turns |
| Ld lagging | 0.283 nH | spiral w 12, s 4, d 112.17 um, one turn |
| tank bypass | 15.92 pF | two `cap_cmim` 72.785 x 72.785 um |
| Lu | 0.548 nH | spiral w 6.5, s 2.1, d 63.43 um, two turns |
| Cu | 7.40 pF | `cap_cmim` 70.175 x 70.175 um |
| Lc | 1.114 nH | spiral w 6.5, s 2.1, d 119.35 um, two turns |
| Cc | 0.227 pF | `cap_cmim` 12.26 x 12.26 um |
| output DC block | 15.92 pF | two `cap_cmim` 72.785 x 72.785 um |
| gate amplitude | 0.630 V | |
| available power | -0.09 dBm per branch predicted, 4.24 dBm rated | |

The best known point of the branch study has Ld of 0.577 and 0.283 nH, Lu 0.574 nH, Cu 6 pF, C2 0.6 pF and a 20 pF DC block. Its tanks were tuned in simulation so that each branch's load is real at 90 deg, and they resonate 0.667 pF on average, against 0.719 pF of small-signal Cds + Cgd at tt. A likely reason, which was not measured, is that the drain swings to twice the supply, where its junction capacitance is lower than at the quiescent point of the device data. The spec holds the ratio of the two (`drain_capacitance_ratio` = 0.928) and the sized tanks land within 0.2 % of the study's. Sized from the small-signal capacitance they were 11 % (leading) and 5 % (lagging) lower, and the sized path then rated only 1.31 dBm.

`phoutphase size --point` writes the sized path as a branch-study point (`benches/branch/points/sized.toml`). Without the input and bias networks it was the branch study's design point and rated 3.56 dBm. With them it rated 3.87 dBm with ideal inductors, and through the spiral model 4.25 dBm at a share of 0.49 (see Checks by simulation), which the spec's `rated_drive_dbm` carries. Every inductor is drawn as its synthesized spiral (see Spirals and area), and `spiral_ld` is the leading Ld.

Note that 240 fingers is above 100, where one dropped finger (-0.42 %) lies inside the 1 % width match of signoff's lvs.

## Predictions

Psat is predicted at the rated drive, `point.rated_drive_dbm` (or, where the spec gives none, at the sizing's own drive, which puts the gate amplitude above on the lower gate). The drain swing of each branch is the least of three:

- a stiff branch's, held back only by the stack's on-resistance at its crest current, as eqs. 8 to 11 assume,
- the upper device's knee. At the drain's trough the upper gate has fallen by the same share a of the swing that sets it at the crest, so the upper device carries the crest current only while its gate, less the middle node, still covers the saturated gate-source voltage of that current,
- what the drive gives, a class-B half sine of crest gm W Vg into the branch load and the branch's own output conductance.

Psat then follows from the swing with the loss of Lc at its spiral's Q. The stress at the crest keeps the stiff branch's swing, which bounds it from above, since row soa is judged 1 dB above the rated drive.

At 4.24 dBm the predicted lower gate amplitude is 0.540 V, and the knee sets the swing at every corner but ff_hot, where the drive sets it 2 mV below the knee. Against the PA cell's schematic (`signoff run signoff/pa_cell.toml` at commit 37b1c48, the corner table of the PA cell notes):

| corner | stiff branch (V) | knee (V) | drive (V) | set by | crest current (mA) | Psat of a stiff branch (dBm) | Psat predicted (dBm) | Psat simulated (dBm) | predicted less simulated (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.151 | 0.935 | 1.300 | knee | 38.2 | 13.72 | 11.92 | 11.46 | +0.46 |
| ss_hot | 1.015 | 0.780 | 1.018 | knee | 31.8 | 12.63 | 10.34 | 9.39 | +0.95 |
| ss_hot_cap_low | 1.015 | 0.780 | 1.018 | knee | 31.8 | 12.63 | 10.34 | 8.53 | +1.81 |
| ss_cold | 1.029 | 0.745 | 1.479 | knee | 30.4 | 12.75 | 9.95 | 9.42 | +0.53 |
| ff_cold | 1.276 | 1.063 | 1.421 | knee | 43.4 | 14.62 | 13.03 | 12.65 | +0.38 |
| ff_hot | 1.260 | 1.049 | 1.047 | drive | 42.8 | 14.51 | 12.90 | 12.32 | +0.58 |

- At tt the prediction lies 0.46 dB above the schematic, against 2.26 dB for a stiff branch. `test_sizing_predicts_psat_at_tt_within_1p5_db` in `tests/test_outphase.py` holds it within 1.5 dB of its own two runs of the outphase deck's circuit at tt and theta 90 deg (11.46 dBm with the 0.5 nH lead, the lesser), and requires the stiff branch's figure to lie beyond that bound.
- At the other corners it lies 0.38 to 0.95 dB above, except ss_hot_cap_low (+1.81 dB). The sizing takes every capacitor at tt, so the low MIM corner, which detunes the tanks and lowers C2, does not enter it. The prediction also leaves out the loss of the tanks and of Lu, and the rise of the spirals' resistance at 125 C.
- The least predicted Psat is at ss_cold (9.95 dBm), which the psat check holds to 9 dBm. The schematic's least is at ss_hot_cap_low (8.53 dBm), so the check does not see that corner's shortfall.
- Below about 0.55 dBm of rated drive the drive, not the knee, sets the swing at ss_hot, and Psat there falls under the 9 dBm of the check (`test_rated_drive_just_too_low_for_psat`).

A run of the same circuit at tt, theta 90 deg and the rated drive, made from a scratch script outside the project and not kept, shows the knee. The drains swing 0.904 V (leading) and 0.874 V (lagging) at f0, against 0.935 V predicted. The lower gate takes 0.468 V against 0.540 V predicted. At the drain's trough of 0.272 V the upper gate sits at 0.676 V, 0.456 V below its mean of 1.132 V, which is 0.51 of the drain's fall against the share of 0.49, and the middle node sits at 0.037 V. Each 2 dB more drive from 0.24 to 8.24 dBm raised the output by 1.11, 0.78, 0.56 and 0.52 dB, so at the rated drive the branch is well into its knee.

The efficiencies are still eq. 12's for stiff branches, 39.4 % at 6 dB back-off and 78.5 % at best, far above the schematic (the branch study's analysis, `doc/branch_study.md`). With the tanks cancelling the susceptance at 90 deg the ideal efficiency is (pi/4) sin(theta).

`phoutphase size --study JSON` prints a branch-study run's figures beside the predictions, and "not simulated" without it.

## Knobs in the spec

Each optional key below takes the place of one of the sizing's own choices. Without them the sizing chooses as described above, and the committed design is made without them. A trial of the optimiser writes them into its own copy of the spec, so that its design file is one that `phoutphase size` writes.

| key | kind | bounds | in place of |
|---|---|---|---|
| `point.fingers` | even whole number | at least 2 | the least even count that gives the load line's width; the width is fingers times `point.finger_w_um` |
| `spiral.ROLE.width_um` | trace width | 2 to 29.99 um on the PCell's 10 nm grid | the synthesis's width of greatest Q |
| `spiral.ROLE.turns` | whole number | at least 1 | the synthesis's turns of greatest Q |
| `bias.replica_ratio` | whole number | 1/N of the lower device an even count of whole fingers | the greatest N that settles the gate within `passive.bias_tau_max_s` |
| `bias.res_ohm` | positive number | vbias at tt within 5 mV of `point.lower_gate_v` | the resistor that puts vbias on that target |
| `bias.cap_f` | positive number | at least the kit's least `cap_cmim` | the bias.cap whose reactance at f0 is bias.feed over `passive.bias_reactance_ratio` |

ROLE is `tank_lead`, `tank_lag`, `unilateral`, `trap` or `combiner`. The synthesis keeps the width or turns given and solves the diameter for the target inductance, and `passive.spiral_outer_max_um` stays the bound of every spiral's outer size. The widest trace is that of the kit's DRC (see the spiral notes, Widest trace). A key that the spec reader does not know, in any table, stops the sizing, so a misspelt knob can't pass unread.

A size set by a key still answers to every check of the sizing. Psat, the stress at the crest and the area stop it as for any design. A spiral whose diameter reaches the target nowhere within the outer size stops it with its keys named. Where a bias key is given, the generator must also meet the limits that its own choice meets by construction, which `phoutphase bias` checks as well:

- the vbias, feed and gate time constants within `passive.bias_tau_max_s` at every corner,
- at most 1 mA at the nominal corner,
- vbias taking no more than 1/20 of the trap node's RF at f0, and bias.feed at least 20 times the reactance of Ct.

The report of `phoutphase size` lists each key that set a size, with the size, under "set by the spec in place of the sizing's choice".

The generator's resistor sets vbias together with the replica, so `bias.res_ohm` without `bias.replica_ratio` takes the greatest N at which the two put vbias within 5 mV of the target. The slope at which vbias follows the threshold does not depend on N. For a diode fed through R it is gm R / (1 + gm R), and with R = (vdd - V) / (J W) and gm = W dJ/dV, gm R = (vdd - V) d ln J / dV, which the diode curve fixes at a given vbias (derived here). The sizing gives 0.748 V/V from ff_hot to ss_cold for N of 4, 5 and 6 alike, so the tracking follows only from `point.lower_gate_v`. N sets the generator's current and source resistance, and with them how fast vbias settles (review cases B1 and B2). The replica of 1/4 settles the gate in 2.91 ns at ss_hot (Elmore) and draws 955 uA at tt, 1/6 takes 4.06 ns and 636 uA, 1/8 takes 5.17 ns, over the bound, and 1/3 draws 1.27 mA, over the limit.

## Design file keys

Every numeric key of `design/pa_cell.toml` becomes a Tcl variable for xschem, named from its table path and key without the unit suffix, and the suffix sets the SPICE suffix of the value. For example `pa_core.lower.w_um = 1200.0` renders as `set pa_core_lower_w 1200u`, and `spiral_ld.turns = 2` as `set spiral_ld_turns 2`. `src/phoutphase/design.py` checks each key by its suffix.

| suffix | kind | check | SPICE suffix |
|---|---|---|---|
| `_um` | length | positive, on the 5 nm grid | `u` |
| `_nh`, `_ph`, `_pf`, `_ff`, `_kohm` | value | positive and finite | `n`, `p`, `p`, `f`, `k` |
| `_h`, `_f`, `_ohm`, `_v`, `_hz`, `_s` | value | positive and finite | none |
| `_dbm` | level | finite | none |
| `_factor` | value (a Q) | positive and finite | none |
| none | count | positive whole number | none |

A new size is therefore an edit of the sizing, the schematic and the generator. A generator reads its keys with `design.get`, which names a missing key or table.

## Not covered

- A rating of the bias networks together with a partial tracking of the threshold, and an upper gate bias that holds near 1.1 V at the ss corners.
- The stabiliser's criterion against mu margin, and corners other than tt in the S-parameter check.
- The drain's large-signal capacitance from the device data, in place of the study's ratio.
- The loss of Lu and of the tanks, the capacitor corners and the spirals' resistance at 125 C, which the Psat prediction leaves out.
- A drive prediction through the whole input network. The design file's predicted `available_dbm` counts only Lt's loss, while Psat takes the gate amplitude through the match, the trap and the stabiliser, by which the -0.09 dBm of the design file would put 0.33 V and not 0.63 V on the lower gate.
