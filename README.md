# phoutphase-sizer

phoutphase-sizer sizes, draws and signs off a 10 GHz class-B outphasing power amplifier with a series (current-mode) combiner on IHP SG13G2 1.2 V CMOS. The project is two things that grow together: the Python package `phoutphase`, which turns the design intent into device sizes, schematics, benches and a layout, and the PA cell that it produces, which must meet the specification table in `signoff/pa_cell.limits.toml` over corners and mismatch after extraction.

All sizes live in `design/pa_cell.toml`, which `phoutphase size` writes from the design intent in `spec/pa10g.toml`, the locked table and the device data of every locked corner. The layout generators read it directly, and the xschem schematics take every numeric key through a rendered Tcl parameter file, so a size can't differ between layout and schematic.

## Commands

| command | what it does |
| --- | --- |
| `make design` | builds every layout and netlist from source, our own extraction of the cells that hold inductors, and runs `signoff run signoff/pa_cell.toml` |
| `make test` | the tests (pytest) |
| `make check-guard` | our own layout check: each transistor stack of `pa_core` lies inside a closed substrate-tap ring tied to `vss` |
| `make check-fingers` | our own finger count of each `pa_core` device against the design file |
| `make devices` | characterises a unit `sg13_lv_nmos` at every locked corner into `build/devices/` |
| `make size` | writes `design/pa_cell.toml` from `spec/pa10g.toml` and `build/devices/` |
| `make ideal-switch` | the ideal-switch ngspice comparison with eqs. 11 and 12 |
| `make combiner-report` | rewrites the tables of `doc/combiner.md` |
| `make pictures` | exports the PA cell's schematics as SVG into `doc/pa_cell/` |

Both `make design` and `make test` create `.venv` (Python 3.11) from `pyproject.toml` when it is missing and put it first on PATH. `.ci/run` installs what it needs and runs both, then prints `signoff/pending`.

Every Python distribution in `.venv` is installed at the exact version that `constraints.txt` gives, pip, setuptools and wheel included, and `tests/test_constraints.py` fails when an installed version differs from its pin or a distribution has none. To change a version, edit its line in `constraints.txt` (and add the lines of any new dependency), rebuild `.venv` with `rm -rf .venv && make venv`, run the full `make test` and `make design`, and commit the change on its own with the test run's outcome in the message.

The Makefile calls the package's command line, `phoutphase`, which `.venv` installs. `phoutphase COMMAND --help` describes each command.

| subcommand | what it does |
| --- | --- |
| `phoutphase characterise` | device data of a unit `sg13_lv_nmos` at the locked corners, from ngspice |
| `phoutphase size [SPEC]` | the power path from the design point, written to the design file |
| `phoutphase size [SPEC] --point POINT` | also writes the sized path as a branch-study point |
| `phoutphase optimise [SPEC] --trials N --workers W` | an optuna study of the sizing's knobs against the worst corner of the PA cell's schematic, stored in `build/optimise/` (`doc/optimiser.md`); `--sampler random`, `--storage URL`, `--adopt TRIAL --out FILE` and `--check-rating` |
| `phoutphase corner-study [DESIGN] --workers W` | the design over the full corner product (405 points) on the schematic with the optimiser's staged figures, a table in `build/corner_study/`; `--report` compares the worst of the product with the locked corners' |
| `phoutphase branch-study POINT` | both branches and the combiner in ngspice at a design point; `--rate` finds the rated drive |
| `phoutphase stability` | S-parameters of both branches with their input networks, mu from 0.1 to 40 GHz, and the input match at f0 |
| `phoutphase trap` | the gate trap's resonance against the Lu-Cu resonance, and its reactance at f0 |
| `python -m phoutphase.spiral DESIGN TABLE` | L, R, Q and self-resonance of a spiral table of the design file from the spiral model |
| `python -m phoutphase.floorplan DESIGN GDS` | the cell's floorplan area from the design file and the drawn `pa_core` |
| `phoutphase bias` | sizes the gate bias generator and simulates vbias at every locked corner against the threshold |
| `phoutphase layout DESIGN CELL OUT` | draws `pa_core` or a spiral cell from the design file as GDS |
| `phoutphase params DESIGN OUT` | renders the design file as Tcl variables for the xschem netlists |
| `phoutphase extract GDS CELL SCHEMATIC OUT` | our own extraction of a cell that holds inductors |
| `phoutphase check-guard GDS CELL` | the guard-ring check |
| `phoutphase check-fingers GDS CELL DESIGN` | the finger count |
| `phoutphase ideal-switch` | the ideal-switch comparison; `--deck` and `--ratios` run it on another deck |
| `phoutphase combiner-report DOC` | writes the combiner tables into DOC |
| `phoutphase outphase [FOLDER]` | the post script of the outphase, gain and stress benches: figures from the runs in FOLDER or `$SIGNOFF_DIR` |
| `phoutphase sparam [FOLDER]` | the post script of the sparam bench: each run as a Touchstone file, and the least mu of each branch from the runs in FOLDER or `$SIGNOFF_DIR` |
| `phoutphase combiner-loss [FOLDER]` | the post script of the combiner bench: the power fed in by each source, the load's power and the loss from the run in FOLDER or `$SIGNOFF_DIR` |
| `phoutphase phase [FOLDER]` | the post script of the phase bench: the phase between the drains and the check pair of one mismatch sample from the run in FOLDER or `$SIGNOFF_DIR`; signoff runs it as `python -m phoutphase.phase`, which starts faster |
| `phoutphase pa-cell-report RUN DOC --commit C` | the corner table of `doc/pa_cell.md` and its theta plots from a signoff run's folders |

## Sign-off

`signoff` is the project's sign-off command, and the project needs it on PATH. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`, which holds every specification row not met and every part, proof, view and fault not built yet. No release is made while that list holds a row.

## Tools

| tool | used for |
| --- | --- |
| signoff | DRC, LVS, extraction match and the specification rows |
| Magic 8.3 | SG13G2 device generators, written as GDS |
| KLayout 0.30 (Python module `klayout`) | placement and wiring, guard-ring check |
| xschem 3.4 | schematics, netlisted to SPICE |
| ngspice 45 | benches |
| Python 3.11 | the package, with numpy, scipy, optuna, sympy, spicelib, scikit-rf, jinja2, klayout, matplotlib and pytest |
| IHP SG13G2 PDK | in `$PDK_ROOT/ihp-sg13g2` |

Every Python package listed in `pyproject.toml` is served by PyPI under its own name, so no substitute is needed.

## Cells

| cell | content | ports |
| --- | --- | --- |
| `pa_core` | the power stack of one branch, two `sg13_lv_nmos` (1200 um, 240 fingers each) in series inside a `ptap1` guard ring | `gate_lower`, `gate_upper`, `mid`, `drain`, `vss` |
| `spiral_ld` | the leading drain inductor Ld at its sized geometry, the kit's `inductor` device, which `models/spiral.lib` models | `plus`, `minus`, `sub` |
| `pa_cell` | the whole PA: both branches, `pa_combiner`, `pa_bias` and the VDD decoupling; schematic only so far (`doc/pa_cell.md`) | `in_lead`, `in_lag`, `out`, `vbias`, `vdd`, `vss` |
| `pa_branch_lead`, `pa_branch_lag` | one branch each: `pa_core`, Ld, Lu and Cu, the gate trap, the input series arm, the stabiliser and the upper gate network | `in`, `vbias`, `upper`, `drain`, `vdd`, `vss` |
| `pa_combiner` | Lc, Cc and the output DC block | `drain_lead`, `drain_lag`, `out`, `vss` |
| `pa_bias` | the replica gate bias and the upper gates' diode stack | `vdd`, `vbias`, `upper`, `vss` |

The outphasing testbench `xschem/tb_outphase.sch` is netlisted into the decks of signoff's benches `outphase`, `gain` and `stress`. The S-parameter testbench `xschem/tb_sparam.sch` is netlisted into the deck of bench `sparam`. The combiner testbench `xschem/tb_combiner.sch` drives `pa_combiner` alone and is netlisted into the deck of bench `combiner`. The phase testbench `xschem/tb_phase.sch` is netlisted into the deck of bench `phase`.

The design notes are in `doc/`, and the findings of the design review with the runs that cover them are in `doc/design_review.rst`.
