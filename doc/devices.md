# Device characterisation

The sizing equations take their device data from `phoutphase characterise`. It simulates one unit `sg13_lv_nmos` at each locked corner and writes `build/devices/CORNER.json`. A copy of the six files is kept in `tests/cases/devices/` for the tests of the sizing, and `make devices` runs the command over every corner.

## Unit device

The unit device is an `sg13_lv_nmos` with l = 0.13 um and 20 fingers of 5 um (100 um in total). Source and body are at ground. The model runs with its default `rfmode=0`, which is how the pa_core schematic places it. Every figure is given per um of total width.

We chose an even finger count because the kit's model then sizes the drain area and perimeter in exact proportion to the width, as it does for the even finger counts of the design. The model also adds a fixed fringe capacitance of about 1 fF per device to Cgs and to Cgd, and this reads high per um on a small device. We ran the tt corner at several finger counts and compared the figures per um with those of a 240-finger device:

| fingers | Cgs | Cgd | Cds | gm |
|---|---|---|---|---|
| 2 | +13.5 % | +24.6 % | +0.69 % | -0.07 % |
| 8 | +3.3 % | +6.0 % | +0.17 % | -0.02 % |
| 20 | +1.25 % | +2.28 % | +0.06 % | -0.01 % |
| 80 | +0.23 % | +0.41 % | +0.01 % | 0.00 % |

Vth, Ron W and Isat agree within 0.01 % at every count. With 20 fingers the capacitances of a large device are overstated by about 2 %, which errs on the safe side for the input match and costs nothing in run time.

## Method

Two testbenches per corner are rendered from the jinja2 templates in `benches/devices/` and run with ngspice, one thread each, in their own folders under `build/devices/runs/CORNER/`. The `dc` bench holds the transfer sweep and the two full-drive points. The `ac` bench holds two copies of the device at the class-B bias, one excited at the gate and one at the drain, so one `.ac` run gives the whole two-port Y matrix. The gate is port 1 and the drain is port 2.

| figure | JSON key | bias | extraction |
|---|---|---|---|
| threshold | `vth_v` | Vds = 50 mV, Vgs from 0 to vdd in 5 mV steps | tangent at the greatest gm extrapolated to Id = 0, less Vds/2 |
| class-B gate bias | `bias_v` | | equal to the threshold |
| drain bias | `vds_bias_v` | | vdd/2, since each device of the stack sits near half the supply |
| Cgs | `cgs_f_per_um` | Vgs = bias, Vds = vdd/2, at f0 | Im(Y11 + Y12)/omega |
| Cgd | `cgd_f_per_um` | as Cgs | -Im(Y12)/omega |
| Cds | `cds_f_per_um` | as Cgs | Im(Y22 + Y12)/omega |
| gm | `gm_s_per_um` | as Cgs | Re(Y21) at f0 |
| gm, low frequency | `gm_low_s_per_um` | as Cgs, at 1 MHz | Re(Y21) |
| operating-point Cgd | `cgd_op_f_per_um` | as Cgs | the PSP operating-point value `cgd` |
| overlap Cgd | `cgd_op_overlap_f_per_um` | as Cgs | the PSP operating-point value `cgdol` |
| quiescent current | `id_bias_a_per_um` | as Cgs | drain current |
| on-resistance | `ron_ohm_um` | Vgs = vdd, Vds = 10 mV | Vds / Id, times the width |
| saturated current | `isat_a_per_um` | Vgs = Vds = vdd | Id |

Note that `gm_s_per_um` holds the value at f0 (10 GHz), the frequency at which the sizing uses it. The 1 MHz value lies 0.18 % to 0.20 % above it at the six corners. The gate voltage of greatest gm is kept as `vgs_max_gm_v`. The command stops with a message if gm peaks at either end of the sweep, if the threshold falls outside 0 to vdd, or if a capacitance, gm, Ron or Isat comes out zero or negative.

## Results

The table was made by `phoutphase characterise --out build/devices` over all six locked corners at 10 GHz. The fixture in `tests/cases/devices/` is a copy of these files.

| corner | Vth = bias (V) | Vds (V) | Cgs (fF/um) | Cgd (fF/um) | Cds (fF/um) | Cgd op (fF/um) | Cgd overlap (fF/um) | gm (mS/um) | gm 1 MHz (mS/um) | Id at bias (uA/um) | Ron W (ohm um) | Isat (mA/um) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.516 | 0.60 | 0.741 | 0.411 | 0.188 | 0.0007 | 0.410 | 0.1300 | 0.1302 | 10.09 | 626 | 0.454 |
| ss_hot | 0.503 | 0.54 | 0.675 | 0.394 | 0.211 | 0.0007 | 0.393 | 0.1018 | 0.1020 | 8.31 | 936 | 0.249 |
| ss_hot_cap_low | 0.503 | 0.54 | 0.675 | 0.394 | 0.211 | 0.0007 | 0.393 | 0.1018 | 0.1020 | 8.31 | 936 | 0.249 |
| ss_cold | 0.613 | 0.54 | 0.784 | 0.412 | 0.203 | 0.0013 | 0.411 | 0.1479 | 0.1481 | 10.45 | 723 | 0.275 |
| ff_cold | 0.499 | 0.66 | 0.805 | 0.425 | 0.169 | 0.0007 | 0.424 | 0.1421 | 0.1424 | 10.41 | 504 | 0.742 |
| ff_hot | 0.383 | 0.66 | 0.695 | 0.405 | 0.175 | 0.0003 | 0.405 | 0.1047 | 0.1049 | 8.89 | 697 | 0.607 |

- ss_hot and ss_hot_cap_low agree exactly because the capacitor spread does not enter the MOS models.
- The threshold is taken at 50 mV. At vdd/2 the drain lowers the barrier, so a gate held at that threshold already carries 8 to 10.5 uA per um (about 12 mA for a 1200 um device at tt). The sizing must either count this current or set the gate below `bias_v`.
- The weakest drive is at ss_hot, with 0.55 times the Isat and 1.5 times the Ron W of tt.

## Second methods

The tests in `tests/test_devices.py` repeat two figures at tt by another simulation, and each tolerance is tight enough to catch a factor of 2 or a swapped sign.

| figure | second method | tolerance | difference found |
|---|---|---|---|
| gm | `.dc` drain current at the bias +/- 10 mV, Vds = vdd/2 | 2 % | +0.08 % against Re(Y21) at 1 MHz, +0.26 % against 10 GHz |
| Cgd | `.tran` ramp of the drain by 100 mV in 200 ps with the gate held by a DC source, Cgd = -dQg/dVd from the gate charge | 2 % | +0.01 % |

Both second methods run the same PSP model, so they check the extraction and its signs rather than the model. The tests also take the Y-to-C and Y-to-gm conversion through a hand-calculated Y matrix, extract the threshold of synthetic curves whose greater gm plateau comes first and then second, and hold a live tt run within 1 % (Vth) and 3 % (other figures) of the committed fixture.

## Operating-point capacitance

The PSP model reports the intrinsic Cgd and the overlap Cgd (`cgdol`) as separate operating-point values. The intrinsic value is close to zero in saturation (0.0007 fF/um at tt), so a Cgd read from `cgd` alone leaves out the overlap and reads far too low. The sum of the two agrees with the `.ac` value within 0.01 % at every corner.

For a 400 um device (80 fingers) at the tt class-B bias we get 161 fF from `.ac`, 161 fF from the intrinsic and overlap values together, and 0.3 fF from the intrinsic value alone. Design review row DR7 quotes 170 fF from `.ac` against 120 fF from the operating point. We do not reproduce the 120 fF at this bias, and the review row does not state the bias it used. The sizing should take the `.ac` figures in any case.

## Limits

- Only `rfmode=0` is characterised. The kit's RF variant (`rfmode=1`, with non-quasi-static charge and added gate, bulk and junction resistances) is not run.
- The figures are small-signal at one bias and include no layout parasitics. The large-signal swing of the class-B stage is left to the branch benches.
- The finger-count comparison and the 400 um device above were run once at tt through `devices.characterise_corner` with a different `Unit`, not through the command.
