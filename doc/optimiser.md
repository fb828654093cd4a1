# Optimiser

`phoutphase optimise` tunes the sizing's knobs with optuna against the worst corner of the PA cell's schematic. It sets no size itself. Each trial writes a copy of `spec/pa10g.toml` with its knobs changed, sizes it as `phoutphase size` would, renders the parameter file as `phoutphase params` does, netlists `pa_cell` and the outphasing and S-parameter testbenches with xschem, and runs ngspice at the corners with each corner's model lines, the kit's `.spiceinit` beside the deck and `models/spiral.lib`. A trial's design file is therefore one that `phoutphase size` writes from the trial's spec, and its circuit is the one that signoff judges.

The study lives in SQLite under `build/optimise/` unless `--storage` gives another RDB URL, through which workers on other machines can join the same study. We wrote no scheduler.

## Running

    phoutphase optimise --trials 100 --workers 8                    # TPE, study pa_cell_tpe
    phoutphase optimise --trials 100 --workers 8 --sampler random   # optuna's random sampler, study pa_cell_random
    phoutphase optimise --trials 20 --workers 8                     # 20 more trials in the stored study
    phoutphase optimise --adopt 37 --out design/pa_cell.toml        # trial 37's design file
    phoutphase optimise --check-rating                              # the rating's corners, see below

| option | meaning | default |
| --- | --- | --- |
| `SPEC` | the design intent whose values seed the study | `spec/pa10g.toml` |
| `--study` | the study's name | `pa_cell_tpe` or `pa_cell_random` |
| `--storage` | an RDB URL | `sqlite:///build/optimise/STUDY.db` |
| `--sampler` | `tpe`, or `random` for the comparison | `tpe` |
| `--seed` | the sampler's seed | 1 |
| `--trials` | trials to run in this call | 0 |
| `--workers` | trials at once, each in its own folder | 1 |
| `--plan` | a TOML file whose keys take the place of the plan's stage corners, records and caps | |
| `--devices` | device data of the locked corners | `build/devices` |
| `--build-dir` | where the study's trial folders go | `build/optimise` |

The command runs from the project's root, as `phoutphase size` does. A study keeps the sampler, its seed, the spec, the plan and the list of knobs that it was made with, and a call that gives others is refused. After each trial a progress line gives the trials so far, how many completed, were pruned and failed, and the best margin among the completed trials that meet every constraint, with its row and corner. A trial that fails also prints its message.

`--workers N` runs N trials as optuna's threads, each driving one ngspice or xschem process at a time, so a study takes N cores. Every ngspice run has `set num_threads=1`. With one worker a study repeats exactly. With several, the order in which trials finish changes what TPE has seen when it samples the next one.

`--adopt TRIAL --out FILE` sizes a completed trial's spec again and writes its design file with a first line that names the study, the sampler, its seed and the trial. The trial is judged by the signoff benches on that file, which is the next step and not part of a study.

## Knobs

Each knob is one row of `ALL_KNOBS` in `src/phoutphase/optimise.py`: a name, the spec key, its range, its kind and its step. A trial writes the value into its copy of the spec, so the sizing's spec keys are the whole interface. The seed is enqueued first with the committed spec's own values. A knob whose key the committed spec leaves out is not set for the seed, which keeps the sizing's own choice there.

| knob | spec key | range | step | seed |
| --- | --- | --- | --- | --- |
| Xc | `point.xc_over_rl` | 1.25 to 1.5 | 0.01 | 1.4 |
| device width | `point.fingers` | 204 to 312 fingers of 5 um | 12 | sizing's own, 240 |
| lower gate bias | `point.lower_gate_v` | 0.45 to 0.6 V | 5 mV | 0.45 V |
| upper gate's share | `point.upper_gate_share` | 0.38 to 0.49 | 0.005 | 0.49 |
| tanks' tuning angle | `point.tank_theta_deg` | 60 to 90 deg | 1 deg | 90 deg |
| Lu-Cu resonance | `point.unilateral_resonance_hz` | 1.9 to 3.5 GHz | 50 MHz | 2.5 GHz |
| spirals' outer size | `passive.spiral_outer_max_um` | 125 to 250 um | 5 um | 150 um |

The width moves in steps of 12 fingers, so that a replica of 1/6 of the lower device is always an even count of whole fingers, as the bias generator needs (`bias.replica_ratios`). In a first study with steps of 2, 6 of the 15 trials after the seed failed in the sizing because no replica of their finger count settled vbias within 5 ns; every count from 204 to 312 in steps of 12 sizes with the other knobs at the seed. Every range is taken by the sizing at both of its ends with the other knobs at the seed (`test_the_sizing_takes_each_knob_at_either_end`). The ends are set by the sizing's own checks: Xc 1.55 misses Psat at ss_cold with the margin, 160 fingers misses Psat at ss_hot, a lower gate bias of 0.44 V or a share of 0.5 puts the predicted crest stress above row soa, and 1.8 GHz leaves no replica that settles vbias within 5 ns. Inside the ranges the sizing still refuses part of the box. Of 60 random draws over these seven knobs, sized without simulation (`python benches/optimise/size_draws.py`), 44 were sized within the area constraint, 10 above it and 6 refused: 4 because no replica of the bias generator settles vbias within 5 ns at every corner, one because the input's matched node came out capacitive and one above row area. With the width in steps of 2 fingers, the same count gave 25 within the area constraint, 6 above it and 29 refused. A refused draw is a failed trial of about 2 s, and TPE leaves failed trials out of its model.

### Keys that are not knobs

The sizing split added more spec keys. We tried each one and left these at the sizing's own choice. Each stays a row of `ALL_KNOBS` with `enabled=False`, so turning one on is a one-word change.

| spec key | why it is not a knob |
| --- | --- |
| `point.knee_v` | with `point.fingers` given the knee no longer sets the width, only which corner names the gate amplitude, so fingers is the width knob |
| `spiral.tank_lead.width_um`, `spiral.tank_lag.width_um`, `spiral.unilateral.width_um`, `spiral.trap.width_um`, `spiral.combiner.width_um` | the synthesis already takes the spiral of greatest Q within `passive.spiral_outer_max_um`, which is a knob, so a fixed width can only lower Q at a given outer size; at 150 um a width above 6.5 um finds no geometry for Ld leading, Lu or Lc, and with the five widths added only 6 of 60 random draws were sized |
| `spiral.tank_lead.turns`, `spiral.tank_lag.turns`, `spiral.unilateral.turns`, `spiral.trap.turns`, `spiral.combiner.turns` | within 250 um three turns never sized, Ld lagging and Lt sized only with one turn and Lc only with two, and one turn for Ld leading or Lu needs an outer size whose area lies above the area constraint |
| `bias.res_ohm` | the sizing holds vbias within 5 mV of `point.lower_gate_v` at tt and solves the replica for the resistor, so the resistor has no freedom of its own once the gate bias is a knob; in a first study of 12 trials with it, 6 failed there |
| `bias.cap_f` | a capacitor above the sizing's least one only slows vbias, and in a study of 16 trials with 7.5 to 10 pF, 9 failed the generator's own limits (1 mA at tt, 1/20 of the trap node's RF, 5 ns) |
| `bias.replica_ratio` | 1/N of the lower device must be an even count of fingers, which ties N to `point.fingers`; at 240 fingers only 4, 5 and 6 sized |

The bias generator's resistor and capacitor were meant as knobs for review cases B1 and B2. With the sizing's rules as they are, they move only with the gate bias and the width, and the steady figure holds every trial to row steady as a constraint.

## A trial

A trial runs in stages, each with a cap on its count of runs. A stage that would pass its cap fails the trial. No stage has a time limit.

| stage | corners | record | runs in the seed | cap |
| --- | --- | --- | --- | --- |
| rating | ff_cold, ff_hot | 30 cycles at 1 ps to place the peaks, 40 cycles at 0.5 ps for the rest | 58 | 90 |
| screen | ss_hot_cap_low, ss_hot, ss_cold | 60 cycles at 1 ps | 18 | 30 |
| full sweep | all six | 60 cycles at 1 ps | 264 | 288 |
| S-parameters | all six | the sparam bench's own | 6 decks | 6 |
| steady | all six | 120 cycles at 0.5 ps | 12 | 12 |

Every run writes its last 12 cycles, and the outphase bench's post script takes its figures from them (`outphase.measure_run`, `case_figures` and `figures`). The point files are removed once read. Each batch folder keeps its deck, its ngspice log and a `runs.txt` with every run's figures.

A trial sizes twice. The first sizing, at the spec's drive (at the seed's rated drive for every trial after the seed), gives the area and the netlists of the rating. The second writes the rated drive into the trial's spec as `point.rated_drive_dbm`, floored to 0.01 dB, which is how the design file prints it, and gives the design file, `params.tcl` and the netlists of the later stages.

A trial whose estimated area lies above 0.9 of row area (720,000 um2) is pruned before any run, with the reason in its user attribute `pruned`.

The sizing holds its Psat prediction at the rated drive to row psat and a margin of 1 dB (`margin.psat_db`), and refuses a design that misses it. That margin is kept for a design that no simulation checks; a trial's Psat is simulated, so every trial's spec sets `margin.psat_db = 0` (`TRIAL_KEYS`). A trial whose prediction at its rated drive still lies below row psat is pruned before the screen, with the prediction's margin against row psat as its intermediate value, so that TPE ranks it among the pruned trials by how far it falls short; the seed is never pruned and fails there instead. In a first study of 12 trials that refused such designs as failures, 6 of the 11 trials after the seed ended so, predicted 3.6 to 9.0 dBm after ratings of -6.4 to 1.0 dBm (study `study19`, `build/optimise/study19.db`, at commit f884dbc), and TPE learned nothing from them.

### Rating

The rated drive is the greatest available drive a branch at which every terminal stays within 1.55 V at 1 dB above it, at ff_cold and ff_hot, with both supply leads. The 50 mV under row soa is kept for extraction (review case P2). Each terminal is one of those that the stress bench reads: the six pairs of both stack devices and the bias generator's three diode-connected devices.

At each corner:

- The stress bench's coarse sweep (10 to 170 deg in 20 deg steps, both leads, 18 runs) at the starting drive places the peaks. Every periodic local maximum within 0.9 of the greatest is a peak, as in the stress bench.
- A parabola through each peak's coarse neighbours places it, and the best of three runs 2 deg apart about that place is its reading. A peak more than 0.5 % under the greatest is run only once, at the final drive.
- The drive follows the secant of each peak's voltage against the drive, every peak run again at each step, until the greatest lies within 2 mV under 1.55 V. The search keeps the greatest drive run with every peak under that window and the least with one over it, and bisects between them where the secant leaves that bracket; where a peak's secant is flat it takes the largest step, 6 dB. A corner whose stress levels off under the window up to 12 dB above the starting drive binds nothing and is reported so; this happens at the slow corners of trials far from the seed.
- There the far peaks run once, and the binding peak runs 2 deg either side. Where a run or the parabola through the three lies above 1.55 V, the peak moves to the parabola's top, up to 6 deg beyond its flanks, and the search goes on. At most 20 steps are taken within the stage's cap on runs, and a corner that has not settled then fails the trial. A trial far from the seed took 14 at ss_hot, where the binding pair changed from the leading upper d-s to the leading lower g-d 7 dB above the starting drive and the peak moved 2 deg.

The rated drive is the least of the two corners' drives. The refinement is cheaper than the stress bench's golden section to 0.25 deg. The peaks are flat (at ff_cold on the seed, 1.5590 to 1.5598 V over 14.7 to 20.7 deg), and the check of the flanks at the final drive catches a peak that the drive has moved. See below for how it reads against the stress bench.

### Screen

At each slow corner, with the 0.5 nH supply lead, runs at 70, 90 and 110 deg place theta_max by a parabola, and one more run at its top gives Psat. Peak DE is the greatest over the runs, with one more run at the top of the efficiency's parabola where that lies apart from them. For the gain the drive is lowered to 6 dB below the rated drive at theta_max, and a secant in the drive brackets Psat - 6 dB within three runs, interpolated in dB as the gain bench does. On the seed the 0.5 nH lead gave the worse Psat, peak DE and de_6db at tt, ss_hot and ss_hot_cap_low in the gain and outphase benches, so the screen runs that lead alone.

The screen's least margin over psat, de_peak and gain at its three corners goes to optuna as the trial's intermediate value. A trial below the median of the completed trials there is pruned (optuna's `MedianPruner`, which counts completed trials only). The seed misses de_peak by 7.7 points on the schematic, so a fixed bound would prune every trial near it (review case P5). No trial is pruned before four have completed, and the seed is enqueued first and never pruned.

### Full sweep

Each corner runs the outphase bench's control script, `benches/outphase/sweep.ctl`, with the trial's record and with the gain bench's drive search run at theta_max after the back-off search, in place of the gain deck's second coarse sweep and peak search. `derived_sweep` makes this control from the bench's own file by three exact substitutions, and fails where one does not match once. With the signoff record the derived deck gave, on the committed design at tt, the outphase and gain benches' figures to the last printed digit (psat 11.4637 dBm, de_peak 24.0381 %, de_6db 7.8329 %, gain 6.0568 dB, steady 0.11823 %). The sweep takes 17 to 24 runs a supply lead.

The S-parameter stage runs the sparam bench's deck at each corner and reads mu_lead and mu_lag with its post script.

### Steady

Row steady needs 120 cycles at 0.5 ps (review cases B1 and B2), and the shorter record's own steady figure reads the lower gates' bias still settling (0.34 to 0.71 % at 60 cycles on the committed design). It does not rank the runs as the signoff record does either: on the committed design the run of greatest steady figure at 120 cycles ranked 1st to 7th of 34 to 44 by the shorter record's figure.

A trial therefore runs, at each corner, the full-drive run of least output of each supply lead again with the signoff record, and its steady figure is the greatest of these. On the committed design at 4.24 dBm this reads 0.1819 % at ss_hot, which is row steady's figure from the signoff benches, though it reads up to 0.025 points low at single corners (ss_cold: 0.108 against 0.133 %). On the seed at its rated drive it read 0.18239 % at ss_hot, equal to the signoff record's own reading at that corner to four digits.

## Objective and constraints

The objective is the least normalised margin over rows psat, de_peak, gain, mu_lead, mu_lag and steady, each at its worst corner. The margin is (value - limit) / abs(limit) for a lower bound and (limit - value) / abs(limit) for an upper bound, with the limits read by row name from the locked table. The worst corner is the least value for a lower bound and the greatest for an upper bound, the first corner in the plan's order on a tie. A missing corner or a value that is not a finite number fails the trial. Row soa is not in the objective, because the rating sets it.

The constraints go to optuna with `trial.set_constraint`, normalised so that 0 is the bound and a positive value a breach:

| constraint | value |
| --- | --- |
| area | (estimated area - 720,000 um2) / 720,000 um2, 0.9 of row area for routing |
| de_6db | (the seed's worst-corner de_6db - the trial's) / 18 %, so de_6db may not fall below the seed's (review case P3) |
| steady | (steady figure - 0.2 %) / 0.2 % |

TPE ranks a trial that breaks a constraint behind every feasible one, by the sum of its breaches. A pruned trial carries only the area constraint. The seed runs alone before any other trial, with its corners at once over the workers, so that every later trial has the seed's de_6db to hold against.

## Failed trials

A trial whose spec is garbled, whose sizing refuses its knobs or whose simulation fails is recorded as failed, with its message in the user attribute `failure`, and has no value. It never counts as a zero. The study goes on. Where the seed itself fails, the command stops with its message, since no other trial has a de_6db to hold against, and exits 1.

## The shorter record against the signoff record

We ran the seed through its stages twice: with the plan's record and with the signoff record (120 cycles at 0.5 ps) in the screen and the full sweep (`--plan tests/cases/optimise_signoff_record.toml`). Both rated it at 3.08 dBm, so the designs and drives are equal. The table gives the shorter record's figure less the signoff record's.

| figure | tt | ss_hot_cap_low | ss_hot | ss_cold | ff_cold | ff_hot |
| --- | --- | --- | --- | --- | --- | --- |
| Psat (dB) | -0.28 | -0.42 | -0.60 | -0.50 | -0.16 | -0.21 |
| peak DE (points) | -0.66 | -0.73 | -1.18 | -1.03 | -0.51 | -0.39 |
| gain (dB) | -0.11 | -0.17 | -0.27 | -0.25 | -0.07 | -0.07 |
| de_6db (points) | -0.29 | -0.36 | -0.48 | -0.43 | -0.21 | -0.27 |

The signoff record gave Psat 11.04 dBm at tt and 8.08 dBm at ss_hot_cap_low, peak DE 23.40 and 16.75 %, and gain 5.95 and 2.33 dB. The shorter record reads every figure low, most at the slow hot corners, where the bias settles slowest. The worst-corner margins move by the same sign, so at ss_hot_cap_low, the seed's worst corner for all three, the margins read 0.052 (psat), 0.029 (de_peak) and 0.035 (gain) low against the signoff record. A trial whose bias settles faster reads less low, which favours it, as row steady does. A record of 50 cycles at 1 ps saved 13 % of the full sweep's time and read up to 0.17 points of peak DE and 0.11 dB of gain lower still, so we kept 60.

The stress record of the rating was measured at single runs of the committed design 1 dB above 4.24 dBm, at the stress bench's angles of greatest stress: 40 cycles at 0.5 ps read +1.2 mV (ff_hot, 0.5 nH), +4.9 mV (ff_hot, 0 nH), -2.0 mV (ff_cold, 0 nH) and -2.2 mV (ff_cold, 0.5 nH) against 120 cycles. A 1 ps step read 11 to 18 mV low, which the rating can't take, so only its coarse sweep runs at 1 ps.

## The rating against the stress bench

At the committed design's drive, 4.24 dBm, the rating's first readings 1 dB above it were 1.5704 V at ff_cold (lagging upper d-s, 0 nH, 21.87 deg) and 1.5787 V at ff_hot (leading lower g-d, 0.5 nH, 161.25 deg). The stress bench reads 1.572 and 1.577 V there (`doc/pa_cell.md`). The stress falls slowly with the drive at ff_cold (18.5 mV/dB on the seed) and fast at ff_hot (83 mV/dB), so the seed is rated 3.08 dBm, bound by ff_cold, with ff_hot allowing 3.88 dBm. The committed 4.24 dBm rated to 1.6 V on the branch bench, so the 50 mV for extraction costs the seed 1.16 dB of drive.

The rating runs at ff_cold and ff_hot only. `phoutphase optimise --check-rating` rates a trial at all six locked corners and then runs the stress bench's own deck at its rated drive at the rating's corners. We ran it on study `study19` for the seed and the two trials that the rating rated farthest from it in normalised knobs (`--study study19 --check-rating`, at commits 610f9ca for the seed and daaf3c1 for trials 4 and 9, whose first call stopped at the sizing's refusal described below). Each line gives the drive that puts the corner's greatest terminal 1 dB above it within 2 mV under 1.55 V, the pair, the angle and the supply lead.

| corner | seed (trial 0) | trial 4 (distance 1.603) | trial 9 (distance 1.396) |
| --- | --- | --- | --- |
| tt | 6.584 dBm, lagging lower g-d, 13.57 deg, 0.5 nH | -2.444 dBm, leading upper d-s, 158.56 deg, 0 nH | 0.393 dBm, leading upper d-s, 162.53 deg, 0 nH |
| ss_hot | 8.624 dBm, leading lower g-d, 161.00 deg, 0 nH | 10.241 dBm, leading lower g-d, 157.96 deg, 0.5 nH | 10.773 dBm, leading lower g-d, 138.19 deg, 0 nH |
| ss_hot_cap_low | 8.501 dBm, lagging lower g-d, 10.68 deg, 0 nH | 10.233 dBm, leading lower g-d, 153.55 deg, 0 nH | 10.811 dBm, leading lower g-d, 173.77 deg, 0.5 nH |
| ss_cold | 9.127 dBm, lagging lower g-d, 11.93 deg, 0 nH | 11.150 dBm, leading lower g-d, 154.99 deg, 0 nH | 11.488 dBm, leading lower g-d, 160.18 deg, 0 nH |
| ff_cold | **3.083 dBm**, lagging upper d-s, 20.03 deg, 0 nH | **-6.417 dBm**, lagging upper d-s, 171.43 deg, 0 nH | **-4.947 dBm**, leading upper d-s, 172.98 deg, 0 nH |
| ff_hot | 3.884 dBm, leading lower g-d, 162.73 deg, 0.5 nH | -6.158 dBm, leading upper d-s, 167.94 deg, 0 nH | -4.385 dBm, leading upper d-s, 168.30 deg, 0 nH |

In all three ff_cold binds and ff_hot comes next, 0.26 to 0.80 dB above it, while tt allows 3.5 to 5.3 dB more and the slow corners 5.4 to 17.6 dB more. The two fast corners are therefore the binding ones for the seed and for trials far from it, and the rating runs there alone.

At its rated drive, 3.08 dBm, the stress bench read 1.5514 V at ff_cold (19.50 deg, 40 runs) and 1.4841 V at ff_hot (160.29 deg, 41 runs) on the seed. The rating read 1.5494 V at ff_cold, so its record of 40 cycles reads 2.0 mV low there, as the record's error above says, and the seed keeps 48.6 mV of row soa for extraction and not 50 mV (review case Q5). At ff_hot the stress bench reads 65 mV under the rating's 1.549 V at 3.88 dBm, since the seed runs 0.8 dB under ff_hot's own rating. The sizing refused trials 4 and 9 at their rated drives (-6.42 and -4.95 dBm), predicting Psat 4.21 and 5.27 dBm at ss_hot against row psat, so their stress benches were not run; the study had recorded both as failed for the same reason, before review case Q1 made such trials pruned ones.

## Timed trial and budget

Study `study19` (`phoutphase optimise --trials 12 --workers 6 --study study19` at commit f884dbc, on the 8-core machine of this project with other work running) timed its trials stage by stage. A stage's seconds add up the runs of its corners, so they count CPU time, one ngspice run a core.

| stage | the seed (trial 0): runs, s | trial 1: runs, s | s a run | cap | s at the cap |
| --- | --- | --- | --- | --- | --- |
| rating | 58, 116.3 | 62, 116.9 | 2.0 | 120 runs | 240 |
| screen | 18, 49.7 | 27, 63.9 | 2.4 to 2.8 | 30 runs | 84 |
| full sweep | 264, 612.8 | 264, 539.5 | 2.0 to 2.3 | 288 runs | 662 |
| S-parameters | 6 decks, 11.5 | 6 decks, 8.3 | 1.4 to 1.9 | 6 decks | 11 |
| steady | 12, 109.5 | 12, 90.1 | 7.5 to 9.1 | 12 runs | 110 |
| all | 900 | 819 | | | 1,107 |

The seed ran alone with its corners over six workers in 213 s of wall time; trial 1 ran on one worker beside five others in 834 s. A trial that reaches its caps takes 1,107 CPU-seconds, 18.5 minutes of one core, and one that the stages end sooner costs what it ran: about 5 s for a trial pruned by its area, about 1 s for one that the sizing refuses, and 100 to 225 s for one pruned after its rating.

Of the 12 trials of `study19`, 2 completed, 2 were pruned by their area, 6 ended after their rating and 2 were refused by the sizing: 2,630 CPU-seconds in all, 220 a trial. At that mix 100 trials take 22,000 CPU-seconds, 46 minutes on 8 cores. Where half of the trials reach the full sweep, as they may once TPE has found where the rating leaves drive for Psat, 100 trials take about 50,000 CPU-seconds, 1 hour 45 minutes on 8 cores. The study of the next step and its random-sampler twin therefore take 1.5 to 3.5 hours together on 8 cores; the median prune after the screen cuts the upper figure by the trials that it stops there.

## CI case

CI runs four trials at tt on the plan `tests/cases/optimise_tt.toml`: every stage at tt alone, records of 20 cycles at 1 ps (30 for row steady), and caps of 60 rating runs, 10 screen runs, 48 sweep runs, one S-parameter deck and 2 steady runs. `tests/test_optimise_study.py` runs the case as two calls of two trials with two workers on the same SQLite study, so that the second call resumes the stored study. Its tests check that the four trials are stored in order, that the seed ran first and once and completed with a negative margin, that each trial has its own folder, spec and design file, that a completed trial holds its figures, constraints and intermediate value, and that `--adopt` writes the design file with the study, sampler, seed and trial on its first line. A garbled spec and an ngspice that exits with an error each give a failed trial with the message, and the command exits 1 where the seed fails.

The case is a test of the machinery and not of the design: its records are too short for the figures to mean anything at tt.

Under `taskset -c 2,3` at commit ae72598, with two other ngspice processes on the machine, the case took 273 s and the whole of `tests/test_optimise_study.py` 303 s. The seed took 80 s (28 rating runs, 7 screen runs, 44 sweep runs, one S-parameter deck and 2 steady runs) and each other trial 84 to 100 s; one of the three trials after the seed was refused by the sizing in 0.6 s, because no replica of its bias generator settled vbias within 5 ns.

## Studies

### TPE, 100 trials

    taskset -c 2-7 phoutphase optimise --trials 100 --workers 6

run in a checkout of commit 7dc839e, with TPE's seed 1 (the default), the committed spec `spec/pa10g.toml` as the seed and the plan of the sections above, storage `build/optimise/pa_cell_tpe.db`. It ran from 00:48 to 03:05 on 2026-12-21, 2 hours 17 minutes of wall time on six cores, while a CI run and the random-sampler study below shared the machine's other two cores.

| outcome | trials |
| --- | --- |
| completed, every constraint met | 11 |
| completed, a constraint broken (de_6db in 22, steady in 8) | 27 |
| pruned by the area constraint before any run | 4 |
| pruned after the rating, the sizing predicting Psat under row psat | 16 |
| pruned after the screen, below the median | 34 |
| failed in the sizing: no replica of the bias generator settles vbias within 5 ns | 4 |
| failed in the sizing: the input's matched node is not inductive | 1 |
| failed in the rating: a 121st or 122nd run, past the stage's cap of 120 | 2 |
| failed in the full sweep: no gain figure at ss_hot_cap_low | 1 |
| all | 100 |

No trial met every binding row at every corner. The least margin is set by de_peak at ss_hot_cap_low in nine of the eleven feasible trials, and by gain there in the seed and trial 72. The best feasible margin rose from the seed's -0.5682 (trial 0) to -0.3544 (trial 34), -0.3367 (trial 43) and -0.3309 (trial 74), and no later trial passed it. Trial 74 has Xc 1.46 R_L, 216 fingers, 0.475 V on the lower gates, an upper-gate share of 0.49, the tanks tuned at 87 deg, Lu-Cu at 2.2 GHz and spirals within 160 um; it is rated 2.07 dBm and its estimated area is 551,580 um2. On the trials' record its worst corners read: psat 7.62 dBm, de_peak 16.73 % and gain 3.92 dB, all at ss_hot_cap_low; mu_lead and mu_lag 1.022 at ss_cold; steady 0.192 % at ss_hot; de_6db 5.04 % at ss_hot_cap_low. The record reads Psat about 0.4 dB and peak DE about 0.7 points low there (see The shorter record against the signoff record), so on the signoff benches psat would lie near 8 dBm, and de_peak near 17.5 % against 25 %.

The de_6db constraint binds the study: 22 of the completed trials fell below the seed's worst-corner de_6db (4.77 % at ss_hot_cap_low) and were ranked behind the feasible ones; the tanks' tuning angle and Xc, which trade de_6db for peak DE (review case P3), are held by it.

### Random sampler

    taskset -c 0,1 phoutphase optimise --sampler random --trials 100 --workers 2

in the same checkout, with optuna's random sampler and seed 1, storage `build/optimise/pa_cell_random.db`, started at 02:04. We stopped its process at 03:03, after 20 trials, and resumed the stored study with four workers (`taskset -c 2-5 phoutphase optimise --sampler random --trials 80 --workers 4`); the two trials that were running then are recorded as failed with that reason. When this was written (03:05) it held 25 trials, of which 5 completed. Its trial 2 is the best feasible design of either study so far, margin -0.3066 (de_peak at ss_hot_cap_low): Xc 1.36 R_L, 228 fingers, 0.495 V on the lower gates, share 0.485, tanks at 89 deg, Lu-Cu at 2.2 GHz and spirals within 220 um, rated 0.48 dBm, with an estimated area of 698,850 um2, near the constraint's 720,000 um2. On the trials' record it reads psat 8.08 dBm, de_peak 17.34 % and gain 6.26 dB at ss_hot_cap_low, and de_6db 5.27 %. No feasible trial of TPE had spirals larger than 185 um, and TPE's completed trials went up to 205 um. The comparison of the two samplers waits for the random study's 100 trials.

### What the studies leave open

- No design of either study meets de_peak at ss_hot_cap_low; the best of TPE misses it by 8.3 points on the trials' record. The analysis of what bounds de_peak there, with three recorded attempts, the adoption of a trial and the signoff run on it are the next step.
- The corner study (`phoutphase corner-study`) waits for the adopted design.

## Not covered

- The study of 100 trials with each sampler and the adoption of its best trial, which are the next step.
- The signoff benches on a trial other than the seed.
- The knobs left out above, and a bias generator whose resistor and capacitor can move without breaking the sizing's own limits.
- The screen and the full sweep at a record whose error against the signoff benches is below 0.1 dB; the errors above hold for the seed only.
- The rating's window is not moved by its record's error of about 2 mV at ff_cold (review case Q5).
- `phoutphase optimise --check-rating` has no test of its own; its parts (the rating, the netlists, the choice of the farthest trials) are tested, and it was run as described above.
