# Spiral inductor model

The kit's `inductor` device (PCell `inductor2`, pins `plus minus sub`, parameters `w s d nr_r`) has no simulation model, so we model it from its drawn geometry. The model is a single pi section. The series branch is L0 + R0 + (R1 parallel L1), and each end has the oxide capacitance in series with a substrate R parallel C to `sub`. A capacitance between the ends stands for the underpass overlaps. `src/phoutphase/spiral.py` computes it in Python and `models/spiral.lib` holds the same model as `.subckt inductor plus minus sub w= s= d= nr_r=`, with every element an expression of the four parameters (in metres, as the netlist gives them). Temperature enters through the elements' own tc1 and tc2, never through `temper` (see Temperature).

| element | value | source |
|---|---|---|
| L0 + L1 / (1 + (omega L1 / R1)^2) at f0 | current-sheet L of the octagon plus the two leads | "Simple Accurate Expressions for Planar Spiral Inductances", section Expression Based on Current Sheet Approximation, Table II (octagonal: c1 = 1.07, c2 = 2.29, c3 = 0, c4 = 0.19), with d_in = d and d_out the drawn outer size; leads by Grover, "Inductance Calculations", bar of rectangular section less the mutual of two parallel filaments |
| R0 | DC resistance of TopMetal2, TopMetal1 and TopVia2 | sheet resistance times centre-line length over w, and the via arrays |
| R1, L1 | chosen so that the series resistance equals the skin-effect value at 2.5 GHz and 10 GHz | R_dc t / (delta (1 - exp(-t / delta))) per metal, "Physical Modeling of Spiral Inductors on Silicon" (Yue and Wong), Section II |
| oxide C, each end | half of (trace area times area capacitance), TopMetal2 and TopMetal1 | same paper, Section II, with the kit's dielectric stack |
| substrate R and C, each end | twice rho / (2 D) and half of 2 eps_Si D, D the outer size | spreading resistance and capacitance of a disc of diameter D on a half-space |
| C between the ends | 3 (n - 1) w^2 times the TopMetal1-TopMetal2 area capacitance | overlaps of each lead and each crossing, as Yue and Wong count them |

## Drawn geometry

`drawn_path` follows `inductors_code.py` of the kit's PCell library. Turn i (0 innermost) has inner diameter d + 2 i (s + w + 0.01 um) across the flats, so the drawn space is s + 10 nm (Magic reads 2.11 um for s = 2.1 um). Outward from pin LA the path runs up the left half of each even turn, crosses to the next turn at the top on TopMetal2, and runs down the right half of each odd turn, crossing at the bottom on TopMetal1. The outermost turn is closed by a TopMetal2 bar at the top (odd n) or bottom (even n), and the path returns through the other halves, taking the other layer at each crossing. The leads run on TopMetal1 (TopMetal2 for one turn) from the pins 30 um below the outer turn to the inner turn, each through a TopVia2 array of floor((w + 0.06) / 1.96)^2 cuts, as are both ends of every underpass. The PCell rounds (w + 0.06) / 1.96 - 0.5, which picks one row fewer only where that ratio is a whole number (w = 3.86, 5.82, ... um).

The centre-line lengths that the model uses are closed-form expressions in w, s, d and n, and `tests/test_spiral.py` holds them equal to the segment sums for 1 to 5 turns. Against the PCell drawn by KLayout, the outer size agrees to 1 nm and the TopMetal2 area to 1.6 %, the difference being corners and via landings. The geometry is refused where the PCell would quietly change it: w off the 10 nm grid, s off 5 nm, d below the PCell's own `inductor_minD` (which the PCell raises silently), w below Wmin = 2 um, s below Smin = 2.1 um, and fewer than one turn. A trace wider than 29.99 um is refused as well, because the kit's DRC fails it (see Widest trace). `check_footprint` refuses an outer size above 150 um.

## Kit values

| value | used | file |
|---|---|---|
| TopMetal2 sheet resistance and thickness | 11 mohm, 3.0 um | `libs.tech/parasitics/itf/sg13g2_typ.itf` (RPSQ, THICKNESS), the same as RSTM2 in SG13G2 Process Specification, 2.13 |
| TopMetal1 sheet resistance and thickness | 18 mohm, 2.0 um | the same ITF file |
| TopVia2 | 1.1 ohm a cut | the same ITF file (RPV), RTV2 in the Process Specification, 2.14 |
| dielectrics from TopMetal2 and TopMetal1 down to Activ | 2.739 um and 1.568 um of oxide-equivalent thickness | the same ITF file, giving 3.232 and 5.645 aF/um^2 |
| TopMetal1 to TopMetal2 gap | 2.8 um at er 4.1, 12.97 aF/um^2 | the same ITF file (oxTopMetal1 less TopMetal1) |
| heights of the trace centres | 12.73 and 7.43 um | `libs.tech/klayout/tech/d25/sg13g2_beol.lyd25` |
| temperature coefficients | 3800 ppm/K (TopMetal2), 3700 ppm/K (TopMetal1) | SG13G2 Process Specification, 2.13 (TC1RSTM2, TC1RSTM1) |
| substrate resistivity | 50 ohm cm | SG13G2 Process Specification, 2.13 (RSBLK) |
| PCell grid, Wmin, Smin, inductor_minD, lead length, via pitch | 5 nm, 2 um, 2.1 um, 30 um, 1.96 um | `sg13g2_pycell_lib/sg13g2_tech_mod.json`, `ihp/inductors_code.py`, `ihp/utility_functions.py` |

The ITF and stack files are read at run time. The Process Specification values are constants in the code, because that document is a PDF. The stack's area capacitances agree with Magic's own `defaultareacap` for metal7 and metal6 in `ihp-sg13g2-extract.tech` within 0.1 %, and the gap with CATOPMET2 (13 aF/um^2, Process Specification 2.17). TopVia2 has no temperature coefficient in the specification and is held at its 27 C value. The permittivity of silicon (11.9) is not a kit value.

## Series resistance

At 27 C the skin depth is 1.83 um in TopMetal2 at 2.5 GHz and 0.91 um at 10 GHz, so the 3 um trace carries most of its current near its surface at f0. The ladder is fitted at 2.5 GHz (the Lu-Cu resonance) and at f0, where it equals the skin-effect value, and R0 is the DC value, which the ladder reaches within 0.2 % at 0.1 GHz. Near the Lu-Cu resonance the model therefore takes the loss at 2.5 GHz, not the 10 GHz value, which would overstate it (review case R2-2). For spiral_ld the ratio is 6.23 / 3.97 = 1.57.

Note that a first-order ladder tied to this rise carries its own internal inductance. L0 is set so that the series inductance at f0 equals the current-sheet value with leads, so the series inductance is 11 % higher at 2.5 GHz (1.14 nH for spiral_ld) and 20 % higher at DC (1.23 nH). The physical internal inductance of the trace is smaller than this.

## Temperature

R0 is the sum of the two metals and the vias, so it is linear in temperature. The library gives it at 27 C with tc1 = (3800 ppm x R_TopMetal2 + 3700 ppm x R_TopMetal1) / R0, which is exact. R1, L1 and L0 come from the skin-effect fit and are not linear. We fit the ladder at -40, 27 and 125 C, and each of the three takes the tc1 and tc2 of the quadratic through its three values. The model is therefore exact at the corner temperatures. In between, it stays within 0.09 % (R1), 0.075 % (L1) and 0.003 % (L0) of a fit made at that temperature, for the six geometries we checked. `ladder` in Python applies the same quadratic. Both element models hold tnom at 27 C, so an `.option tnom` in a testbench does not move the values.

No element value may depend on `temper`. ngspice turns such an element into a behavioural one (ngspice User's Manual, section Resistors, dependent on expressions). A resistor becomes a B current source, and an inductor becomes a B voltage source driven from an auxiliary 1 H inductor and a current-controlled current source (internal nodes `l0_int2` and `l1_int2`). The first version of the library took every value from `temper` and was converted in this way. In the branch testbench with all seven spirals (4 ns at a fixed 0.5 ps step), the effect was:

| library | Gear | trapezoidal |
|---|---|---|
| values from `temper` | stops at 0.76 fs, "Timestep too small" at `xlcomb.l1_int2` | 48 s |
| the same, 1 mohm in series with L1 | 53 s | |
| the same, without Cends | stops, at `xlunil_lead.l0_int2` | |
| inductors fixed, resistors from `temper` | 18.7 s | |
| fixed values with tc1 and tc2 | 0.89 s | 0.76 s |
| ideal inductors | 0.63 s | |

The stall moves from node to node with small changes to the circuit, and a series resistance or a missing Cends only hides it. The 1e-21 F floor of Cends for one turn plays no part, since the fixed library runs in 0.8 s with the floor at 1e-16 F or with Cends left out. With the fixed library the testbench uses Gear again. At 27 C the trapezoidal waveforms agree with those of the first version to 3e-4 of their peak, and Gear differs from the trapezoidal rule by less than 0.7 % of the peak.

## Capacitances

Each end has half the oxide capacitance of the whole trace. Magic's figure in `build/extracted/spiral_ld.spice` (9.65 fF at each end, TopMetal2 and TopMetal1 of the device cell to the substrate, area and fringe) stands for exactly this oxide capacitance, 9.51 fF at each end in our model, which counts area only. Magic puts it straight onto `sub` with no substrate beneath it. The subcircuit therefore takes `oxide=0` in our extracted netlist, which keeps Magic's two capacitors and leaves the model's oxide out, while the schematic takes the default `oxide=1`. `test_spiral_oxide_is_counted_once` in `tests/test_extract.py` ties both ends of the sized `spiral_ld` together and finds 16.43 fF to the substrate at 100 MHz from the schematic and 17.03 fF from the extracted netlist, and more than 1.6 times the schematic's figure with the oxide counted in both. The substrate R and C and the capacitance between the ends have no counterpart in Magic's figures (its `Cwire0` of 0.13 fF is wiring outside the device).

The substrate beneath is the spreading of a disc as wide as the outer size into 50 ohm cm silicon, 3.62 kohm and 14.6 fF at each end for spiral_ld. Its corner is 1 / (2 pi rho eps_Si) = 3.0 GHz for every geometry. This is a stated estimate and was not checked against an EM simulation.

## Inductance by two methods

`greenhouse_h` sums the partial inductances of the drawn centre-line segments: Grover's rectangular bar for each segment, Grover's parallel filaments with the geometric mean distance of two strips for parallel pairs, his expression for filaments meeting at a point for corners, and the Neumann integral by 32-point Gauss-Legendre quadrature for the remaining pairs. Each TopMetal layer is placed at its own height. The sum reproduces the hand value of a square loop to 1e-5.

Over the 99 geometries that sizing may choose (w 4 to 12 um, s 2.1 to 4 um, d 40 to 150 um, 1 to 4 turns, outer size at most 150 um), the current-sheet value with leads lies 7 to 19 % above the sum. The largest differences are for one turn (+19 % at w = 4 um, d = 60 um), 2 turns reach +12 %, and 3 and 4 turns reach +11 % and +9 %. With the metal made 10 nm thick in both methods, the difference falls to 1 to 4 % over the same grid. The current-sheet expression therefore ignores the 3 um thickness of TopMetal2, which lowers the inductance. The 10 % agreement is a listed miss in `tests/test_spiral.py`. The model keeps the current-sheet value so that Python and SPICE hold the same expression, and a sizing that needs the inductance within 10 % should take the partial-inductance sum.

## spiral_ld at the corner temperatures

Made by `python -m phoutphase.spiral design/pa_cell.toml spiral_ld` on the drawn geometry (w = 6 um, s = 2.1 um, d = 110 um, 2 turns, outer size 138.22 um). L is the model's series inductance at f0 and the sum is `greenhouse_h`.

| temp (C) | L (nH) | sum (nH) | R DC (ohm) | R 2.5 GHz (ohm) | R f0 (ohm) | Q 2.5 GHz | Q f0 | self-resonance (GHz) |
|---|---|---|---|---|---|---|---|---|
| -40 | 1.026 | 0.940 | 1.82 | 3.33 | 5.36 | 5.29 | 11.31 | 59.2 |
| 27 | 1.026 | 0.940 | 2.27 | 3.97 | 6.23 | 4.49 | 9.76 | 59.3 |
| 125 | 1.026 | 0.940 | 2.93 | 4.87 | 7.40 | 3.71 | 8.25 | 59.3 |

At the time of this table the design file asked for Ld of 0.592 nH (lead) and 0.299 nH (lag), which the sizing has since lowered to 0.576 and 0.283 nH (see the sizing notes), Lu 0.548 nH, Lt 0.340 nH and Lc 1.114 nH. spiral_ld's first-cut geometry gives 1.03 nH and does not match any of them, so the geometries below come from the synthesis.

## Synthesis

`synthesize` finds the geometry of greatest Q at f0 for a target inductance within an outer size limit (150 um unless stated). The target is the model's series inductance at f0, Im(Z) / omega of the series branch, which the ladder holds equal to `model_inductance_h`. Q is `q_factor` at f0 and 27 C with minus grounded, so it includes the shunt capacitances.

We search this grid of PCell parameters:

- w from 2 to 12 um in 0.5 um steps,
- s of 2.1, 2.5, 3 and 4 um,
- 1 to 5 turns.

For each (w, s, turns), d is solved by brentq between the PCell's least diameter (rounded up to 10 nm) and the largest d whose outer size fits the limit, and then rounded to the nearest 10 nm. Both ends of that range are on the grid, so the rounded d always fits. The candidates are ranked by Q at f0. Equal Q goes to the smaller outer size, then to the narrower trace, so the pick does not depend on the order of the search. A target that no (w, s, turns) reaches within the limit fails, and the message gives the nearest inductance that the grid does reach.

The spec can fix the trace width and the turns of each spiral (`spiral.ROLE.width_um` and `spiral.ROLE.turns`, with ROLE one of `tank_lead`, `tank_lag`, `unilateral`, `trap` and `combiner`). The search then takes only that width or that number of turns, still chooses s by Q, and solves d as above. Where no d within the outer size reaches the target, the sizing stops and names the keys. The trap is solved in passes with the match (see the sizing notes), and its first pass takes the search's own choice, because the Lt of that pass, solved with the spec's Q, can lie beyond what the fixed geometry reaches while the settled Lt does not.

For the five targets of the design file, rounding d moved L by at most 5e-5 of the target.

| table | target (nH) | L (nH) | w (um) | s (um) | d (um) | turns | outer (um) | R DC (ohm) | R f0 (ohm) | Q f0 |
|---|---|---|---|---|---|---|---|---|---|---|
| tank.lead | 0.5921 | 0.5921 | 7 | 2.1 | 68.62 | 2 | 100.84 | 1.613 | 4.032 | 8.97 |
| tank.lag | 0.2991 | 0.2991 | 12 | 4 | 117.81 | 1 | 141.81 | 0.446 | 1.519 | 12.16 |
| unilateral | 0.5478 | 0.5478 | 6.5 | 2.1 | 63.43 | 2 | 93.65 | 1.624 | 4.057 | 8.30 |
| combiner.lead | 1.1140 | 1.1141 | 6.5 | 2.1 | 119.35 | 2 | 149.57 | 2.251 | 6.195 | 10.47 |
| trap | 0.3402 | 0.3402 | 10 | 4 | 128.33 | 1 | 148.33 | 0.566 | 1.929 | 10.91 |

Ld lead and Lu take 2 turns well inside the limit, and the other three lie within 9 um of it. The sizing assumes a Q of 10 for every spiral (`inductor_q` of the spec). Ld lead (8.97) and Lu (8.30) fall short of it, and the other three exceed it.

The other cases, with the same command:

| case | result |
|---|---|
| 1.0854 nH, the L of w = 7 um, s = 2.1 um, d = 117.79 um, 2 turns (outer 150.01 um) | with a limit of 150.01 um that geometry wins (Q 10.878); with 150 um we take w = 6.5 um, d = 116.69 um (outer 146.91 um, Q 10.409) |
| 0.99 of 0.04855 nH, the least L of one turn at the least diameter over the grid | fails, nearest reached 0.04855 nH |
| 10 nH | fails, nearest reached 6.235 nH |

## Widest trace

The PCell draws any width above Wmin, so the upper bound comes from the kit's KLayout DRC. Its full rule set (`sg13g2_maximal.drc`, which `run_drc.py` runs unless `--disable_extra_rules` is given) holds Slt.c.TM2, "Max. TopMetal2 width without requiring a slit = 30.00", and Slt.c.TM1 for the underpasses. The PCell draws no slits, and the rule leaves out only the Recog and pad layers, not IND, so it applies to a spiral. The main rules of TopMetal2 (TM2.a, TM2.b, and TM2.bR, which leaves out the IND region) set no upper width.

We drew `spiral_ld` with `phoutphase layout` from copies of the design file with s = 2.1 um and d just above the PCell's least, and ran `python $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=CELL.gds --topcell=spiral_ld --no_density` on each:

| w (um) | turns | d (um) | result |
|---|---|---|---|
| 12, 20, 25, 29 | 1 | 65, 105, 130, 146 | no violation |
| 29.5, 29.9, 29.98, 29.99 | 1 | 154, 156, 156, 156 | no violation, Slt.c.TM2 0 errors |
| 30, 30.01, 31 | 1 | 151, 151, 156 | Slt.c.TM2 |
| 29.99 | 2 | 257 | GFil.i only |

At 30 um the four markers of Slt.c.TM2 cover the octagon's diagonal sides. The widest trace on the PCell's 10 nm grid that passes is therefore 29.99 um (`spiral.MAX_WIDTH_UM`), and `Geometry` and the spec keys refuse a wider one.

The two-turn spiral at 29.99 um (outer 380.7 um) failed GFil.i, "Max. GatPoly:nofill area is 400 um x 400 um", because its no-fill octagon, 440.7 um across, covers more than 160,000 um2. That is a bound near 379 um on the outer size and not a rule of the trace, and it lies far above the 150 um of the spec. Density rules were left out. These runs were made from scratch files outside the project, which were not kept. A run took about 25 s.

## Coupling between spirals

`mutual_h` places the second spiral with its centre (the centre of the outer turn) a given spacing to the right of the first, both drawn the same way round with the pins down, and sums `mutual_matrix_h` over the two drawn paths. `coupling_factor` divides by the square root of the two partial-inductance sums, so that M and both L come from the same method. Coplanar spirals side by side couple with a negative sign. `least_spacing_um` gives the least centre spacing on the 5 nm grid from which |k| stays below 0.02. It solves |k| = 0.02 by brentq between the touching outer turns and a spacing doubled until |k| lies below the limit, then rounds up to the grid.

Each drawn path is open between its pins, and this short gap (2 x the lead offset, 8.1 um for spiral_ld) couples to the other one as 1/r. For spiral_ld and the 4-turn spiral below, this term exceeds the dipole term beyond about 2 mm. At the abutted pitch of two spiral_ld (198.24 um) it is 0.3 % of M. The dipole check therefore closes each path between its pins. The two placements of an unequal pair are mirror images only up to the crossings, which lie on different metals, so they differ by about 1e-4 in k.

| check | figure |
|---|---|
| spiral_ld and the 4-turn spiral (4, 2.1, 80 um) as closed loops, r = 3 mm | k = -2.3272e-6, dipoles -2.3252e-6 |
| the same, r = 6 mm | k = -2.9071e-7, dipoles -2.9065e-7, so k falls by 8.005 from 3 to 6 mm |
| spiral_ld pair, least spacing for abs(k) < 0.02 | 175.6 um (k = -0.020002 at 175.595 um, -0.020000 at 175.6 um) |
| spiral_ld pair with keep-outs abutted, 198.24 um | k = -0.0126 |
| spiral_ld and the 4-turn spiral in both orders, 135 um | k = -0.053058 and -0.053053 |
| the same, 250 um | k = -0.004856 in both orders |

## Cell area

`floorplan.cell_area` estimates the PA cell's area from the sized parts and flags it against the `area` row of the locked limits (800000 um2), read by name. It adds:

- the seven spirals (Ld lead and lag, Lu and Lt of each branch, Lc), placed in one row,
- every `cap_cmim` of the design file,
- the two `pa_core` stacks,
- routing at one third of the sum of the above.

The resistors and the bias devices are small and are left to the routing share.

A spiral cell takes the bounding box of the PCell's keep-out octagon (IND, PWell block and the nofill layers) and of the pins below it. In the PCell code (`inductors_code.py`) the octagon is 2 x 30 um wider than the turn after the outer one, less 2 s, so it reaches 30.01 um beyond the outer turn. The pins stop 1 um below the octagon, and our spiral cell adds 2 um of port stubs below them. spiral_ld is therefore 198.24 x 201.24 um, which agrees with signoff's `spiral_ld.area_um2` of 39894 um2 from its lvs check (`make layout netlist`, then `signoff run signoff/pa_cell.toml --only lvs`; the drc check gives no area). A plain square of the outer size plus 30 um on each side gives 39291 um2, 1.5 % low.

Neighbouring spirals are placed at the larger of the abutted keep-outs and the least spacing for abs(k) < 0.02. The coupling is solved only where abutted keep-outs leave abs(k) at 0.02 or above, and any extra gap adds a strip as tall as the taller neighbour. Spirals that are not neighbours stand at least two pitches apart. Each capacitor takes m plates of (w + 2 x 0.6 um) by (l + 2 x 0.6 um), where 0.6 um is the PCell's Metal5 bottom plate beyond the MIM (`Mim_c` of its rule table). Per-branch capacitors are counted twice, as for the spirals:

| table | count |
|---|---|
| upper_gate.cap, tank.bypass, unilateral.cap, trap.cap, input.cap | 2 |
| combiner.lag, combiner.block, bias.cap, vdd.cap | 1 |

A capacitor table of the design file that is missing from this list stops the estimate. The stack outline is read from `build/gds/pa_core.gds` after `make layout` (131.18 x 27.88 um, the figure in "pa_core", section Figures at 80 and 240 fingers).

`python -m phoutphase.floorplan design/pa_cell.toml build/gds/pa_core.gds` gives, for the committed design:

| spiral | w, s, d (um), turns | outer (um) | cell (um) | pitch to the next (um) |
|---|---|---|---|---|
| ld_lead | 7, 2.1, 68.62, 2 | 100.84 | 160.86 x 163.86 | 181.345 |
| ld_lag | 12, 4, 117.81, 1 | 141.81 | 201.83 x 204.83 | 177.750 |
| lu_lead | 6.5, 2.1, 63.43, 2 | 93.65 | 153.67 x 156.67 | 153.670 |
| lu_lag | 6.5, 2.1, 63.43, 2 | 93.65 | 153.67 x 156.67 | 181.010 |
| lt_lead | 10, 4, 128.33, 1 | 148.33 | 208.35 x 211.35 | 208.350 |
| lt_lag | 10, 4, 128.33, 1 | 148.33 | 208.35 x 211.35 | 208.970 |
| lc | 6.5, 2.1, 119.35, 2 | 149.57 | 209.59 x 212.59 | |

Every pair of neighbours abuts, with abs(k) of 0.008 to 0.014 at the abutted pitch.

| part | area (um2) |
|---|---|
| spirals | 248477 |
| capacitors | 132361 |
| stacks | 7315 |
| routing | 129384 |
| total | 517536 |

The estimate is 65 % of the area row. The spirals take about half of it, and the 95.5 pF of VDD decoupling takes half of the capacitor area.

## Checks

`tests/test_floorplan.py` holds the spiral cell against signoff's figure and against spiral cells drawn by the PCell, the capacitor area by hand, the stack outline read from a GDS file, the area row read by name, totals 1 um2 either side of that row, and garbled parts. `tests/test_spiral.py` holds the coupling and synthesis cases above and garbled input to both.

`tests/test_spiral.py` also holds one hand calculation for each expression (lengths, current-sheet L, square loop, parallel filaments, DC and skin-effect resistance, every capacitance, low-frequency Q), the limits of the geometry one step past each, garbled input, and the SPICE model. The SPICE test runs ngspice `.ac` of the subcircuit for spiral_ld and a 4-turn spiral at 0.1, 2.5 and 10 GHz at -40, 27 and 125 C through `simulate.run` and spicelib, and holds Z11 and Z21 against the Python within 1 %. They agree to 1e-11. `test_branch_transient_through_the_model_runs_with_gear` runs 2 ns of the source-drive branch testbench with all seven spirals under Gear and holds that it finishes within 5 s (0.7 s here). With the first version of the library it stopped at 0.94 fs.
