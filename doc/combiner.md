# Combiner equations

The PA combines its two class-B branches in a series (current-mode) combiner. `src/phoutphase/combiner.py` holds its equations and those of the Chireix (voltage-mode) combiner, following Sections II and III of "A 30-GHz CMOS SOI Outphasing Power Amplifier With Current Mode Combining for High Backoff Efficiency and Constant Envelope Operation". Sizing, the optimiser and the datasheet take their ideal curves from this module. `src/phoutphase/derive.py` solves both networks again with sympy, and the tests hold the coded equations against that solution.

## Conventions

- The angle is theta of eq. 8 everywhere. The branch voltages are V e^(+j theta) (leading) and V e^(-j theta) (lagging), and eq. 1 uses the same angle.
- In the current-mode combiner the output goes as sin^2(theta), so theta = 90 deg is full power. In the Chireix combiner it goes as cos^2(theta), so full power is at theta = 0.
- In places the paper quotes current-mode angles in the complement 90 deg - theta, in which the current-mode output goes as cos^2 like the Chireix one. The code never uses the complement. A figure that quotes it must say so.
- The leading branch drives the load through +j Xc (the spiral) and the lagging one through -j Xc (the `cap_cmim`). In the Chireix combiner the leading branch sees -j B0 and takes the capacitor +j B_C.
- `v` is the peak amplitude of a branch's fundamental, VDD at full class-B swing with the knee ignored. Every class-B branch draws (2/pi) |V| |I| from its supply.
- The power functions return one branch. The pair delivers and draws twice as much. The current-mode efficiency is the same for either branch and for the pair. With output capacitance the two Chireix branches differ, and `voltage_mode_efficiency` gives the pair's.
- Angles are in radians and every other quantity is in SI units. Every function takes scalars or numpy arrays. Arrays must have the same shape, and a scalar goes with any shape. A non-positive load or reactance, a non-finite or complex angle, a negative amplitude and a shape mismatch raise `ValueError`.

| function | equations | returns |
|---|---|---|
| `voltage_mode_admittance(theta, rl_prime)` | 1 | G0, B0 |
| `voltage_mode_power(theta, v, rl_prime, gamma=0)` | 2a, 2b, 4 | P_RF, P_DC of one branch |
| `voltage_mode_efficiency(theta, gamma=0, alpha=0)` | 3, 5, 6 | efficiency of the pair |
| `chireix_capacitance(gamma, rl_prime, frequency)` | B_C = gamma / R'L | compensation capacitor |
| `current_mode_vout(theta, v, rl, xc)` | 8 | output phasor (complex) |
| `current_mode_currents(theta, v, rl, xc)` | 9 | leading and lagging branch currents (complex) |
| `current_mode_admittance(theta, rl, xc)` | 10 | leading and lagging I_k / V_k (complex) |
| `current_mode_power(theta, v, rl, xc)` | 11a, 11b | P_RF, P_DC of one branch |
| `current_mode_efficiency(theta, rl, xc)` | 12 | efficiency |
| `current_mode_peak_angles(rl, xc)` | sin(2 theta) = Xc / RL | the two angles where eq. 12 reaches pi/4 |
| `series_elements(xc, frequency)` | | inductor and capacitor of reactance Xc |

## Where the printed equations differ

We solve the node equations of eq. 7 together with I_1 + I_2 = V_out / RL, and the Chireix network as two quarter-wave lines (ABCD = [[0, j Z0], [j/Z0, 0]]) into RL with the shunts of eq. 4 and Fig. 4 at the branch outputs. The table holds each printed equation against that solution at theta of 5, 30, 45, 60, 80 and 90 deg and Xc/RL of 0.4, 0.8 and 1.2 (gamma 0.4 and alpha 0.19 where they enter). The difference is the largest absolute difference over those points divided by the largest derived magnitude.

<!-- begin equations, made by `phoutphase combiner-report doc/combiner.md` -->
| printed | derived from | result | largest relative difference |
|---|---|---|---|
| eq. 1 | quarter-wave lines into RL | agrees | 0 |
| eq. 2a | quarter-wave lines into RL | agrees | 0 |
| eq. 2b | quarter-wave lines into RL | agrees | 0 |
| eq. 3 | quarter-wave lines into RL | agrees | 0 |
| eq. 5 | eq. 4 with fixed shunts | differs | 0.44 |
| eq. 5 | eq. 4 with tracking B0(theta) shunts | agrees | 1.4e-16 |
| eq. 6 | eq. 4 with fixed shunts | differs | 0.032 |
| eq. 6 | eq. 4 with tracking B0(theta) shunts | agrees | 2.8e-16 |
| eq. 8 | node equations of eq. 7 | agrees | 0 |
| eq. 9 | node equations of eq. 7 | agrees | 1.8e-16 |
| eq. 10 | node equations of eq. 7 | differs | 5.6e+02 |
| eq. 11a | node equations of eq. 7 | agrees | 0 |
| eq. 11b | node equations of eq. 7 | agrees | 1.2e-16 |
| eq. 12 | node equations of eq. 7 | agrees | 2.8e-16 |
<!-- end equations -->

Eq. 10 is printed with Xc^2/RL in both terms, which does not have the unit of an admittance. The node equations give

    Y_k = 2 sin^2(theta) RL/Xc^2 -/+ j (1/Xc - sin(2 theta) RL/Xc^2)

and the code uses this form. Eqs. 11a, 11b and 12 as printed follow from it, so only the printing of eq. 10 is wrong.

Eqs. 5 and 6 follow from eq. 4 only if B_C = gamma B0 and omega C_out = alpha B0 both scale with B0(theta) = sin(2 theta)/R'L. A capacitor does not. With tracking shunts the efficiency never rises as the output backs off, whatever gamma, so the back-off peak of Fig. 2 would not exist. We take B0 in both definitions as 1/R'L, the reading that gives the 42 fF of Section II. The code therefore has

    eta = (pi/2) G0 / (|G0 - j (B0 - (gamma + alpha)/R'L)| + |G0 + j (B0 - (gamma - alpha)/R'L)|)

where the paper has B0 (1 - gamma -/+ alpha). With gamma = alpha = 0 both forms give (pi/4) cos(theta), and with fixed shunts the peak of pi/4 moves to sin(2 theta) = gamma. The compared values below support this reading.

## Recomputed marks

`tests/test_combiner.py` holds these marks. Each test has a case just past its limit.

<!-- begin marks, made by `phoutphase combiner-report doc/combiner.md` -->
| quantity | computed | paper |
|---|---|---|
| class-B peak efficiency, B0 = 0 (eq. 3) | 78.5 % | 78 % |
| peak of eq. 5 at gamma = 1 | 78.5 % at theta = 45.0 deg | 78 % |
| Chireix capacitor, B_C = gamma / R'L | 42.44 fF | 42 fF |
| reactance of 215 pH at 30 GHz | 40.53 ohm |  |
| reactance of 130 fF at 30 GHz | 40.81 ohm |  |
| their difference | 0.70 % | equal |
| their resonance | 30.10 GHz | 30 GHz |
| X0 = Xc / gamma for 215 pH | 101 ohm |  |
<!-- end marks -->

- The class-B peak must equal pi/4 to 1e-12. Any susceptance must lower it.
- The Chireix capacitor uses Z0 = RL = 50 ohm (so R'L = 50 ohm), gamma = 0.4 and 30 GHz. The paper prints two figures, so the tolerance is 42 +/- 0.5 fF. At R'L = 49.9 ohm the capacitor is 42.53 fF and falls outside.
- The series pair is allowed half a unit in the third figure of each value, 0.23 % for 215 pH and 0.38 % for 130 fF, which add to 0.62 % in the ratio of the reactances. The computed 0.70 % misses this, so the test is a listed miss (strict xfail). Within their rounding the pair resonates between 30.01 and 30.20 GHz, so the values are equal at 30 GHz only if that frequency is itself a rounded figure.
- The pair's 40.5 ohm is gamma X0 with X0 = 101 ohm at gamma = 0.4. The paper's own combiner therefore runs at Xc/RL of about 0.81 into 50 ohm, not at the 0.4 of its Fig. 6 example.

## Compared with the paper

These values gate nothing.

### Chireix efficiency at 6 dB back-off with 20 fF

<!-- begin voltage-mode, made by `phoutphase combiner-report doc/combiner.md` -->
At theta = 59.92 deg (6.0 dB below theta = 0), gamma = 0.4, C_out = 20 fF, R'L = 50 ohm, 30 GHz. The paper gives 56 %.

| alpha reading | B_C and C_out | alpha | eta at 6 dB back-off |
|---|---|---|---|
| alpha B0 = omega C_out, B0 = 1/R'L | fixed (code) | 0.188 | 56.3 % |
| alpha B0 = omega C_out, B0 = 1/R'L | tracking B0 (eq. 6 as printed) | 0.188 | 53.9 % |
| alpha = C_out / C_C, Fig. 5 caption | fixed (code) | 0.471 | 50.4 % |
| alpha = C_out / C_C, Fig. 5 caption | tracking B0 (eq. 6 as printed) | 0.471 | 50.2 % |
| no C_out | fixed (code) | 0 | 57.5 % |
| no C_out | tracking B0 (eq. 6 as printed) | 0 | 54.5 % |

Real part of the leading branch's impedance for theta from 0 to 90 deg, gamma = 0.4, R'L = 50 ohm. The paper gives 25 to 500 ohm.

| B_C | Re Z at theta = 0 | greatest Re Z |
|---|---|---|
| fixed (code) | 24 ohm | 625 ohm at 78.7 deg |
| tracking B0 (eq. 5 as printed) | 25 ohm | 69 ohm at 90.0 deg |
<!-- end voltage-mode -->

Only fixed shunts with alpha = omega C_out R'L reproduce the 56 %. The Fig. 5 caption pairs alpha = 0.5 with 21 fF, which is C_out as a share of the 42 fF capacitor. That describes the same part only if alpha multiplies B_C instead of B0. Placed in the (1 - gamma -/+ alpha) of eq. 6 it stands for a 50 fF capacitor and gives 50 %. The angle reading does not enter here, because the 6 dB point is set by the output power. The fixed reading also spans 24 to 625 ohm, near the 25 to 500 ohm of Fig. 3, where tracking shunts stay below 70 ohm.

### Current-mode back-off peak

<!-- begin current-mode, made by `phoutphase combiner-report doc/combiner.md` -->
Xc / RL = 0.4. The paper gives the peak at 14 dB back-off and 80 deg.

| peak | theta (eq. 8) | 90 deg - theta | output from full power | eta |
|---|---|---|---|---|
| back-off peak | 11.79 deg | 78.21 deg | -13.79 dB | 78.5 % |
| full-power peak | 78.21 deg | 11.79 deg | -0.19 dB | 78.5 % |
<!-- end current-mode -->

The 14 dB is reproduced by the back-off peak. Its angle is 11.79 deg in theta of eq. 8 and 78.21 deg in the complement, so the paper's 80 deg is the complement, 1.8 deg off. The eq. 8 angle of 78.21 deg belongs to the other peak, only 0.19 dB below full power.

## Numbers

The tables between the `begin` and `end` marks are written by `phoutphase combiner-report doc/combiner.md`. A test fails when they differ from a fresh run.

## Ideal-switch comparison in ngspice

`benches/ideal_switch/combiner.cir` drives the current-mode combiner with two sine sources at +/- theta. Each branch current is copied and steered by two current-controlled switches to a +V and a -V rail, so the rails deliver (2/pi) |V| |I| as eq. 2b assumes. The combiner is an ideal L on the leading path and an ideal C on the lagging path into 50 ohm. The output fundamental comes from an FFT of the last 10 of 40 cycles at 100 steps a cycle, over 16 angles from 5.625 to 90 deg. `phoutphase ideal-switch` (or `make ideal-switch`) runs the comparison, and `tests/test_ideal_switch.py` runs it in CI. Every angle where the output lies within 20 dB of its peak must agree with eqs. 11 and 12 within 2 points of efficiency and 0.1 dB of output power, and the efficiency at the first 6 dB crossing from theta_max must agree within 2 points.

`phoutphase ideal-switch` on the commit that moved the planted circuit out of the deck gave:

| Xc/RL | greatest efficiency difference | at | greatest output power difference | at | 6 dB back-off, simulated and eq. 12 |
|---|---|---|---|---|---|
| 0.4 | -0.023 points | 61.88 deg | -0.0007 dB | 90 deg | 57.7 % and 57.7 % at 30.22 deg |
| 0.8 | -0.024 points | 61.88 deg | -0.0007 dB | 90 deg | 77.8 % and 77.8 % at 30.22 deg |
| 1.2 | -0.024 points | 56.25 deg | -0.0007 dB | 90 deg | 64.6 % and 64.6 % at 30.22 deg |

The 48 runs took 3.8 s on 4 workers.

### The combiner capacitor given the inductor's sign

`tests/faults/combiner_lag_inductive.patch` is a deliberate test bug. It replaces the lagging path's capacitor with an inductor of the same reactance. `tests/test_ideal_switch.py` applies it to a copy of the deck and runs the same comparison at Xc/RL = 0.8, which must miss eq. 12 by more than 2 points at 6 dB back-off. By hand:

    mkdir -p build/lag_inductive
    cp --parents benches/ideal_switch/combiner.cir build/lag_inductive/
    patch -p1 -d build/lag_inductive -i $PWD/tests/faults/combiner_lag_inductive.patch
    phoutphase ideal-switch --build-dir build/lag_inductive/runs \
        --deck build/lag_inductive/benches/ideal_switch/combiner.cir --ratios 0.8

On the same commit the output went as cos^2(theta) and peaked at the first swept angle, 5.62 deg. The efficiency at its own 6 dB crossing (59.94 deg) was 7.9 %, against 77.8 % from eq. 12 at 30.22 deg, a miss of 69.9 points. The command exits 1 with the comparison failed.
