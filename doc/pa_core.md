# pa_core

`pa_core` is the power stack of one branch. It holds two `sg13_lv_nmos` devices (l = 0.13 um, 5 um fingers) in series inside a `ptap1` guard ring. `phoutphase layout` draws each device with Magic's generator and places the lower device under the mid bus and the upper device above it, with sizes read from `design/pa_cell.toml`. The fingers of each device are joined at both ends by a gate bar (0.29 um of Metal2 over 0.21 um of Metal1, with a contact and a Via1 on every finger). A gate strip feeds both bars from one end, on the left for the lower device and on the right for the upper device.

## Finger count

signoff's lvs compares device width within 1 % but does not compare the number of fingers. One dropped finger is caught up to 100 fingers a device and passes above that (at 240 fingers it is 1/240 = 0.42 % of the width). We keep the 5 um finger and count the fingers with our own check instead:

    phoutphase check-fingers GDS CELL DESIGN
    make check-fingers

The check works on the flattened GDS:

- A gate finger is a polygon of GatPoly over Activ, and a device is an Activ polygon that holds gate fingers.
- Devices that share an x range form a stack. The bottom device of a stack is `lower` and the one above it is `upper`. A stack with any other number of devices fails, because its devices can't be attributed.
- The finger count of each device must equal `nf` of its table in the design file.
- Fingers run along y, as `pa_core` draws them, so each finger's height must equal `finger_w_um` exactly on the database grid. A finger that is not a rectangle fails.
- A check that can't run fails. This covers a missing or unreadable GDS, a missing cell, a design file that doesn't load or lacks a key, and a cell without transistors.

The command exits with 0 on a pass and 1 otherwise, and prints one of these lines for each result.

| result | printed line |
|---|---|
| pass | `fingers: pass, stacks 1, lower 240 x 5.000 um, upper 240 x 5.000 um` |
| wrong count | `fingers: FAIL, gate fingers of the upper device at (0.000, 8.340): 239 found, 240 expected` |
| wrong width | `fingers: FAIL, finger width of the lower device at (X, Y): 1 of 6 fingers differ from 2.000 um, the first is 2.005 um wide at (X, Y)` |
| no attribution | `fingers: FAIL, cannot tell the lower from the upper device: 3 devices in the stack at (X, Y)` |
| bad input | `fingers: FAIL, design: missing key pa_core.upper.nf` |

The fault entry `finger_dropped_count` in `signoff/pa_cell.toml` plants the same `tests/faults/finger_dropped.patch` as the lvs entry `finger_dropped`, runs `make check-fingers` and expects `gate fingers of the upper device`. Once a device has more than 100 fingers, `finger_dropped` no longer fails in signoff and needs a row in `signoff/pending` whose reason starts with 'tool:'.

The tests in `tests/test_fingers.py` draw the committed design, the small stack of `tests/cases/pa_core_small.toml` and the 240-finger stack of `tests/cases/pa_core_1200.toml`, and plant dropped, added, stretched and notched fingers in the flattened layouts. The 240-finger stack takes 4.5 to 5.5 s in Magic. It is drawn once and shares the committed layout when both stacks are the same size. The whole file takes about 17 s.

## Figures at 80 and 240 fingers

80 fingers a device is the first-cut design of commit 70203cd. For 240 fingers the same tree was used with `w_um = 1200.0` and `nf = 240` for both devices. Both columns were made in a scratch clone of that commit with the finger check added, by these commands:

    make venv
    make layout netlist extract
    signoff run signoff/pa_cell.toml --only drc,lvs,pex,faults -j 2 -v
    make check-fingers check-guard

The gate bar lengths come from `pa_core.device_geometry` on the two device cells of `build/gds/pa_core.gds`. Times are wall-clock times on a machine shared with other jobs.

| figure | 80 fingers | 240 fingers |
|---|---|---|
| cell size | 49.58 x 27.88 um | 131.18 x 27.88 um |
| area (`pa_core.area_um2`) | 1382.3 um² | 3657.3 um² |
| drc | no violation | no violation |
| lvs | 2 devices and 5 ports match | 2 devices and 5 ports match |
| wiring capacitance (`pa_core.wiring_fF`) | 673.4 fF | 1996.3 fF |
| gate bar length, each of two a device | 40.8 um | 122.4 um |
| gate strip to far end of bar | 41.8 um | 123.4 um |
| `finger_dropped` (lvs) | caught, W = 395 um against 400 um | not caught, W = 1195 um passes against 1200 um |
| `finger_dropped_count` | caught, 79 found, 80 expected | caught, 239 found, 240 expected |
| `check-guard` | pass, least ring width 1.000 um | pass, least ring width 1.000 um |
| `pa_core` drawn by Magic and KLayout | 1.9 s | 4.3 to 4.5 s |
| `make layout`, `netlist`, `extract` | 5.9 s, 1.7 s, 2.2 s | 8.9 s, 1.8 s, 1.8 s |
| signoff drc, lvs, pex, faults | 28 s, 10 s, 10 s, 44 s | 34 s, 18 s, 7 s, 44 s |
| signoff run in all | 74 s | 80 s |

The Magic generator draws 240 fingers without trouble, so `pa_core.py` needed no change. We checked the geometry by hand against the 0.51 um finger pitch:

- The 160 extra fingers add 160 x 0.51 = 81.6 um of width, which is the measured 131.18 - 49.58 um.
- Each gate bar is nf x 0.51 um long (40.8 um and 122.4 um).
- 131.18 x 27.88 um is 3657.3 um², which is signoff's area figure.

## Open points

- The gate feed has not been held against the kit's current-density rules. At 240 fingers the far finger sits 123 um from the strip along a 0.29 um Metal2 bar, three times as far as at 80 fingers. The feed was measured but not changed.
- The check assumes vertical fingers. A rotated device fails on the finger width, so it can't pass unnoticed.
