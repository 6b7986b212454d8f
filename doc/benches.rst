kohl_rail benches
=================

Every bench is a plain ngspice deck in ``benches/``. Unless a bench says otherwise, it drives
kohl_rail as a unity-gain follower (INM tied to OUT) with INP through 1 kOhm and the full load,
10 kOhm || 10 pF returned to VDD/2. Benches that need a DC operating point (DC, AC, ``op``) hold
the logic's outputs in normal mode at the mid-scale codes with kit cells at transistor level
(``benches/normal_mode.spice``: the ungated DAC at 129, both slices at 64 with their half units
added, the phases and taps low), because ngspice's d_cosim takes part in one transient only.
Benches that set codes themselves drive every line from a source of its own through kit cells
(``benches/code_lines.spice``).
The configuration ``signoff/kohl_rail.toml`` runs them at tt, ss_cold and ff_hot, with every
drawn block extracted.

Whole-amplifier benches
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - bench
     - what it runs
     - what it prints, and what it leaves out
   * - openloop
     - Loop gain of the follower at VDD/2, broken at INM for AC only (DC feedback through a
       large inductor, the test signal through a large capacitor); T = -v(OUT)/v(INM).
     - ``gain_db`` at 10 Hz, ``ugf_mhz``, ``pm_deg``. One common mode (VDD/2).
   * - follower
     - DC sweep of INP from 0.15 V to VDD - 0.15 V in 200 steps.
     - ``error_mv``, the largest \|OUT - INP\|, and the errors at both ends. No mismatch.
   * - gating
     - The follower with the rated load, DC sweep of INP from 0.05 V to VDD - 0.05 V at both
       slices' codes 64 and 80. Reads each pair's tail current (the PMOS tail less MPSW's) and
       every divider device's current by device probes, so it runs on the schematic netlists
       only (``signoff/kohl_rail_float.toml``); then operating points at the two taps.
     - ``track_n``, ``track_p``: the largest gap between a slice's code step (IA - IB at code 80
       less at 64) and its pair's conduction, each over its value at VDD/2; each slice's share
       of its tail where the pair conducts; at the high tap the PMOS pair's share
       (``p_share_high``) and the NMOS slice's and divider's V_DS; at the low tap the NMOS pair's
       share and the PMOS slice's and divider's V_SD; the three units (``un_na``, ``up_na``,
       ``ug_na``) and their spread; the curves go to ``gating.dat``.
   * - float
     - The follower with its load returned to the input, so that the output devices carry only
       their quiescent current; DC sweep of INP from 0.15 V to VDD - 0.15 V, then an operating
       point at VDD/2. Reads M15, M16, M17, M18 and MNO by device probes, so it runs on the
       schematic netlists only (``signoff/kohl_rail_float.toml``).
     - ``iq_cm_ratio`` (largest over smallest quiescent current), ``float_share`` (the smaller of
       M15 and M16 over their sum), the class-AB and floating-source currents over the sweep.
   * - idle
     - Supply current from a transient with the 100 kHz clock running, RST_N low.
     - ``idd_ua``, the mean over 40 to 60 us of the VDD source's current.
   * - psrr
     - 1 V of AC on VDD alone.
     - ``psrr_db`` at 10 Hz.
   * - startup
     - VDD ramped from 0 in ``tramp`` (1 us and 100 us), RST_N held low, INP at VDD/3.
     - ``settle_us``, from VDD reaching 95% to the last time \|OUT - INP\| crosses 5 mV.
   * - system
     - The whole IP with its logic: VDD ramp of 5 us, RST_N released 20 us after VDD reaches
       95%, the search, then the follower at VDD/2, 0.15 V, VDD - 0.15 V and a 0.5 V step.
     - ``error_mv`` (worst of the four levels), ``search_us``, ``code``, ``sat``.
   * - trim
     - The whole IP with its logic, one mismatch sample a run (the row draws the seeds), FULL
       low: the search at VDD/2 after a power-up. VDD rises from 0 in ``tramp`` (1 us) through
       0.5 Ohm, and RST_N rises 20 us after VDD reaches 95% and ``lead`` (200 ns) before a CLK
       fall, so the decisions come as early as the datasheet allows. ``make powerup`` runs it
       at other ramps and clock phases.
     - ``offset_before_mv`` (signed, at code 64 0.25 us before RST_N rises), its magnitude
       ``offset_untrimmed_mv``, and ``offset_mv`` 4.5 us after DONE, 0.5 us before the run
       ends. Both include the follower's gain error at VDD/2, where the load carries no current.
       ``ref_settle_mv``: the ungated DAC's reference NG at the start of the first compare less
       its level at the end, in mV.
   * - fullrange
     - The whole IP with its logic, one mismatch sample a run, FULL high and the rated load: the
       three searches (DN at the high tap, DP at the low tap, DM at VDD/2), then INP at VDD/2,
       0.15 V and VDD - 0.15 V and every step between them (M, L, H, M, H, L, M), 8 us a level.
     - ``error_mv``, the worst static \|OUT - INP\| (VDD/2 5 us after DONE, the other two 8 us
       after their steps); ``step_error_mv``, the worst 2 us after each of the six steps;
       ``search_us``; the slices' codes as applied, DM's code and ``sat``.
   * - sweep
     - The analog core with its lines driven from kit cells (``code_lines.spice``), one mismatch
       sample a run. The codes come from a search in the control block by the RTL's rule and
       arithmetic: for each bit on trial, an operating point in preset with the codes as the RTL
       applies them and the compare's half step dumped, and the bit is cleared when OUT - REF is
       positive (the sign that the compare integrates). DN is searched at the high tap, DP at the
       low tap, DM at VDD/2 (+DM on both slices, 192 - DM on the ungated DAC); then a DC sweep of
       the follower from VDD - 0.15 V down to 0.15 V in 20 mV steps with the codes held. The
       single search (FULL low: the ungated DAC's upper 7 bits, slices at 64) follows, with a
       sweep in 100 mV steps.
     - ``sweep_error_mv`` (the worst \|OUT - INP\| after the full-range search), ``sweep_single_mv``
       (printed beside it, judged by no row), the codes as applied. The decisions are operating points, not
       transients: the compare's dynamics are the fullrange and decision benches' concern.
   * - dmleak
     - The analog core with its lines from ``code_lines.spice``, the follower with the rated load,
       one mismatch sample a run: DN and DP held at 64 and DM at 32 and at 96 as FULL high
       applies it (slices at 64 + m, ungated DAC at 128 - m); operating points at the high tap,
       the low tap and VDD/2.
     - ``dmleak``, the larger of ``dmleak_high`` and ``dmleak_low`` (the change of OUT - INP at
       a tap over its change at VDD/2), and the three changes in mV.
   * - gain2
     - The whole IP with its logic at a non-inverting gain of 2 (10 kOhm from OUT to INM,
       10 kOhm from INM to VDD/2) and the full load. After DONE, INP steps 0.2 V above VDD/2;
       then RST_N falls and rises again, and the second search is cut by RST_N falling during
       its entry preset.
     - ``error_mv``, the larger of \|OUT - VDD/2 - 2 (INP - VDD/2)\| at 140 us (after DONE) and
       at 184 us (after the reset); ``in_preset`` confirms that PRESET was high when RST_N fell;
       ``overlap_ns`` is the time from MIDON rising to LOOP falling at the first change from
       preset to compare (make before break).
       No mismatch.

Trim path benches
-----------------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - bench
     - what it runs
     - what it prints, and what it leaves out
   * - dac
     - The analog core without the logic cell, in normal mode, lines from ``code_lines.spice``:
       FULL low's 7-bit code c on the ungated DAC's bits 7 to 1 with bit 0 high (U = 2c + 1);
       operating points at c = 0, 63, 64, 65 and 127.
     - Offsets at each code, ``step_mv`` = \|os65 - os63\|/2, ``step_mid_mv``, ``range_mv`` (the
       smaller end of the range from code 64). The compare-phase half step, DNL over all codes
       and the search itself are not run here.
   * - decision
     - The analog leaves wired as in the core, with a residual source in the GP line. First the
       balance: the compare configuration held static and the residual swept by ``dc`` in four
       stages down to 3 uV steps. Then, at each skew of the phase lines (the rising line 10 ns
       and 2 ns after the falling one, and 2 ns and 10 ns before it), one transient of 8 cases:
       3 us of follower with OUT near a rail, 5 us preset (a decision's), 5 us compare, then CLK rises and
       the kit flip-flop samples DEC. Residuals are +0.1, -0.1, +0.05 and -0.05 mV, each from
       the low rail and then the high rail. The ungated DAC's bit 0 follows COMPARE (FULL low's
       half step), the slices sit at 64. The same 8 cases at each tap, with the balance found
       again there and the phase lines 2 ns apart, are the bench decision_taps.
     - ``vres0_mv`` (the balance at VDD/2), ``wrong`` (wrong decisions of the 32),
       ``move_min_mv`` (the smallest OUT move over a compare). Each case is echoed to the log. No mismatch, no
       device noise; the logic is not run (the bench drives the mode lines itself).

Model, drift and logic benches
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - bench
     - what it runs
     - what it prints, and what it leaves out
   * - drift
     - The whole core as a follower with its load returned to the input. The search runs in the
       control block by the RTL's rule on FULL low's code (the ungated DAC's bits 7 to 1, bit 0
       its half step): for each bit on trial, one transient of 5 us preset and 5 us compare with
       the compare's half step, and the bit is cleared when OUT rose. The
       final code is then held in normal mode, the temperature stepped from -40 to 85 C
       (operating points), and the common mode swept from 0.15 V to VDD - 0.15 V at 27 C.
     - ``code``, ``offset_trimmed_mv`` at 27 C, ``offset_drift_mv`` (the largest change from
       it), ``offset_cm_worst_mv``; the common-mode curve goes to ``offset_cm.txt`` in the run
       folder. Runs at tt with 16 samples; the RTL itself is not run.
   * - model
     - A command bench (``benches/model.py``): the whole core's operating point as a follower at
       VDD/2, then block benches at it (``benches/model/``: input_pairs with its slices, summing_stage
       with the floating sources, the pairs, the dividers and the ungated DAC as its loads,
       output_stage, and dac_units, the unit of each slice at its tap and of the ungated DAC at
       VDD/2, each from its code swept end to end), the fit (``scripts/kohl_rail_fit.py``), the
       model's 0.5 V follower step and its open-loop gain in Icarus, and the openloop deck on
       the transistors.
     - ``settle_ns``, ``ugf_error_pct``, ``model_ugf_mhz``, ``transistor_ugf_mhz`` and every
       fitted parameter (``fit_*``). The transistors' unity-gain frequency never feeds the fit.
   * - logic
     - A command bench (``benches/logic.sh``): the self-checking testbench of the RTL around the
       model (1055 cases in four groups: FULL low's boundaries, ranges and resets, FULL high's
       searches with an ideal comparator and through the model, DM of either sign, clamped sums,
       FULL read only at e0, resets in every search, and a check that no code line changes
       twice at one instant; the model at a 2 ns step with some cases also at its own 0.2 ns,
       design-notes D16), then the reset test on the RTL and on the netlist that
       ``flow/run_flow.sh synth`` makes, with the kit's cell models. The groups run cheapest
       first (FULL high's searches, then the resets, then FULL low's 278 searches through the
       model, three quarters of the time); a group with failed checks ends the searches, and
       the bench names the groups that it did not run. The three logic faults fail in the
       first group.
     - ``failures``, ``unknown_outputs``. One run, no corner.
   * - flow
     - A command bench (``benches/flow.sh``): ``flow/run_flow.sh route``, the stock flow to a
       routed block, then one timing session at the slow and fast Liberty corners.
     - ``setup_slack_ns``, ``hold_slack_ns``, ``violations``. One run, no corner.
   * - datasheet decks
     - ``benches/datasheet/``: gain_phase, follower_error, step, supply_cm and search write their
       curves with ``wrdata`` for ``make datasheet`` (signoff/datasheet/kohl_rail_datasheet.toml,
       outside CI, extracted blocks); scripts/plot_datasheet.py draws them.
     - Figures for comparison only (loop gain, margins, settling); they gate nothing.
   * - noise
     - ``benches/datasheet/noise.sp``: the follower at VDD/2, ``.noise`` from 100 Hz to 100 MHz,
       weighted as one 5 us compare integrates the input (same configuration, outside CI).
     - ``en_1k_nv``, ``en_100k_nv``, ``decision_noise_uv`` (an estimate: transients have no
       device noise).

Block benches (configurations of kind analog)
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - bench
     - what it runs and prints
   * - input_pairs_gm
     - Both pairs at VDD/2, tails from ideal 2 uA into diodes of the bias cell's sizes, MPSW's
       gate from an ideal 1 uA into a diode of MC2's size, folding nodes held by sources.
       ``gm_sum_us``, the NMOS plus the PMOS pair's gm.
   * - summing_stage_rout
     - The summing stage with ideal bias and folding currents. Its output resistance at NC
       and ND together.
   * - floating_sources_ifloat
     - The floating source and class-AB control with the bias cell's schematic at the same
       corner making VPF, VNF, VPAB, VNAB, VCP and VCN, and the folding nodes' currents mirrored
       from its VBN and VBP as the pairs and DACs draw them at VDD/2. ``ifloat_ua``, the current
       into NA.

What each bench costs
---------------------

The figures below are from one clean-clone ``.ci/run`` of commit bc5e194 on 2026-12-25 on this
machine (8 cores): 1586 s of wall time and 137.4 CPU-minutes (user and system time of every
process it started, from the run's own time line), so a 2-core machine needs about 69 minutes.
The ngspice figures are the user and system time of each ngspice run of that CI, summed per
bench (124.9 CPU-minutes in all); the command benches' figures are their wall times in the same
run, one thread each. The rest (about 5 CPU-minutes) is ``make all``, extraction, DRC and LVS of
the drawn blocks, the synthesis for the reset test and the unit tests. Runs of one configuration
go side by side, so a bench's wall time is about its longest single run.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 14 34

   * - bench (configuration)
     - runs
     - CPU-minutes
     - longest run
     - note
   * - fullrange (kohl_rail)
     - 24
     - 31.4
     - 87 s
     - 293 us of the whole IP with its logic, 200 ns largest step (D28)
   * - trim (kohl_rail)
     - 48
     - 21.8
     - 32 s
     - 90.5 us of the whole IP with its logic
   * - sweep (kohl_rail)
     - 24
     - 18.0
     - 71 s
     - 28 operating points and two DC sweeps (92 points), each by gmin stepping (D30)
   * - gating (kohl_rail_float)
     - 3, and 3 for the slice fault
     - 9.7 and 9.8
     - 313 s
     - two DC sweeps of 201 points and three operating points; the longest single runs of CI
   * - drift (kohl_rail)
     - 16
     - 8.4
     - 37 s
     - eight 10 us transients and a DC sweep
   * - decision (kohl_rail)
     - 3
     - 6.8
     - 145 s
     - four 112 us transients and the balance by DC sweeps
   * - decision_taps (kohl_rail)
     - 3
     - 5.0
     - 108 s
     - the balance at each tap and two transients
   * - logic (kohl_rail)
     - 1, and 3 for the logic faults
     - 4.0 and 1.8
     - 240 s
     - Icarus; the faults stop after the first group (about 35 s each)
   * - flow (kohl_rail)
     - 1
     - about 2.7
     - 160 s
     - the OpenROAD flow to a routed block
   * - model (kohl_rail)
     - 3, and 3 for the Miller fault
     - about 1 and 3
     - 21 s and 84 s
     - block decks in ngspice (0.2 CPU-minutes), the fit and the model in Icarus
   * - startup, follower, gain2, system (kohl_rail)
     - 6, 3, 3 and 3; 3 of gain2 for the interlock fault
     - 2.0, 2.0, 2.0, 1.9 and 1.9
     - 59 s
     - single transients or sweeps without mismatch
   * - float (kohl_rail_float), dmleak, idle, dac, openloop, psrr (kohl_rail)
     - 3, 27, 1, 3, 3, 3
     - 1.6, 1.4, 0.3, 0.2, 0.1, 0.0
     - 62 s
     - DC sweeps and operating points, the idle transient, AC analyses
   * - input_pairs, summing_stage, floating_sources
     - 3 each
     - below 0.1
     - 4 s
     - DRC, LVS, extraction and one short bench

The same CI on commit 34c3ae1 (D28 in, before D29, D30, the model's 0.2 ns step, the unity-gain
search by regula falsi and the logic bench's order) took 2225 s and 173 CPU-minutes; the gating
runs and the Miller fault's model runs were then the longest (341 s and 8.5 minutes).
