kohl_rail design review
=======================

This table follows each finding of the design review to its fix and to the row, bench case or run
that covers it. R1 to R9 come from the review of the plan, F1 to F8 from the review of the first
whole circuit, F9 to F11 and G1 to G8 from the review of the built amplifier and of the plan of
its modes (the last table). Severity is the review's: *serious* findings needed a case that fails on the first
circuit (or on the naive repair) and holds on the repair. Unless a figure names another run, the
figures of the first two tables come from ``signoff run signoff/kohl_rail.toml`` at commit ae866c1,
before the full-range trim was built (README.md gives every row's figure for the present build),
with input_pairs, summing_stage and floating_sources extracted from their layouts (C only) and the
other blocks from their schematics. Figures named *first circuit* come from the same benches run on the circuit as it
stood before these repairs (commit 542ed48), on the schematic, and were recorded while the
repairs were made.

The figures in the table are listed in the order tt / ss_cold / ff_hot.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 35 40

   * - #
     - finding
     - fix
     - covered by, and status
   * - R1
     - Miller plates left on a dead VMID in normal mode
     - The compensation is never switched: CC1/RZ1 and CC2/RZ2 tie NC and ND to OUT in every
       mode.
     - openloop and system after the search with TRIM low. Met: system error 0.20 / 0.20 /
       0.34 mV.
   * - R2
     - A sign comparator makes the search truncate
     - The half-step unit is dumped in compare, so each compare tests code - 1/2 and the search
       rounds to nearest (design-notes D5).
     - trim, 16 samples a corner: row offset_trimmed. The logic bench (row logic_bench) runs the
       RTL around the real-number model with offsets 0.1 step either side of each of the 127
       decision levels: 0 failures of 3138 checks.
   * - R3
     - The flip-flop's trip point biases every decision
     - Auto-zeroed kit inverter and a second kit inverter ahead of the flip-flop
       (trim_switches).
     - decision, 8 residual cases at each of four phase skews: project row decision.
   * - R4
     - The phase-margin budget counted one pole
     - See F2.
     - openloop at every corner: rows ugf, phase_margin, pm_margin.
   * - R5
     - Translinear stacks and the PMOS pair lack headroom at ss_cold
     - lvt PMOS pair, output device and P stack with bodies on their sources.
     - openloop and follower at ss_cold; the crossings run (doc/crossings.md): gain at least
       76.4 dB, follower error at most 0.98 mV at the seven crossing corners.
   * - R6
     - Switches near VDD/2 barely conduct at ss_cold
     - lvt transmission gates sized for a pole above 10 times the crossover.
     - openloop through the whole core at ss_cold: ugf row.
   * - R7
     - Trim step and range built on the wrong gm
     - DAC reference from the bias cell's PMOS unit, which tracks the tails; see F3.
     - dac at every corner: project rows dac_step and dac_range; SAT in trim and system.
   * - R8
     - Nothing orders power-up, bias and search
     - RST_N 20 us or more after VDD reaches 95%; a start-up circuit charges the DAC
       reference by the first compare (design-notes D31).
     - trim after a power-up: rows offset_powerup, dac_reference; ``make powerup``; startup.
   * - R9
     - CI time of the mismatch searches
     - Unit sources repeated, one steering pair a bit, only the needed nodes saved.
     - The CI log gives each run's time; the whole of ``.ci/run`` must stay under 30 minutes.

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 17 26 26 26

   * - #
     - finding, severity
     - failing case on the first circuit
     - fix
     - covered by, and figures after the fix
   * - F1
     - The floating source does not set the summing stage's bias. Serious.
     - float bench, first circuit: the output's quiescent current over the input range
       varies by a factor of 1.648 / 1.704 / 1.653 (71.1 to 117.2 uA at tt), and M15 carries
       0.024% / 0.072% / 28.1% of the floating source's current at VDD/2.
     - The upper sources MP5/MP6 are a cascoded mirror fed from the left branch, which carries
       the floating source's current, as the lower mirror already was. Each half of the
       floating source closes its own translinear loop with a stack in the bias cell (MFP1/MFP2
       for MP15, MFN1/MFN2 for MN16).
     - Rows iq_cm_ratio (at most 1.25) and float_share (at least 0.25) in
       signoff/kohl_rail_float.toml, on the schematic because they read device probes:
       ratio 1.175 / 1.122 / 1.217, share 0.483 / 0.438 / 0.489 (``signoff run signoff/kohl_rail_float.toml``, schematic).
   * - F2
     - Phase margin at or under the limit before any layout. Serious.
     - openloop, first circuit: 57.1 / 65.8 / 57.2 deg, and 54.5 deg at ff, -40 C, 1.9 V.
       After F1 and the mirror sizes of F6, with Rz still 1 x 8 um: 62.7 / 66.6 / 57.2 deg
       (openloop by signoff sim, schematic with input_pairs extracted).
     - RZ1/RZ2 raised from 1 x 8 um to 1 x 24 um of res_high_po (about 10 kOhm), which moves
       the left-half-plane zero next to the output pole; output devices lengthened to
       L = 1.2 um (W 112 and 76.8 um) for F1's quiescent-current row.
     - Project row pm_margin (at least 58 deg, drawn blocks extracted) and the locked rows:
       71.0 / 77.6 / 62.8 deg, ugf 13.1 / 9.91 / 16.7 MHz. At the seven crossing corners (``make
       crossings``, schematic, doc/crossings.md) the margin is at least 65.3 deg (ss, -40 C,
       1.7 V, passives low), and every other crossing row holds.
   * - F3
     - Trim step over its budget at ff_hot. Moderate.
     - dac, first circuit: 0.434 / 0.366 / 0.508 mV a step against 0.48.
     - The step's spread over the corners (gm/Id falls as 1/T) is kept, and the unit is placed
       in the window between the range bound (20 mV from code 64 needs at least 0.317 mV) and
       0.48 mV: MDAC from W 4 to 3.6 um. The gm-replica unit was not built, because the fixed
       voltage it needs would come from VDD (9% over the supply range) or from the bias cell
       (proportional to temperature), and either brings the spread back.
     - Project rows dac_step and dac_range: step 0.401 / 0.342 / 0.461 mV, range 25.7 / 21.9 / 29.6 mV.
   * - F4
     - The decision depends on the order of the phase edges. Serious.
     - decision with the phase lines skewed, first circuit at ff_hot: 2 wrong of 32, both with the rising line 10 ns late; the smallest OUT move over a compare was 5.5 mV (the same deck on the repaired circuit with trim_switches as of commit 542ed48).
     - Make before break inside trim_switches, in kit cells: the loop switch's enable is
       TRIM and (PRESET or not MIDON), the VMID switch's enable TRIM and (COMPARE or not LOOP),
       so each switch of GM stays on until the other has turned on (x3 to x6, o21ai_1 and
       inv_1). The decision bench and every bench that drives the core's phases include them.
     - decision bench at gaps of 10 and 2 ns and overlaps of 2 and 10 ns, 8 cases each, every
       corner: project row decision, 0 wrong of 32 at each corner; the smallest move at ff_hot
       is 24.3 mV. The gain2 bench prints the overlap at the first change from preset to
       compare, MIDON rising to LOOP falling: 0.78 / 0.95 / 0.84 ns (signoff sim, schematic
       with the three core blocks extracted).
   * - F5
     - An interlock for F4 can leave the loop closed in normal mode. Serious.
     - gain2 on the naive interlock (the loop switch waits for the VMID switch, TRIM left out;
       signoff sim, schematic):
       179.4 mV after DONE and 178.9 mV after the reset at tt (OUT follows INP). Driving the loop switch
       from PRESET alone, as trim_switches of commit 542ed48 does, gives 0.18 and 0.62 mV at tt,
       but that circuit fails F4.
     - TRIM gates both enables, so leaving trim opens the loop switch whatever the other
       switch does.
     - Project row gain2_error (at most 2 mV) on the gain2 bench, every corner: 0.618 / 0.518 / 0.493 mV.
       The naive interlock is the planted fault tests/faults/loop_interlock.patch, which the
       row catches.
   * - F6
     - Mirrors sized for equal density with the output devices would double the untrimmed
       offset. Serious.
     - Hand estimate in the review; the first circuit measured 4.1 to 4.3 mV sigma over 64
       samples.
     - Mirrors sized for matching: MP5/MP6 80/2 um, MN9/MN10 12/2 um; each half of the floating
       source has its own stack.
     - Project row untrimmed_spread: 3 sigma of the signed untrimmed offset over the 16
       samples at most 15 mV at every corner: mean - 3 sigma -6.27 / -6.68 / -6.05 mV, mean + 3 sigma 6.14 / 6.30 / 5.90 mV (sigma about 2.1 mV). Gain at least 75 dB (README target):
       81.6 / 77.8 / 77.6 dB.
   * - F7
     - The trim holds only at VDD/2. Moderate.
     - The review's run: -11.4 to 9.3 mV at 0.15 V after the search, against 0.18 mV at VDD/2.
     - None inside the specification: one code trims the sum of both pairs' offsets.
     - The drift bench's common-mode sweep with the code held (worst of 16 samples at tt,
       8.4 mV), the datasheet's offset-over-common-mode curve and its error budget.
   * - F8
     - Out of the datasheet's order, the search ends on a wrong code silently. Moderate.
     - The review's run: a 1 ms supply ramp with RST_N tied to VDD ends at code 96, 14.5 mV,
       SAT low.
     - None inside the specification: the order of RST_N and VDD is a condition of use.
     - The datasheet's operating conditions, which state the order and what happens outside it.

Review of the built amplifier
-----------------------------

The findings on the amplifier as it stood when every row of the specification was met (F9 to F11),
and on the plan of the full-range trim (G1 to G7; G5 and G8 belong to the power-down mode, which
is not built yet). Figures come from the clean-clone ``.ci/run`` of 2026-12-25 (full-range rows,
8 samples a corner, 5 at ff_hot) and from ``signoff sim`` runs of the final circuit on the same
day (float, gating and sweep rows), all on the schematic of the DACs.

.. list-table::
   :header-rows: 1
   :widths: 5 17 26 26 26

   * - #
     - finding, severity
     - failing case
     - fix
     - covered by, and figures after the fix
   * - F9
     - The floating source's own row stood on ideal currents sized for tt. Moderate.
     - floating_sources bench with fixed 4, 3.5, 9.8, 5.6 and 1 uA sources: 8.01 / 7.40 /
       8.35 uA, against 7.94 / 5.04 / 11.4 uA in the whole amplifier.
     - The bench includes the bias cell's schematic and takes every bias and folding-node
       current from it at the same corner; the row's window (4.4 to 13.3 uA) comes from the
       8 uA budget over the bias current's span of 0.65 to 1.45 times tt, widened by 15%.
     - Row ifloat in signoff/floating_sources.toml (floating_sources extracted): 7.95 / 5.10 / 11.40 uA.
       In the whole amplifier (float bench, schematic): 7.69 / 4.78 / 11.13 uA.
   * - F10
     - The error budget counted half the DAC's nonlinearity. Moderate.
     - The half-step unit shifts each decision by half the mean step, not half the local step.
     - The budget line is s/2 + DNL, in steps and in mV at the corner where the step is largest
       (doc/datasheet.rst, error budget).
     - The datasheet's error budget.
   * - F11
     - Sixteen samples understated the spread of the untrimmed offset. Moderate.
     - 64 samples in the review's run: 3 sigma of 9.75 / 9.91 / 9.50 mV against about 6.3 mV
       from 16.
     - ``make datasheet`` runs the trim bench on 64 samples a corner for the datasheet's
       distribution; the 16-sample rows of CI stay.
     - The 64-sample run has not been made for this build (about 285 CPU-minutes for the trim
       and full-range curves together): signoff/pending, datasheet_runs. The datasheet still shows
       the earlier 16-sample picture, and says so.
   * - G1
     - A two-point trim of each pair leaves the summing stage's own error twice at VDD/2.
       Serious.
     - The naive design, DM with no gating (tests/faults/dm_ungated.patch): DM flows at every
       common mode, so the last search at VDD/2 zeroes VDD/2 and leaves the summing stage's error at both rails:
       fullrange at tt, 8 samples, the fault applied to commit ca15d53 (schematic): 0.04 to
       0.16 mV at VDD/2, up to 7.12 mV at 0.15 V and 4.71 mV at VDD - 0.15 V.
     - A third correction, DM, searched last at VDD/2. The first build gated DM by both pairs;
       the second applies DM on both slices and takes it back on the ungated DAC, so DM acts only
       where both pairs conduct (H1, P2).
     - Rows fullrange_error and sweep_error (README results) and dm_leak (P2): pending, because
       DM is not cancelled at the low tap (design-notes D27). The first build's figures were
       0.160 / 0.249 / 0.178 and 2.02 / 2.18 / 2.24 mV.
   * - G2
     - Gating a correction at its DAC's reference is slow. Serious.
     - A reference of tens of pF recharged from the bias current: 20 to 35 us.
     - The second design gates nothing at a reference: each slice is part of its pair (H6). The
       ungated DAC's reference and the dividers' gates (VDD, VSS) stay constant.
     - Row fullrange_step (at most 0.6 mV 2 us after each step between the three levels):
       README results; pending where DM leaks (H6, P2). The first build gave 0.239 / 1.94 /
       0.218 mV.
   * - G3
     - A correction that copies only the input device keeps flowing after its pair has
       stopped. Serious.
     - The pair's tail leaves saturation 0.15 to 0.2 V before its input device stops.
     - The slices share their pair's tail node and current switch, so no copy of the tail is
       needed. The PMOS pair itself has MPSW (design-notes D17).
     - Rows gating_n and gating_p (at most 0.12, a code step against the pair's conduction, H1):
       see H1; the sweep row.
   * - G4
     - A search at a tap with no load current trims a different error from the one the user
       sees. Moderate.
     - At a tap the load returned to VDD/2 carries about 75 uA.
     - The search and the rows keep the rated load on; the rows judge |OUT - INP|.
     - fullrange and sweep rows. With 100 kOhm instead of 10 kOhm, the follower's error at
       0.15 V and VDD - 0.15 V moves by at most 0.16 mV (operating points, schematic, no
       mismatch, codes 64).
   * - G5
     - The power-down budget leaves out the logic. Moderate.
     - (power-down)
     - Not built yet: the power-down mode (EN) comes next.
     - Listed in signoff/pending.
   * - G6
     - The planted fault first proposed could not fail the row named for it. Serious.
     - DM taken from one pair's gating is zeroed by the last search at VDD/2.
     - The first build planted the naive design, DM with no gating. The second design plants two
       faults special to it: the NMOS slice's drains returned to VDD (tests/faults/slice_to_vdd.patch)
       and -DM left off the ungated DAC (tests/faults/dm_ungated_left_off.patch).
     - The slice fault fails gating_n (its code step vanishes); the logic fault fails the logic
       bench's checks of CODEU (1103 failed checks in FULL high's group, the first to run; the
       bench then stops its searches).
   * - G7
     - CI time on a smaller machine. Serious.
     - About 90 CPU-minutes before the full-range rows; a 2-core machine must end inside 120
       minutes.
     - The full-range rows run 8 samples a corner; the sweep by DC operating points with altered
       sources; the trim and fullrange runs start from a settled supply; .ci/run prints its
       CPU time.
     - .ci/run prints its wall and CPU time: 1586 s and 137.4 CPU-minutes on 8 cores in the
       clean-clone run of bc5e194, under the 30 minutes and 150 CPU-minutes (doc/benches.rst
       gives each bench's cost, see H7).
   * - G8
     - Wake-up at codes far from mid-scale (power-down). Serious.
     - (power-down)
     - Not built yet.
     - Listed in signoff/pending.

Review of the full-range trim
-----------------------------

The findings on the first build of the full-range trim (three gated replica DACs, H1 to H8) and on
the plan of its second design (P1 to P5), with what the second design, corrections cut from the
pairs' own tails, does about each. Unless a row names another run, figures come from ``signoff
sim`` runs of the second design on the schematic on 2026-12-25 (the runs named beside each) and are
listed tt / ss_cold / ff_hot; the README's results table gives the clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 5 17 26 26 26

   * - #
     - finding, severity
     - failing case
     - fix
     - covered by, and status
   * - H1
     - DM's shared PMOS gating removed DM's code step 0.1 V before its pair turned off. Serious.
     - First build, tt: at 1.176 V DM's total current read 0.67 of its VDD/2 value but its code
       step 0.05; the gating rows summed currents at one code and passed.
     - No gated DAC: each slice is part of its pair, so it stops where the pair stops. The gating
       rows judge a code step (IA - IB between codes 64 and 80) against the pair's conduction.
     - Rows gating_n and gating_p (gating bench, at most 0.12): 0.070 / 0.070 / 0.084 (met) and
       0.30 / 0.38 / 0.33 (pending, design-notes D27). The slice fault
       (tests/faults/slice_to_vdd.patch, the NMOS slice's drains to VDD) fails gating_n.
   * - H2
     - FULL low lost the specification's rail behaviour. Moderate.
     - First build: the sweep bench's FULL-low curve reached 12.3 / 13.6 / 11.2 mV.
     - FULL low searches the ungated DAC (its upper 7 bits) with the slices held at 64, exactly
       the search before FULL.
     - The sweep bench prints sweep_single_mv beside sweep_error_mv: worst 4.46 / 4.55 / 4.15 mV
       over 8 samples in the clean-clone run (README), the single search's behaviour near the
       rails (F7), against 12.3 / 13.6 / 11.2 mV in the first build.
   * - H3
     - About 1,300 um2 of gating gate hung on GP. Moderate.
     - GP's pole near 20 MHz at ss_cold behind the mux's on-resistance.
     - Two small devices on GP and two on GM (MN3 W 2.5, MP3 W 13, L 0.5).
     - The gate area on GP: 10 um2 of slice against the pairs' 25 um2 (schematic); openloop at
       every corner, extracted pairs (README).
   * - H4
     - The phase margin's reserve went to the DAC switches. Moderate.
     - 58.3 deg at ff_hot against the 58 deg row.
     - One small switch a bit on the folding nodes; the PMOS divider kept out of triode (D25).
     - Rows phase_margin and pm_margin: 71.2 / 78.1 / 61.0 deg (openloop, schematic).
   * - H5
     - Gated sinks moved the summing stage's balance with the common mode. Serious.
     - iq_cm_ratio 1.285 at ff_hot.
     - What a slice takes from a tail returns to the folding nodes; the floating-source stacks at
       1.3 times their current (D26).
     - Row iq_cm_ratio (at most 1.25): 1.163 / 1.117 / 1.241 (float bench, met).
   * - H6
     - A replica stack recovered in microseconds. Serious.
     - 1.94 mV 2 us after a common-mode step at ss_cold.
     - Slices: no stack of their own; DTN and DTP move by tens of mV when a pair turns on.
     - Row fullrange_step: 1.04 / 3.89 / 0.65 mV against the static row's 1.07 / 3.98 / 0.66 mV
       (clean-clone run, 8 samples): 2 us after each step the error is the static one, which is
       DM's leak (pending, P2).
   * - H7
     - CI outgrew every machine it may land on. Serious.
     - 361 CPU-minutes and 53 minutes on 8 cores.
     - Fewer devices (the slices, one kit inverter a phase on each code line: about half the
       MOSFETs of the first build), the trim run ends 5 us after DONE; the truncation tolerance
       that ngspice cuts to 1 for the XSPICE logic set to 3 and a 200 ns step limit on the
       whole-IP transients (D28); the DC decks skip the direct operating-point try that always
       fails (D30); the model's own step 0.2 ns and its unity-gain search by regula falsi; the
       logic bench's cheapest groups first, ending at a failed group.
     - .ci/run's time line: 1586 s and 137.4 CPU-minutes on 8 cores in the clean-clone run of
       bc5e194 (met); doc/benches.rst's cost table.
   * - H8
     - The README's table was assembled from several runs. Moderate.
     - Rows from runs at other sizes or with fewer samples.
     - One clean-clone run of the landed design, named with its commit.
     - The README's results table.
   * - P1
     - A slice unit two bits under FULL low's step makes that step too large. Serious.
     - An ungated DAC with two bits below the slice unit: 7-bit step of 0.8 to 1 mV.
     - One bit below: the ungated DAC has 8 bits of the slices' unit, FULL low uses its upper 7.
       The unit is 23 nA at tt (11 reference units for each of MDAC and MDAC2, W/L 12/12.5), not 21: at 19 nA the range
       at ss_cold was 16.9 mV (dac bench, schematic), under the 20 mV row; the slices grew with
       it. At 24 nA (MDAC L 12) the step at ss, 85 C, 1.7 V was 0.490 mV (D29).
     - Rows dac_step (at most 0.48 mV) and dac_range (at least 20 mV): 0.388 / 0.367 / 0.424 and
       25.0 / 21.8 / 29.2 mV; offset_trimmed 0.194 / 0.139 / 0.218 mV (clean-clone run).
   * - P2
     - The DM cancellation needs equal units in each part. Serious.
     - Unequal slice and ungated units leave d DM at the taps.
     - Slices of the pairs' own length and finger width inside their centroids; tails of the
       bias diodes' fingers and the ungated reference of their width (D24).
     - Rows dm_leak and dm_leak_mismatch (at most 0.02): 0.33 / 0.97 / 0.12 without mismatch
       (pending): the PMOS slice's unit at the low tap is 0.85 / 0.65 / 1.0 of the ungated
       DAC's (D27). Rows fullrange_error and sweep_error follow (pending).
   * - P3
     - A common-gate divider barely fits at VDD - 0.15 V; a fold brings G2 back. Serious.
     - About 1 V of body bias on an NMOS divider at ss_cold.
     - No fold. The NMOS divider's gates on VDD: DTN sits 0.19 V above TN at the high tap and
       0.34 to 0.51 V below the folding nodes at every corner; the PMOS divider's bodies on their
       sources, gates on VSS. The high tap stays at 11 VDD/12, where the PMOS pair carries 0.006 /
       0.000 / 0.44 % of its VDD/2 current.
     - Gating bench figures n_slice_vds_high, n_divider_vds_high, p_slice_vds_low,
       p_divider_vds_low and p_share_high (row tap_share, at most 0.01: met).
   * - P4
     - Growing the tails re-creates the current that moved iq_cm_ratio. Moderate.
     - About +0.03 on the ratio at ff_hot.
     - The floating-source stacks at 1.3 times their current (D26).
     - Row iq_cm_ratio (see H5); the floating_sources row's window follows the new budget.
   * - P5
     - The CI budget cannot close on device count alone. Serious.
     - 1 to 1.3 s of CPU a simulated microsecond with about 560 MOSFETs.
     - Fewer devices on the code lines and in the DACs, shorter trim transients, and the solver
       and bench changes of H7; no row lost samples, corners or cases.
     - .ci/run's time line and doc/benches.rst (see H7).
