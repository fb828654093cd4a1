Design review findings
======================

The findings below come from two readings of the plan, both made before any circuit was simulated. The design review worked ordinary operation, limits and budgets, and a second reading held the plan against the specification. Each finding is kept here as a row with its failing case, its severity, the fix taken into the design, and the test or run that covers it. Where that test or run does not exist yet, the row says so and the item stays on ``signoff/pending``.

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
     - Each branch is a stack of two ``sg13_lv_nmos`` with the upper gate on a capacitor (cell ``pa_core``). Row soa holds every gate-source, gate-drain and drain-source voltage to 1.6 V at full drive.
     - Not yet: the stress bench and row soa do not exist (``pa_cell:spec:soa``).
   * - DR2
     - high
     - With no gate resistance in either netlist the first-cut branch had mu of -0.6 to -0.95 near 12 to 14 GHz. The trap acts only near 2.5 GHz.
     - A drawn stabiliser above the band, sized by the tool. No credit is taken for resistance that neither netlist holds.
     - Not yet: the S-parameter bench, rows mu_lead and mu_lag (``pa_cell:spec:mu_*``).
   * - DR3
     - high
     - Nine spirals at one diameter with the 30 um keep-out need about 0.95 mm2 in all, over the 0.8 mm2 row.
     - Seven spirals, the trap doubling as the input shunt, outer size near 150 um at most, spacing from computed coupling below 0.02, area computed by the sizing step before layout.
     - Not yet: the sizing test of the area estimate and row area (``release1:part:sizing``, ``pa_cell:spec:area``).
   * - DR4
     - high
     - With the combiner capacitor given the inductor's sign the output goes as cos^2(theta) and vanishes at 90 deg, where Psat was taken, so the drive search crashes and the fault counts as not caught.
     - Psat and full drive are taken at theta_max, the angle of greatest output, and de_6db at the first crossing from theta_max towards falling output.
     - The ideal-switch comparison with both paths inductive in ``tests/test_ideal_switch.py``, which misses the correct curve by 69.9 points at 6 dB back-off. Not yet: the fault entry on de_6db (``release1:fault:combiner_capacitor_sign``).
   * - DR5
     - high
     - Magic writes one transistor per finger, and an 80-finger branch made one outphasing run 11 s instead of 1.1 s.
     - Our own extraction writes each multi-finger device as one instance with ng.
     - Not yet: the extraction of the PA cell and its test of two transistor instances per branch (``release1:part:extraction``).
   * - DR6
     - medium
     - At quiescent bias, shorting the trap resistor moved mu only from 1.30 to 1.28, so the trap fault was not caught. At 0.6 and 0.75 V of gate bias mu fell to 0.94 and 0.82.
     - mu is the least over frequency and over gate bias from quiescent to 0.3 V above it, forced through the port ``vbias``.
     - Not yet: the S-parameter bench and the trap fault (``release1:fault:trap_resistor_shorted``).
   * - DR7
     - medium
     - A shunt spiral from gate to ground pulls the gate bias to 0 V, and a series capacitor alone can't match 25 - j140 ohm. Operating-point capacitances read low (Cgd 120 fF against 170 fF from ``.ac``).
     - The shunt arm is the trap, with Ct in series, and the series arm is a ``cap_cmim``. Devices are characterised from ``.ac`` Y-parameters.
     - Not yet: the sizing test of the input match against simulated S11 and the characterisation test (``release1:part:sizing``).
   * - DR8
     - medium
     - Under a layout fault only nets labelled in the top cell can be probed, so a bench that reads drain nodes voids every run.
     - Benches aimed at by layout faults read ports only.
     - Not yet: the fault entries on the outphase and S-parameter benches (``pa_cell:faults``).
   * - DR9
     - medium
     - The lock paired capacitor bcs only with -40 C. At 125 C with capacitor bcs the ideal model lost 0.8 dB of Psat and 7 points of de_6db against ss_hot.
     - Corner ss_hot_cap_low is in the lock. A corner study over the 405-point product follows the first sized design.
     - The locked corners in ``signoff/pa_cell.limits.toml``. Not yet: the corner study (``release1:proof:corner_study``).
   * - DR10
     - medium
     - Doubling Lu leaves about half of Cgd unneutralised, and the reference reports 24 % at 6 dB back-off with no unilateralisation, above the 18 % row. The fault may escape or the cell may oscillate and void the run.
     - Each fault patch is run on the schematic benches before its entry is written, and an uncaught fault stays as a listed miss. A non-steady output fails row steady instead of voiding the run.
     - Not yet: the fault pre-runs and row steady (``release1:fault:unilateral_inductor_doubled``, ``pa_cell:spec:steady``).
   * - DR11
     - medium
     - Repeating the full drive search for every mismatch sample and every de_6db fault took 52 to 78 minutes of CI on 2 cores.
     - The phase and stress benches run at the design's drive from ``design/pa_cell.toml``, and sweeps are coarse and then bisected. The stress bench is to find its own corner's full drive instead (second review, case 1).
     - Not yet: the CI time of those benches is not recorded because they do not exist. The CI stage times of the present cells are in each closing note.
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
     - The stress bench finds full drive at its own corner on the extracted netlist with the same code as the outphase bench, then sweeps theta at that drive.
     - Not yet: the stress bench (``pa_cell:spec:soa``).
   * - R2-2
     - medium
     - A series R fixed at its 10 GHz skin-effect value (about 3.4 times DC for 3.0 um TopMetal2, skin depth 0.91 um) is used down to 0.1 GHz. At 2.5 GHz the real figure is about 2.0 times DC, so near the Lu-Cu resonance each spiral carries about 1.7 times its real resistance and mu reads optimistic.
     - The spiral model is an R-L ladder whose resistance rises from the DC value to the skin-effect value, held against hand values at 0.1, 2.5 and 10 GHz.
     - Not yet: the spiral model (``release1:part:spiral_model``).
   * - R2-3
     - high
     - The extracted netlist adds wiring capacitance only. A 200 um by 10 um wire is about 0.16 nH (10 ohm at 10 GHz), which moves the lagging path from -60 to -50 ohm, and 30 pH of source return is 1.9 ohm of degeneration.
     - The PA cell's own extraction adds series R and L of the RF, source and supply wires from the same segment sum as the spirals. Where signoff's match refuses them, the benches also run on that netlist outside signoff and misses are listed.
     - Not yet: the PA cell extraction (``release1:part:extraction``).
   * - R2-4
     - medium
     - No bench gives ``vdd`` a source impedance, so the supply bypass can be removed without any row failing. A 0.5 nH lead with 10 pF of bypass resonates at 2.25 GHz, close to the Lu-Cu resonance.
     - The ports table states the greatest supply inductance allowed. The S-parameter, outphase and stress benches run with it in series with ``vdd`` and without it, and report the worse figure.
     - Not yet: those benches (``release1:part:benches``).
