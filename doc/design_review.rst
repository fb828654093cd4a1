Design review findings
======================

The findings below come from two readings of the plan made before any circuit was simulated, from the feasibility simulations of the branch, from the review of the change to the rated drive, from the review of the first cells and the combiner maths, from the review of the input and bias networks, from a reading of the outphasing benches, from the review of the third change to the plan and from a new user's run of the branch study, networks, spiral model and PA schematic. Each finding is kept here as a row with its failing case, its severity, the fix taken into the design, and the test or run that covers it. Where that test or run does not exist yet, the row says so and the item stays on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - One common-source device swings its drain to about twice VDD. A 400 um device reached 1.92 V at ss, 1.08 V, 125 C and 2.45 V at ff, 1.32 V, -40 C, with gate-drain up to 2.8 V, against the model limit of 1.6 V and the 2.0 V breakdown of the process.
     - Each branch is a stack of two ``sg13_lv_nmos`` with the upper gate on a capacitor (cell ``pa_core``). Row soa holds every gate-source, gate-drain and drain-source voltage to 1.6 V at 1 dB above the rated drive over the whole theta sweep.
     - Signoff's stress bench holds row soa on the schematic at every corner, 1.578 V at ff_hot at worst (``doc/pa_cell.md``). Not yet: row soa on the extracted cell (``pa_cell:spec:soa``).
   * - DR2
     - high
     - With no gate resistance in either netlist the first-cut branch had mu of -0.6 to -0.95 near 12 to 14 GHz. The trap acts only near 2.5 GHz.
     - A drawn stabiliser above the band, sized by the tool. No credit is taken for resistance that neither netlist holds.
     - The sizing draws an ``rppd`` in series with each lower gate from a stated criterion (the gate loop's Q at 20 GHz held to 5, ``test_stabiliser_resistance``). The sizing's own S-parameter check, ``phoutphase stability`` on ``design/pa_cell.toml`` at tt, gives mu of each branch from 0.1 to 40 GHz with scikit-rf (``tests/test_stability.py``, with mu held against a hand calculation and against scikit-rf's K); the least figures are in ``doc/sizing.md``. Signoff's bench ``sparam`` holds rows mu_lead and mu_lag on the PA cell's schematic at every locked corner, least 1.022 at ss_cold (``doc/pa_cell.md``, ``tests/test_sparam.py``). Not yet: the same on the extracted cell (``pa_cell:spec:mu_*``).
   * - DR3
     - high
     - Nine spirals at one diameter with the 30 um keep-out need about 0.95 mm2 in all, over the 0.8 mm2 row.
     - Seven spirals, the trap doubling as the input shunt, outer size near 150 um at most, spacing from computed coupling below 0.02, area computed by the sizing step before layout.
     - The sizing estimates the cell's area from the synthesized spirals, the capacitors and the stacks (512,727 um2) and stops above row area (``test_area_just_past_the_row`` in ``tests/test_sizing.py``). The footprint rule matches signoff's area of ``spiral_ld`` (``test_spiral_cell_against_signoff``, ``test_sized_spiral_cell_against_signoff`` in ``tests/test_floorplan.py``), and the spacing for coupling below 0.02 is ``test_least_spacing_on_either_side`` in ``tests/test_spiral.py``. Not yet: row area on the laid-out cell (``pa_cell:spec:area``).
   * - DR4
     - high
     - With the combiner capacitor given the inductor's sign the output goes as cos^2(theta) and vanishes at 90 deg, where Psat was taken, so the drive search crashes and the fault counts as not caught.
     - Psat is taken at theta_max, the angle of greatest output at the rated drive, and de_6db at the first crossing from theta_max towards falling output.
     - ``test_lagging_path_given_inductor_sign_misses_backoff`` in ``tests/test_ideal_switch.py`` applies ``tests/faults/combiner_lag_inductive.patch`` to a copy of the ideal-switch deck, which then misses eq. 12 by 69.9 points at 6 dB back-off. On the PA cell, ``tests/faults/combiner_capacitor_sign.patch`` gives the lagging path a spiral of equal reactance. Run before its entries on the schematic at every corner (1 ps step), it moved theta_max to 22 to 26 deg and gave Psat 5.58 to 9.52 dBm, three corners below 8 dBm, and de_6db 2.3 to 3.3 %. Entry ``combiner_capacitor_sign_psat90`` catches it through the project's binding row psat_90 in every CI run (-0.19 dBm at ss_hot_cap_low against 8 dBm), and entry ``combiner_capacitor_sign_psat`` through psat at a release. Entry ``combiner_capacitor_sign`` on de_6db can't, because de_6db misses on the clean schematic; it is planted at a release only, because signoff fails a pending fault row whose entry did not run, and the miss is listed as ``release1:fault:combiner_capacitor_sign``.
   * - DR5
     - high
     - Magic writes one transistor per finger, and an 80-finger branch made one outphasing run 11 s instead of 1.1 s.
     - Our own extraction writes each multi-finger device as one instance with ng.
     - Not yet: the extraction of the PA cell and its test of two transistor instances per branch (``release1:part:extraction``).
   * - DR6
     - medium
     - At quiescent bias, shorting the trap resistor moved mu only from 1.30 to 1.28, so the trap fault was not caught. At 0.6 and 0.75 V of gate bias mu fell to 0.94 and 0.82.
     - mu is the least over frequency and over gate bias from quiescent to 0.3 V above it, forced through the port ``vbias``.
     - ``phoutphase stability`` forces ``vbias`` at the quiescent bias and 0.3 V above it and keeps the least mu of both (``tests/test_stability.py``). Signoff's bench ``sparam`` takes the least mu over ``vbias`` left open at its quiescent value and forced 0.15 and 0.3 V above it (``xschem/tb_sparam.sch``, ``tests/test_sparam.py``). The fault entry ``trap_resistor_shorted`` runs on the schematic in every CI run and does not catch its patch: on this cell the least mu lies at the band's edges, where both cases agree to four figures, and the forced bias moves it by less than 0.001 (S3 below, ``pa_cell:faults:trap_resistor_shorted``).
   * - DR7
     - medium
     - A shunt spiral from gate to ground pulls the gate bias to 0 V, and a series capacitor alone can't match 25 - j140 ohm. Operating-point capacitances read low (Cgd 120 fF against 170 fF from ``.ac``).
     - The shunt arm is the trap, with Ct in series, and the series arm is a ``cap_cmim``. Devices are characterised from ``.ac`` Y-parameters.
     - ``phoutphase characterise`` takes Cgs, Cgd and Cds from ``.ac`` Y-parameters at f0 (``doc/devices.md``). ``test_cgd_against_gate_charge_under_drain_ramp`` holds Cgd against the gate charge of a drain ramp (0.01 % apart at tt) and ``test_operating_point_cgd_leaves_out_overlap`` shows the operating point's intrinsic Cgd without overlap. The review's 120 fF against 170 fF was not reproduced: a 400 um device gives 161 fF from ``.ac`` and 161 fF from the intrinsic and overlap parts of the operating point together, against 0.3 fF for the intrinsic part alone. The trap is the input match's shunt arm with Ct in series (``test_input_match_by_hand`` in ``tests/test_networks.py``, ``test_networks_of_the_design`` in ``tests/test_sizing.py``), and the gate takes its bias through Lt and Rt from the node above Ct. ``phoutphase stability`` holds the predicted 50 ohm input against simulated Zin and S11 at f0, and ``phoutphase trap`` the trap's resonance against the Lu-Cu resonance (``tests/test_stability.py``, ``tests/test_trap.py``; figures in ``doc/sizing.md``).
   * - DR8
     - medium
     - Under a layout fault only nets labelled in the top cell can be probed, so a bench that reads drain nodes voids every run.
     - Benches aimed at by layout faults read ports only.
     - The outphase and gain benches read ``out``, the inputs and the supply only (``xschem/tb_outphase.sch``, ``benches/outphase/sweep.ctl``), and the sparam bench reads the cell's ports only (``xschem/tb_sparam.sch``). The stress bench probes the stack's nets and feeds row soa only, and the phase bench probes the drains, which are labelled in the top cell, and feeds the stretch row phase_imbalance only. No layout fault is aimed at either row. Not yet: the layout faults themselves, which wait for the PA cell's layout (``release1:part:pa_cell_layout``).
   * - DR9
     - medium
     - The lock paired capacitor bcs only with -40 C. At 125 C with capacitor bcs the ideal model lost 0.8 dB of Psat and 7 points of de_6db against ss_hot.
     - Corner ss_hot_cap_low is in the lock. A corner study over the 405-point product follows the first sized design.
     - The locked corners in ``signoff/pa_cell.limits.toml``. Not yet: the corner study (``release1:proof:corner_study``).
   * - DR10
     - medium
     - Doubling Lu leaves about half of Cgd unneutralised, and the reference reports 24 % at 6 dB back-off with no unilateralisation, above the 18 % row. The fault may escape or the cell may oscillate and void the run.
     - Each fault patch is run on the schematic benches before its entry is written, and an uncaught fault stays as a listed miss. A non-steady output fails row steady instead of voiding the run.
     - Row steady is measured by the outphase bench, whose post script prints every figure whatever the output does (``test_unsteady_output_keeps_its_figures`` in ``tests/test_outphase.py``); it is met on the schematic at every corner (``doc/pa_cell.md``). ``tests/faults/unilateral_inductor_doubled.patch`` gives Lu the synthesized geometry of 1.096 nH. Run before its entries on the schematic at every corner (1 ps step), the cell stayed steady (0.15 % at most) and gave Psat 6.74 to 9.56 dBm, three corners below 8 dBm, and de_6db 4.0 to 5.2 %, so the reference's 24 % without unilateralisation does not carry over. Entry ``unilateral_inductor_doubled_psat90`` catches it through the project's binding row psat_90 in every CI run (6.98 dBm at ss_hot_cap_low against 8 dBm), and ``unilateral_inductor_doubled_psat`` through psat at a release; the entry on de_6db is planted at a release only and its miss is listed as ``release1:fault:unilateral_inductor_doubled``. Not yet: the entry on mu_lead (the same row).
   * - DR11
     - medium
     - Repeating a drive search for every mismatch sample and every de_6db fault took 52 to 78 minutes of CI on 2 cores.
     - The phase and stress benches run at the design's drive from ``design/pa_cell.toml``, and sweeps are coarse and then bisected. The stress bench applies 1 dB above the rated drive at its own corner (F1, L1).
     - The stress bench takes 40 to 42 runs a corner, 317 to 347 s on one core each (``doc/pa_cell.md``). The phase bench takes one run a mismatch sample, and its 30 samples at tt took 165 s on 2 cores (``doc/pa_cell.md``). The CI stage times of the present cells are in each closing note.
   * - DR12
     - medium
     - 200 optimiser trials at 405 corners take 84 to 129 hours, and at 5 corners 62 to 96 minutes.
     - The optimiser works on the six locked corners, pruned at tt, and the 405-point study runs once outside CI. Budgets come from a timed trial.
     - Not yet: the optimiser run log and the corner study (``release1:part:optimiser``, ``release1:proof:corner_study``).

Second review
-------------

These cases were found by reading the plan and the specification. Each held for the plan as written. None of the parts involved is built yet, so the rule goes into the part's description below and the case into the reason of its row on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R2-1
     - high
     - The stress bench takes full drive from one stored value. With a 0.35 V knee the drain swing at compression is 0.85 V at 1.2 V and 0.97 V at 1.32 V, so full drive at ff_hot is about 1.1 dB higher than the stored tt value and a gate-drain voltage read as 1.55 V is really about 1.64 V.
     - Every bench applies the rated drive, an available input power stated in ``design/pa_cell.toml`` and the same at every corner. The stress bench applies 1 dB above it at its own corner, so the gate amplitude is the one that the corner's input match gives and no stored tt amplitude is reused (F1, L1).
     - The stress bench runs 1 dB above the design file's available power at its own corner (``benches/outphase/stress.ctl``, ``test_deck_constants_match_the_post_script`` in ``tests/test_stress.py``). On the schematic the worst terminal is 1.578 V at ff_hot and 1.572 V at ff_cold (``doc/pa_cell.md``). Not yet: the extracted cell (``pa_cell:spec:soa``).
   * - R2-2
     - medium
     - A series R fixed at its 10 GHz skin-effect value (about 3.4 times DC for 3.0 um TopMetal2, skin depth 0.91 um) is used down to 0.1 GHz. At 2.5 GHz the real figure is about 2.0 times DC, so near the Lu-Cu resonance each spiral carries about 1.7 times its real resistance and mu reads optimistic.
     - The spiral model is an R-L ladder whose resistance rises from the DC value to the skin-effect value, held against hand values at 0.1, 2.5 and 10 GHz.
     - ``test_ladder_follows_dc_and_skin_values`` and ``test_resistance_by_hand`` in ``tests/test_spiral.py`` hold the model's resistance against hand values at 0.1, 2.5 and 10 GHz (6.23 against 3.97 ohm at 10 and 2.5 GHz for the first-cut ``spiral_ld``). The branch bench and the S-parameter check simulate every spiral through the model (``test_spirals_through_the_model``, ``test_spirals_of_the_design_file_go_through_the_model``), and the design was rated on it (``doc/sizing.md``).
   * - R2-3
     - high
     - The extracted netlist adds wiring capacitance only. A 200 um by 10 um wire is about 0.16 nH (10 ohm at 10 GHz), which moves the lagging path from -60 to -50 ohm, and 30 pH of source return is 1.9 ohm of degeneration.
     - The PA cell's own extraction adds series R and L of the RF, source and supply wires from the same segment sum as the spirals. Where signoff's match refuses them, the benches also run on that netlist outside signoff and misses are listed.
     - Not yet: the PA cell extraction (``release1:part:extraction``).
   * - R2-4
     - medium
     - No bench gives ``vdd`` a source impedance, so the supply bypass can be removed without any row failing. A 0.5 nH lead with 10 pF of bypass resonates at 2.25 GHz, close to the Lu-Cu resonance.
     - The ports table states the greatest supply inductance allowed. The S-parameter, outphase and stress benches run with it in series with ``vdd`` and without it, and report the worse figure.
     - The sizing sizes a damped VDD decap that puts 0.5 nH in resonance with all the supply capacitance at half the Lu-Cu resonance or lower (``test_supply_decoupling_by_hand``). ``phoutphase stability`` runs with and without 0.5 nH in series with ``vdd`` and keeps the worse mu. The outphase, gain and stress benches run with 0.5 nH and with none and print the worse figure (``test_worse_case_in_both_orders`` in ``tests/test_outphase.py``, ``test_greatest_of_each_pair_over_both_cases_in_both_orders`` in ``tests/test_stress.py``); in the signoff run at commit 177da91 the lead cost at most 0.04 dB of Psat (ss_hot_cap_low) and 0.54 points of de_6db (ff_cold, where the two cases' crossings lie on opposite sides of theta_max) on the schematic. The worst terminal came with the lead at ff_hot only, 2.6 mV above the case without it. Signoff's bench ``sparam`` runs with 0.5 nH and with none and keeps the least mu (``doc/pa_cell.md``).

Feasibility simulations of the branch
-------------------------------------

Two simulations of the two-branch PA with ideal passives (Q 10) and the kit's transistor models, at tt, ss_hot, ff_hot and ff_cold, changed the plan before the sizing step. Their decks were not kept in the project, so these rows stand until the project's own branch study has run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - high
     - Full drive by 3 dB gain compression at theta = 90 deg put the lower gate at 1.76 V amplitude (400 um devices) and its gate-drain voltage at 2.2 to 2.5 V, because at low drive the class-B branches are current sources whose outputs cancel at 90 deg.
     - The design's drive is the rated drive, an available input power in the design file, the same at every corner, chosen by the sizing as the greatest that keeps every terminal within 1.6 V at 1 dB above it. The locked rows psat, de_peak and soa say so.
     - The lock's words, held by ``signoff lock``. The branch study's rated drive search (``phoutphase branch-study POINT --rate``; ``test_allowed_drive_by_bisection`` and ``test_rated_drive_is_the_least_over_corners`` in ``tests/test_branch.py``) found 3.47 dBm for the best known point on its first gate feed, set by ff_hot, and 3.56 dBm for the design point, set by ff_cold (``doc/branch_study.md``). Signoff's stress bench holds the PA cell's schematic within 1.6 V at every corner, 1.578 V at ff_hot at worst (``doc/pa_cell.md``). Not yet: the extracted cell (``pa_cell:spec:soa``).
   * - F2
     - high
     - Within 1.6 V the drive is capped near 0.7 V. With 1200 um devices and Xc = RL, ss_hot gave Psat 12.1 dBm, peak drain efficiency 28.3 % and gain 10.3 dB, but the output changed only 3.8 dB over theta from 10 to 90 deg, so de_6db had no crossing. The drains' phase difference was 2 theta plus 5 to 80 deg.
     - The sizing step starts with a branch study that stiffens the branch as a voltage source within 1.6 V and records each attempt with its run. A row out of reach after analysis and three recorded attempts stays pending with its best figure.
     - ``doc/branch_study.md``: the best known point reproduced on the project's own bench within 0.1 dB and 0.3 points (``phoutphase branch-study benches/branch/points/best_known_gate.toml``), four recorded attempts (harmonic open, squarer drive, shunt per branch, upper-gate network) and the analysis of the current-source limit. de_6db is out of reach, best 8.51 % at the design point against 18 %, and stays on ``signoff/pending`` with its figures (``pa_cell:spec:de_6db*``).
   * - F3
     - medium
     - The worst terminal voltage lies at theta of 10 to 30 deg, not at 90 deg, so a stress check at theta_max alone reads low.
     - The stress bench sweeps the whole theta range.
     - The branch study sweeps theta over 0 to 180 deg and refines the stress peak (``test_refined_stress_beats_the_coarse_grid``, ``test_stress_peak_misranked_by_the_grid_is_found``); the worst terminal of the best known point lay at 167.4 deg at ff_cold. On the PA cell's schematic signoff's stress bench sweeps one whole period of theta and refines every coarse maximum near the greatest; the worst terminal lay at 10.0 to 22.3 deg at four corners and at 166.8 and 160.8 deg at ss_hot and ff_hot (``doc/pa_cell.md``).

Review of the change to the rated drive
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - high
     - With the drive chosen as the greatest within 1.6 V, row soa passes by construction at the corner that chose it, while the lock still defined full drive by 3 dB compression, where F1 found 2.2 to 2.5 V.
     - The lock now says rated drive. Row soa is judged at 1 dB above the rated drive at every corner on the extracted cell, so it fails wherever a corner, extraction or mismatch moves the stress.
     - The lock's words (``signoff lock``). The branch study and signoff's stress bench read the stress 1 dB above the drive at every corner. Not yet: the stress bench on the extracted cell (``pa_cell:spec:soa``).
   * - L2
     - high
     - A 12-point theta grid reads the stress peak near 19 deg 3.9 % low (0.06 V at 1.5 V), and a drive set at one corner meets a detuned input match at another (0.57 dB).
     - The stress angle is refined in fine steps, and the rated drive is the least of every corner's allowed drive, with the 1 dB in hand.
     - The branch study refines each stress peak to 0.25 deg and takes the least allowed drive over the six corners (``test_stress_peak_misranked_by_the_grid_is_found``, ``test_rated_drive_is_the_least_over_corners``). Signoff's stress bench golden-sections every coarse maximum within 10 % of the greatest down to 0.25 deg and its post script refuses a sweep that left one out (``tests/test_stress.py``).
   * - L3
     - medium
     - A 12 GHz oscillation repeats within each five-cycle group, so row steady reads 0 %. A -30 dBc tone at 12.2 GHz reads 0.17 %.
     - Row steady stays as locked, and a project goal holds the output periodic at the drive's period within 0.2 %.
     - The outphase bench prints ``periodic_pct`` through the project's stretch row ``periodic``, and a goal bounds it to 0.2 % (``signoff/pa_cell.toml``). A ripple whose period is five drive cycles leaves row steady below 1e-6 % and reads 0.59 % periodic (``test_ripple_of_five_cycles_leaves_steady_and_fails_periodic``).
   * - L4
     - medium
     - A slip in the conversion from dBm to source amplitude (sqrt(2 x 50 x P) for sqrt(8 x 50 x P)) runs every bench 6 dB under the rating while the benches agree with each other.
     - A hand-worked test of the conversion (0 dBm from 50 ohm is 0.632 V open-circuit and 1.00 mW into a matched load). The stress measure gets peaks of both signs and a 1.61 V case.
     - ``test_zero_dbm_from_fifty_ohm_by_hand`` in ``tests/test_measure.py`` (0.6325 V and 1.00 mW), and ``test_stress_just_past_the_model_limit`` (1.61 V against 1.6 V) and ``test_stress_keeps_the_sign_of_a_negative_peak``. The stress bench's post script prints 1.61 V for a peak of either sign (``test_stress_just_past_the_row_in_both_signs`` in ``tests/test_stress.py``).
   * - L5
     - medium
     - At 1200 um with 5 um fingers (240), one dropped finger is -0.42 %, inside signoff's 1 % width match, so the lvs fault entry escapes.
     - A 'tool:' pending row for the lvs entry once the count passes 100, and a second fault entry that runs our own finger count. No finger width is changed to keep the count low.
     - The sized devices have 240 fingers. ``pa_cell:faults:finger_dropped`` is a 'tool:' row on ``signoff/pending``, and the fault ``finger_dropped_count`` runs ``make check-fingers`` on the same patch (``tests/test_fingers.py``).

Review of the first cells and the combiner maths
------------------------------------------------

A new user's run of the first cells and the combiner maths, and a random mutation draw over the project's own checks (one code token changed at a time, the whole suite run after each), found these. Each mutation below was applied again after the repair, and the named test failed on it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - U1
     - medium
     - The ideal-switch deck carried its wrong circuit as a product switch (``.param lag_inductive`` and an ``.if``), and the module ran it with ``inductive=True``.
     - The deck and the module hold the correct combiner only. ``tests/faults/combiner_lag_inductive.patch`` plants the inductor's sign in a copy of the deck.
     - ``test_product_deck_holds_the_correct_combiner_only`` and ``test_lagging_path_given_inductor_sign_misses_backoff`` in ``tests/test_ideal_switch.py``.
   * - U2
     - medium
     - The installed ``phoutphase`` command pointed at a module that did not exist and ended in ModuleNotFoundError.
     - ``src/phoutphase/cli.py`` with the subcommands combiner-report, ideal-switch, params, layout, extract and check-guard, which the Makefile calls.
     - ``tests/test_cli.py`` runs the installed entry point, ``--help`` of every subcommand and the params subcommand.
   * - U3
     - medium
     - ``simulate.run`` had no guard against a hung ngspice.
     - A guard of 900 s ends the process group and fails the run, naming the deck and its folder. It bounds no analysis.
     - ``test_runner_stops_a_hung_run`` runs a control loop that never ends under a 2 s guard.
   * - U4
     - low
     - A sweep with a repeated angle was accepted (``np.diff(theta) <= 0`` to ``< 0`` survived).
     - None needed in the product. The case was missing.
     - ``test_repeated_angle_fails`` in ``tests/test_measure.py``.
   * - U5
     - low
     - No record started after time zero (``time[-1] - time[0]`` to ``+`` survived).
     - None needed in the product. The case was missing.
     - ``test_record_starting_late_is_measured_from_its_start``, 15 cycles from 5 ns, asked for 15 and for 16.
   * - U6
     - low
     - No back-off walk reached the end of the sweep without a crossing (``index + step < theta.size`` to ``<=`` survived).
     - None needed in the product. The case was missing.
     - ``test_walk_to_the_end_of_a_falling_sweep_without_crossing_fails``, with -5.9 dB and -6.0 dB at the last angle.
   * - U7
     - low
     - No ring hole held the stack's corners in its box while part of the stack lay outside it (``and`` to ``or`` in ``encloses`` survived).
     - None needed in the product. The case was missing.
     - ``test_hole_box_alone_does_not_enclose`` in ``tests/test_guard.py``, an L-shaped hole.
   * - U8
     - low
     - No tap touched a device (``(activ - nwell) - taps`` to ``+ taps`` survived).
     - None needed in the product. The case was missing.
     - ``test_ring_that_touches_the_devices_passes``, a ring whose inner edge abuts both devices' Activ.
   * - U9
     - low
     - The extraction's total capacitance was never held against a sum (``inductors + wiring`` to ``-`` survived). A second weakness showed while writing the case: ``pytest.approx`` keeps an absolute tolerance of 1e-12 unless told otherwise, so a comparison of femtofarads or picoseconds passed whatever the value.
     - The tests of capacitances, times and steps now set ``abs`` themselves.
     - ``test_reported_total_is_the_sum_of_every_capacitor`` in ``tests/test_extract.py``.
   * - U10
     - low
     - No test checked that the ideal-switch comparison reaches 90 deg (``range(1, ANGLES + 1)`` to ``ANGLES - 1`` survived).
     - None needed in the product. The case was missing.
     - ``test_sweep_reaches_ninety_degrees`` in ``tests/test_ideal_switch.py``.

Review of the input and bias networks
-------------------------------------

The sizing added networks that the plan leaves open: the upper gates' bias from an ``rppd`` into two diode-connected devices, the lower gates' replica bias fed into each trap's Ct, the series arm and stabiliser of the input, and the damped VDD decoupling. A review of that change read only the specification, the plan and the change, and worked its cases in its own ngspice deck of the cell with the design file's values, the real bias generator and the rated drive (3.87 dBm) from the operating point, at all six corners with and without 0.5 nH of supply inductance, with ideal inductors at Q = 10. Its decks were not kept in the project, so the figures below stand as that review's and not as project runs.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - B1
     - high
     - Row steady reads 0.25 to 0.75 % at every corner over 60 cycles (ss_cold, theta 60 deg, 0.5 nH: 0.754 %), against 0.2 %. When the drive starts, the upper gates' node falls 44 mV and recovers with 2.1 ns, and vbias falls 30 mV and recovers with 4.6 ns (ss_cold, theta 30 deg). With ideal bias sources the same deck reads 0.002 to 0.041 %.
     - The outphasing benches run 120 cycles. The generator is not scaled, which would cost 1.0 to 1.5 points of drain efficiency at theta = 90 deg.
     - signoff's outphase and gain benches on the PA cell's schematic (run at commit 177da91, ``doc/pa_cell.md``): row steady reads at most 0.182 % over the runs of both benches at the six corners. A run at commit 3621c98 on a 15 deg grid read 0.227 % at ss_cold at 146 deg, and a first version at 60 cycles read 0.42 % at tt. Not yet: the fix (``pa_cell:spec:steady``, ``release1:part:sizing``).
   * - B2
     - medium
     - vbias settles with 5.6 to 8.2 ns at five of six corners (ss_hot 7.9 to 8.2 ns), over the plan's 5 ns. The two lower gates hang on vbias with their Cu, Miller-multiplied, about 45 pF beyond bias.cap and both Ct. The generator's own bench leaves the gates out and reads 3.4 ns at ss_hot.
     - Not taken yet: a lower generator impedance (the scaling by 3 gives 3.6 ns at ss_hot for 1.0 mA more), and the lower stacks with Cu in the generator's bench.
     - Not yet (``release1:part:sizing``).
   * - B3
     - low
     - The upper gates' shared node carries 0.28 to 0.36 V at f0 at theta = 30 deg and rectifies by -22 mV (ss_cold) to -47 mV (ff_cold), which lowers the output there by about 0.3 dB. At the ss corners the node follows vdd more than the threshold (0.87 V per V at ss_cold).
     - Not taken yet: the stack scaled by 4 with 5 pF on the node, which needs B1's longer bench as well.
     - The branch study now simulates the stack itself (``test_upper_gate_from_a_diode_stack`` in ``tests/test_branch.py``), so the rated drive carries this effect. Not yet: the fix.
   * - B4
     - medium
     - The stack's simulated voltage lies up to 36 mV above the sizing's prediction (1.184 V against 1.151 V at ff_cold, 1.113 V against 1.077 V at ff_hot). The prediction takes both diodes from the unit device's curve and leaves out the upper diode's body effect, and the first rated run at 3.87 dBm used the predicted values.
     - The branch study's point now carries the stack as a circuit and not as its predicted voltages, and the design was rated again on it (``doc/sizing.md``). The sizing's prediction still leaves out the body effect.
     - ``test_upper_gate_from_a_diode_stack``; the rated run named in ``doc/sizing.md``.

The review found no fault in the coupling of the two branches through the shared upper node (gate-to-gate 0.374 shared against 0.380 split at 10 GHz), in the supply with 0.5 nH (one resonance at 0.63 to 0.69 GHz, 1.2 to 1.4 ohm at 2.5 GHz), in the start-up from zero (both nodes settle within 50 ns at every corner) or in the bias nodes' levels against the supply. It did not check the project's own benches, the spiral model, row soa under the shifted upper bias, the mu rows, the input match or mismatch.

Review of the outphasing benches
--------------------------------

A reading of the outphase, gain and swing benches against the specification table, with every figure of tt and ss_hot_cap_low recomputed from the run folders of the signoff run at commit e271625 and with further runs of the same decks, found these. It did not check a transient that fails to converge, the other four corners or the extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - O1
     - medium
     - The periodic figure took in the last sample, which ngspice reaches with a shortened step (0.72 ps for 1 ps) and writes wrongly. In 10 of the 44 runs at tt the greatest abs(v(t) - v(t - T)) lay there, and a deck with the same steady state but its peak rotated to 0 deg read 0.184 % where it should read 0.075 %.
     - The last sample is left out, as in the FFT.
     - ``test_last_sample_is_left_out_of_periodic`` in ``tests/test_outphase.py``.
   * - O2
     - medium
     - At a fixed 1 ps step the output read 0.13 to 0.22 dB below 0.5, 0.25 and 0.125 ps (tt, theta 90 deg: 11.361 against 11.464, 11.514 and 11.489 dBm), the gain read 0.08 dB high at tt and one gate-drain voltage of the swing bench 1.7 to 2.8 % low. Steps of 0.5 ps and finer agree within about 0.06 dB.
     - The benches run at 0.5 ps.
     - ``test_bench_step_within_a_tenth_of_a_db_of_a_finer_one`` in ``tests/test_outphase.py`` (the bench's step against 0.25 ps at theta 90 deg at tt).
   * - O3
     - medium
     - Row steady reads the outphase bench only, so the gain bench's runs at lowered drive, which feed row gain, were bound by nothing (0.130 % at ss_hot_cap_low against 0.121 % for the row).
     - The project's stretch rows steady_gain and periodic_gain print the gain bench's figures, and goals bound both to 0.2 %.
     - ``signoff/pa_cell.toml``; the signoff run named in ``doc/pa_cell.md``.
   * - O4
     - low
     - The two back-off crossings at tt with 0.5 nH lay 50.91 and 51.57 deg from theta_max, 0.66 deg apart, less than the 3.75 deg last step of the peak search, so which one was first was not determined.
     - Crossings whose distances from theta_max differ by no more than the peak search's last step count as equally near, and the one of lower efficiency is taken. The step is 5 deg since the sweep went to a 20 deg grid for CI time.
     - ``test_crossings_within_the_tie_give_the_lower_efficiency`` and ``test_crossing_just_past_the_tie_is_the_nearer`` in ``tests/test_measure.py``.
   * - O5
     - low
     - The swing bench refines only the angle of the greatest stress, so the other devices' figures come from the 15 deg grid (tt: lead upper ds 1.3541 V printed, 1.3566 V at 162 to 168 deg).
     - None here. The swing bench feeds no row, and row soa's own stress bench refines every device.
     - In part. The stress bench refines the peaks of the worst terminal voltage only, so each device's figure is the greatest over the runs taken. At tt with the 0.5 nH lead those lay up to 8.7 mV below a sweep in 5 deg steps (lead lower ds, whose peak lies at 0 deg), while that case's greatest voltage lay 0.3 mV above it (``doc/pa_cell.md``).
   * - O6
     - low
     - ``doc/pa_cell.md`` said that the output after 120 cycles lies 0.02 dB below its value after 300 cycles. That holds at tt; at ss_hot_cap_low it lies 0.062 dB below (8.343 against 8.405 dBm).
     - The settling section gives both corners.
     - ``doc/pa_cell.md``.
   * - O7
     - low
     - A crossing reached by wrapping past 0 or 180 deg was printed as a negative angle in the post script's note line (-52.584 deg for 127.416 deg).
     - The note folds the angle into one period, as the figure does.
     - ``src/phoutphase/outphase.py``, read only.

Review of the third change: branch outcome, spiral Q and optimiser
------------------------------------------------------------------

One reviewer read the requirements, the lock and the plan as changed after the branch study and the PA cell's schematic (de_6db recorded as out of reach, the spirals' outer size bounded by the area row, staged optimiser trials, pinned dependencies, a measured CI budget). All five findings were taken.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - high
     - The lock's ``out_of_reach`` on de_6db held five sentences. signoff reads each entry as a file of the project and needs three that exist and differ, so with a laid-out cell the row would end as "there is no file Branch study, attempt 1 ...", and it could never stand at a release.
     - The locked row names the four attempt records under ``doc/branch_study/``, and the sentences went to the row's ``about``. The project's copy of the lock was taken again, and ``pa_cell:spec:de_6db`` on ``signoff/pending`` carries the lock's wording.
     - ``signoff lock`` in the work tree (LOCK PASS) and ``signoff validate signoff/pa_cell.toml``. Not yet: signoff reads the records only at a release run, which can't be made while ``signoff/pending`` holds rows.
   * - P2
     - high
     - The rating puts the worst terminal at 1.6 V at 1 dB above the rated drive, within the bisection's 0.03 dB, so soa's margin is about 0 in every trial and a score would rank trials by bisection residue. The stress moved by 23 to 28 mV between the branch bench and the cell's schematic, so extraction can fail soa.
     - Row soa is out of the optimiser's score. It is the rating's constraint, rated to 1.55 V at 1 dB above the drive, which keeps 50 mV for extraction.
     - ``phoutphase optimise`` rates every trial to 1.55 V at 1 dB above its drive at ff_cold and ff_hot, with both supply leads, and row soa is not in its objective (``doc/optimiser.md``, Rating). ``test_rating_takes_the_greater_of_two_unequal_peaks_in_both_orders``, ``test_a_far_peak_that_overtakes_at_the_rated_drive_is_caught`` and the other rating cases in ``tests/test_optimise.py`` hold the search to the limit on a circuit of formulae. On the seed the rating read 1.5704 V at ff_cold and 1.5787 V at ff_hot 1 dB above 4.24 dBm, where the stress bench reads 1.572 and 1.577 V, and it rated the seed 3.08 dBm. ``phoutphase optimise --check-rating`` rated the seed and the two trials farthest from it at all six corners (``doc/optimiser.md``). Not yet: the stress bench on the extracted cell (``pa_cell:spec:soa``). The branch study's own rating still rates to the model limit of 1.6 V (``MODEL_LIMIT_V`` in ``src/phoutphase/branch.py``).
   * - P3
     - high
     - A tie-break on de_6db never acts on a float score, and the tanks' tuning angle trades de_6db away for peak DE (attempt 3: +0.17 points of peak DE, -1.1 points at the nearer crossing at ss_hot).
     - de_6db's worst-corner figure is a constraint, no lower than the seed's.
     - ``phoutphase optimise`` sets the constraint de_6db on every completed trial with ``trial.set_constraint``, (seed - trial) / 18 %, after the seed has run alone, and a study keeps the seed's figure (``test_seed_that_fails_a_row_still_completes`` in ``tests/test_optimise_study.py`` holds the seed's constraint at 0; ``doc/optimiser.md``, Objective and constraints). Not yet: the study's table of trials against the seed, which the next step's study of 100 trials gives.
   * - P4
     - medium
     - The budget counted on 60 cycles once the bias settles within 5 ns, but at tt the bias settles with about 4 ns and row steady reads 0.35 % at 60 cycles. The listed stage times added to 40.7 min, not 37, and the stress bench at 0.25 deg refinement takes about 10 min, not part of 5.
     - The budget is stated at 120 cycles from run counts. The benches drop to fewer cycles only after every corner shows row steady met with a bias that settles in about 2 ns. Each closing note states its stage times.
     - The outphase, gain and stress decks run 120 cycles (``set cycles = 120`` in ``benches/outphase/sweep.ctl`` and ``benches/outphase/stress.ctl``, ``doc/pa_cell.md``). The stress bench at 0.25 deg takes 317 to 347 s a corner on one core (``doc/pa_cell.md``). The stage times of each CI run are in the closing notes.
   * - P5
     - high
     - A staged trial of about 60 runs of 1.3 s took the branch bench's 40-cycle run, but the cell's schematic takes 3.5 s a run and the branch study's rating about 350 runs a corner, so 200 trials were 2.5 to 19 hours. A fixed "wide miss" prune at the slow corners prunes the seed's whole neighbourhood, since the seed misses de_peak by 7.7 points, and leaves no completed trial.
     - Each stage has a cap on its runs and the budget is stated from the caps. Trials may use a shorter record whose error against the signoff bench is measured on the seed. The prune is relative (below the median at the stage), and the seed is enqueued first and never pruned.
     - Each stage of a trial has a cap on its runs, and a trial that would pass one fails (``test_a_stage_past_its_cap_fails``, ``test_rating_runs_stay_within_the_stage_cap``). The trials' shorter record and its error against the signoff record on the seed, the timed trial and the budget from the caps are in ``doc/optimiser.md``. The prune is optuna's ``MedianPruner`` on the screen's least margin after four completed trials, and the seed is enqueued first and never pruned (``test_the_seed_is_never_pruned``, ``test_pruner_holds_the_median_of_completed_trials``). ``test_seed_that_fails_a_row_still_completes`` runs the CI case, four trials at tt, whose seed misses rows and completes with a negative margin.

Review of the branch study, networks, spiral model and PA schematic
-------------------------------------------------------------------

A new user's ``.ci/run`` on a fresh clone of main at commit 883a3d5, with an empty HOME on 2 cores, and a random mutation draw over the project's own checks (one code token changed at a time, the whole suite run after each, seed 20261220) found these. The draw caught 16 of 24 mutations. Of its eight survivors, five changed only a log flag, a dataclass's frozen flag, template whitespace or a tolerance's equality and were not counted. Each of the other three was applied again after its case was written, and the named test failed on it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - C1
     - high
     - ``test_equally_near_crossings_give_the_lower_efficiency[0.1-0.3-0.1]`` failed on a fresh install (numpy 2.4.6, scipy 1.17.1). The two crossings came out 20 + 3.6e-15 deg and 20 deg from the peak, so ``first_crossing`` with no tie took the nearer one by rounding and returned 0.3 instead of 0.1, and ``.ci/run`` stopped in pytest. The case passed on the machine that landed it and on the one where it was repaired, so the outcome hung on the last bit of the arithmetic.
     - Distances from the peak that agree within ``measure.SAME_ANGLE_DEG`` (1e-6 deg) are always a tie, on top of the outphase bench's 5 deg tie (``CROSSING_TIE_DEG``). The failing case is kept as it was.
     - ``test_distances_a_few_ulps_apart_are_a_tie`` (the 3.6e-15 deg case itself, in both orders; it fails without the tolerance) and ``test_distances_just_past_the_same_angle_tolerance_are_not_a_tie`` (1.5e-6 deg past, with no tie and with 5 deg, both orders) in ``tests/test_measure.py``.
   * - C2
     - high
     - ``pyproject.toml`` named its packages without versions, so each fresh machine installed the newest of each, and the editable install fetched the newest setuptools for its isolated build.
     - ``constraints.txt`` gives the exact version of every distribution in ``.venv``, pip, setuptools and wheel included. ``make venv`` installs with it and builds the project without isolation. The README says how a version is changed.
     - ``test_every_installed_distribution_is_pinned`` in ``tests/test_constraints.py``, with cases of a version apart in both directions, an unpinned distribution, a pin not installed and garbled lines.
   * - C3
     - medium
     - The project's copy of the lock predated the change of P1, so ``signoff lock`` failed in the work tree.
     - The lock was copied again, and the de_6db row of ``signoff/pending`` took the lock's wording.
     - ``signoff lock`` in the work tree (LOCK PASS).
   * - C4
     - low
     - ``bias.py`` and ``sizing.py`` imported each other: the sizing took the bias generator from bias, and bias took the spec reader, the error and the kit's passives from sizing.
     - The design intent, the locked rows the sizing answers to, the kit's passives and ``SizingError`` moved to ``src/phoutphase/inputs.py``, below both. The sizing now imports bias at its top.
     - ``test_package_imports_read_one_way`` and ``test_sizing_takes_its_inputs_from_below`` in ``tests/test_imports.py``; the graph of the commit before the repair gives the circle bias, sizing, bias.
   * - C5
     - low
     - ``expected > 0`` to ``expected >= 0`` in ``measure.db_difference`` survived: no test gave a zero reference power.
     - None needed in the product. The case was missing.
     - ``test_power_difference_needs_positive_powers`` in ``tests/test_measure.py``, with zero and negative powers on either side.
   * - C6
     - low
     - ``kit = kit or kit_values()`` to ``kit and kit_values()`` in ``spiral.mutual_h`` survived: no test took the kit's default values there.
     - None needed in the product. The case was missing.
     - ``test_mutual_takes_the_kit_by_default`` in ``tests/test_spiral.py``.
   * - C7
     - low
     - ``frequency.size < 2`` to ``<= 2`` in the trap's resonance finder survived: no test held the shortest sweep that the finder accepts.
     - None needed in the product. The case was missing.
     - ``test_shortest_sweep_is_two_frequencies`` in ``tests/test_trap.py`` (two frequencies, and one, which fails).

Review of the S-parameter and stress benches
--------------------------------------------

Building the two benches and running them at the six locked corners on the PA cell's schematic found these.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - medium
     - The stress bench read the four stack devices only, where row soa bounds every MOS device. The three diode-connected devices of ``pa_bias`` went unread.
     - The bench writes ``vbias``, ``upper`` and the diode stack's middle node too, and the post script prints the bias devices' figures and takes them into ``vmax_v``. The deck's refinement still ranks the stack devices only, since the bias devices sit far below them.
     - ``test_deck_writes_every_device_node`` and ``test_stress_reading_against_ngspice_meas`` (all 21 device pairs against ngspice's ``meas``) in ``tests/test_stress.py``; the figures in ``doc/pa_cell.md``.
   * - S2
     - low
     - The stress deck ranks runs by values that ngspice substitutes into its variables to six significant digits. At ss_hot without the supply lead two runs 2 uV apart ranked the other way round, and a post script that held the refinement exactly refused the corner.
     - Runs within 2e-5 V of the best count as equal, and a coarse maximum must beat its neighbours and the 10 % line by that much before its refinement is held.
     - ``tests/cases/stress_ss_hot_0nh.txt`` and its case in ``tests/test_stress.py``.
   * - S3
     - medium
     - The least mu of either branch lies at the band's edges (0.1 GHz at five corners, 40.7 GHz at ss_hot), where each two-port is nearly passive and mu tends to 1, and the bias cases move it by less than 0.001. Neither the leading trap resistor replaced by metal nor Lu doubled moves mu_lead at any corner to four figures, and the faulted branch's least within 0.5 to 35 GHz is still 1.08. Review case DR6 expected forced bias to lower mu, which this cell does not show.
     - None in the design, which is not weakened to catch a fault. Both fault entries stay in and are listed misses.
     - Fault entries ``trap_resistor_shorted`` and ``unilateral_inductor_doubled_mu`` in ``signoff/pa_cell.toml``, which run in every CI run; ``pa_cell:faults:trap_resistor_shorted`` and ``pa_cell:faults:unilateral_inductor_doubled_mu`` on ``signoff/pending``.
   * - S4
     - low
     - ``.gitignore`` named ``/.venv/``, which matches a folder only, so a ``.venv`` that is a link to a shared environment showed as untracked and could be committed.
     - ``.gitignore`` names ``/.venv``.
     - ``git status`` in a work tree whose ``.venv`` is a link.

Review of the phase and combiner benches
----------------------------------------

Building the two benches and running them on the PA cell's schematic found these.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - M1
     - medium
     - Stretch row phase_imbalance reads 1.41 deg over the 30 samples at tt, against 1 deg. Nearly all of it comes from the kit's draw of gate length, 2 nm at one sigma for each instance whatever its width or finger count, which moves the 130 nm gate of each 240-finger stack device by 1.5 %. With that draw set to 0 in a scratch copy of the models the sigma was 0.062 deg, and with it alone 1.19 deg.
     - None. The design is not changed for a stretch row, and whether an unscaled 2 nm suits a 240-finger device was not judged. The miss is written with its figure.
     - The phase bench in every CI run (``signoff/pa_cell.toml``); ``doc/pa_cell.md``, section Phase bench.
   * - M2
     - medium
     - A run in which the kit's mismatch is not applied gives the same phase in every sample, and a sigma of 0 would pass the row.
     - A check pair of two 1 um by 1 um devices sits in the testbench beside the cell, and the post script fails a run whose pair reads within 1 uV. Its threshold spread over the samples (4.08 mV) was held against the kit's model by hand (3.9 mV).
     - ``test_short_run_fails_without_mismatch`` in ``tests/test_phase.py``; ``signoff sim ... phase --samples 0`` fails (``doc/pa_cell.md``).
   * - M3
     - low
     - The words of row combiner_loss ("the load's power against the power fed in") can be read as load over input, a negative number of dB that would meet 0.8 dB for any network.
     - The bench prints the power fed in over the load's, positive for a lossy network, and the post script fails where the load takes more than the sources feed in.
     - ``tests/test_combiner_loss.py``; the hand figure at tt (0.391 dB against 0.430 dB simulated, ``doc/pa_cell.md``).
   * - M4
     - high
     - The project's CI at commit ab24a15 failed in the faults check: entries ``combiner_capacitor_sign_loss`` (on stretch row combiner_loss) and ``unilateral_inductor_doubled_psat90`` (on stretch row psat_90) gave "the check judged nothing", because a stretch row gates nothing and so gives the fault run no item to turn. In the same run the combiner bench measured nothing, since its deck never used the corner's vdd.
     - Row psat_90 binds (psat's bound at theta 90 deg alone, which asks no less than psat), and both CI entries run against it: ``combiner_capacitor_sign_psat90`` (-0.19 dBm at ss_hot_cap_low against 8 dBm) and ``unilateral_inductor_doubled_psat90`` (6.98 dBm). The combiner's sources sit at vdd, as the drains do in the cell; the loss is unchanged (0.42967 dB at tt either way).
     - The faults check of every CI run (``signoff/pa_cell.toml``); ``doc/pa_cell.md``, sections Combiner bench and Planted faults.

Building the optimiser
----------------------

Building ``phoutphase optimise`` and running its first studies on the PA cell's schematic found these.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - Q1
     - high
     - In study ``study19`` (12 trials at commit f884dbc), 6 of the 11 trials after the seed were refused by the sizing after their rating, because its Psat prediction at the rated drive lay under row psat and the sizing's 1 dB margin (3.6 to 9.0 dBm after ratings of -6.4 to 1.0 dBm). A refused trial is a failed one, so TPE learned nothing from them.
     - A trial's spec sets ``margin.psat_db = 0``, since its Psat is simulated, and a trial predicted short of row psat itself is pruned with the prediction's margin as its intermediate value. The seed fails there.
     - ``test_a_trial_that_the_sizing_predicts_short_of_psat_is_pruned_with_the_prediction``, ``test_a_seed_that_the_sizing_predicts_short_of_psat_fails`` in ``tests/test_optimise_study.py``; ``test_a_trial_spec_holds_the_psat_prediction_to_the_row_itself`` and ``test_psat_shortfall_just_past_the_row`` in ``tests/test_optimise.py``.
   * - Q2
     - medium
     - With the width knob in steps of 2 fingers, 6 of the 15 trials after the seed of a first study failed in the sizing, because no replica of their finger count settled vbias within 5 ns: the replica must be an even count of whole fingers that divides the lower device.
     - The width moves in steps of 12 fingers, so that a replica of ratio 6 is always an even count. Every count from 204 to 312 sizes with the other knobs at the seed, and 44 of 60 random draws over the seven knobs sized within the area constraint, where 25 did before.
     - ``test_the_sizing_takes_each_knob_at_either_end`` in ``tests/test_optimise.py``; ``python benches/optimise/size_draws.py`` (``doc/optimiser.md``, Knobs).
   * - Q3
     - medium
     - ``--check-rating`` ran the stress bench's control script in a deck netlisted with the outphase bench's search, and the post script refused its points.
     - ``render_netlists`` takes the search by name, as the Makefile's ``SEARCH`` does, and the stress bench's netlist sets the stress search.
     - ``test_stress_netlist_sets_the_stress_search`` and ``test_a_search_that_the_deck_lacks_is_refused`` in ``tests/test_optimise.py``.
   * - Q4
     - high
     - ``--check-rating`` on trial 4 of ``study19`` failed at ss_hot: the rating's secant did not settle in 12 steps, where the binding pair changed 7 dB above the starting drive and the stress rose steeply past it. A corner whose stress levels off under the limit would never settle at all.
     - The secant is bracketed and bisects where it leaves the bracket, takes the largest step where it is flat, stops at a ceiling 12 dB above the starting drive where the corner then binds nothing, and takes up to 20 steps within the stage's cap on runs.
     - ``test_stress_that_levels_off_just_under_or_over_the_limit`` and ``test_an_unbound_corner_never_sets_the_rating_over_a_bound_one`` in ``tests/test_optimise.py``; the ``--check-rating`` run in ``doc/optimiser.md``.
   * - Q5
     - medium
     - The rating's record of 40 cycles at 0.5 ps reads about 2 mV low at ff_cold against the stress bench's 120 cycles. The seed, rated to 1.5494 V at ff_cold 1 dB above 3.08 dBm, reads 1.5514 V there on the stress bench, so 48.6 mV and not 50 mV of row soa are left for extraction.
     - None yet: the rating's window is not moved by the record's error. The stress bench on the adopted design, which runs in every signoff run, gives the margin that is left.
     - ``phoutphase optimise --check-rating`` on ``study19`` (``doc/optimiser.md``, The rating against the stress bench).

Extracted pa_core in the PA cell
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 30 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - X1
     - high
     - With signoff's extracted pa_core in place of its schematic, the cell misses psat at ss_hot, ss_hot_cap_low and ss_cold, and de_peak and gain everywhere.
     - None yet.
     - Not yet: no bench runs it (``signoff/pending``: psat, de_peak, gain).
