kohl_rail datasheet
===================

kohl_rail is a rail-to-rail input/output operational amplifier for the analog peripheral set of a
SKY130 microcontroller. It runs from 1.7 to 1.9 V between -40 and 85 C and drives 10 kOhm || 10 pF
returned to VDD/2 as a follower, a gain stage or an ADC driver. At power-up it trims its own input
offset with a 7-bit successive-approximation search that uses the amplifier as its comparator, and
holds the code until the next reset. It is built at transistor level on the sky130A kit, with the
search logic as synthesisable SystemVerilog.

The amplifier is a low-voltage complementary folded-cascode stage with a floating class-AB output
control (Hogervorst, Tero, Eschauzier and Huijsing, IEEE JSSC 1994), as worked through in "Design
of a low-voltage rail-to-rail CMOS operational amplifier" (UNICAMP master's dissertation, 2001,
chapter 3). Both input pairs feed one summing stage, so the input range reaches both rails (near
each rail only one pair conducts), and the output devices' quiescent current is set by a floating
current source that closes a translinear loop with a stack of its own.

Block diagram
-------------

::

   INP ──S──┐   input_pairs          summing_stage               output_stage
   INM ──S──┼─► NMOS + PMOS pairs ─► folded cascode, mirrors ─► MPO / MNO ──┬──► OUT
   OUT ─────┘   (lvt, current        floating source, class-AB    Cc ─ Rz x2 ─┘
        │        switch MPSW)                ▲
   trim_switches                      trim_dac_n, _p, _m (DN, DP, DM:
   (input mux, loop switch,           7 bits + half step each, gated by GP)
    divider with VMID, VTH, VTL,             ▲
    decision)                                │ CODEN, CODEP, CODEM
        │ DEC                                │
        ▼                                    │
   CLK, RST_N, FULL ─► kohl_rail_trim (SAR) ─┴─► DONE, SAT, codes

The bias cell (a beta multiplier with its start-up) feeds the tails, the cascodes, the two
translinear stacks and the gate lines of the DACs' tail copies (VBND for DN, VBNM for DM, VBP for
DP). The compensation is never switched.

Each bit of each DAC is a replica of an input pair's half: a scaled copy of the pair's tail under
a gating device with its gate on GP. DN's bits copy the NMOS pair and sink from the upper folding
nodes; DP's copy the PMOS pair with its current switch and source into the lower ones; DM's pass
an NMOS gating device and a PMOS one in series, so DM flows only where both pairs conduct. Only
the bits' own small nodes move when a pair turns on or off, and each DAC's gate line stays
constant.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - INP, INM
     - input
     - non-inverting and inverting inputs, VSS to VDD
   * - OUT
     - output
     - drives 10 kOhm || 10 pF returned to VDD/2
   * - CLK
     - input
     - 100 kHz clock for the trim search; it may keep running after DONE
   * - RST_N
     - input
     - low: normal mode with every code at the mid-scale 64; its rise starts the search
   * - FULL
     - input
     - read when RST_N rises: low for the single search at VDD/2, high for the full-range
       search
   * - DONE
     - output
     - the search has ended and the codes are held
   * - SAT
     - output
     - a code ended at 0 or 127, so an offset was outside its trim range
   * - CODEM0 to CODEM6
     - output
     - DM's code, the only code searched with FULL low, for test
   * - CODEN0 to CODEN6, CODEP0 to CODEP6
     - output
     - DN's and DP's codes, for test

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - condition
     - range
   * - supply VDD
     - 1.7 to 1.9 V
   * - junction temperature
     - -40 to 85 C
   * - load on OUT
     - 10 kOhm || 10 pF returned to VDD/2, or lighter
   * - input common mode
     - VSS to VDD; the characteristics below hold from 0.15 V to VDD - 0.15 V
   * - CLK during the search
     - 100 kHz, 50% duty cycle (each phase lasts half a period)
   * - RST_N
     - held low while VDD ramps; its rise must come at least 20 us after VDD reaches 95% of its
       final value

RST_N's delay lets the bias settle before the first decision. If RST_N rises with the supply
(tied to VDD, for example), the search runs on an unsettled bias and can end on a wrong code with
SAT low. A 1 ms ramp with RST_N tied to VDD ended at code 96 and an offset of 14.5 mV in the
design review's run (doc/design_review.rst, F8). Nothing in the IP detects this, so the system
must order its reset.

Normal operation and the trim sequence
--------------------------------------

With RST_N low the amplifier runs in normal mode with every code at 64. When RST_N rises, the
search logic reads FULL, takes the amplifier's inputs away from INP and INM and searches one code
(FULL low) or three (FULL high). OUT stays connected to its load throughout. The search logic
changes state on CLK's falling edges, and a kit flip-flop samples the decision on CLK's rising
edges.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - mode
     - how you select it
     - what the amplifier does
   * - normal
     - RST_N low, or after DONE
     - follows INP and INM with the codes held (64 while RST_N is low)
   * - trim
     - RST_N rises with FULL low
     - 8 clock periods: DM is searched at VDD/2; DN and DP stay at 64. At most 90 us.
   * - full-range trim
     - RST_N rises with FULL high
     - 24 clock periods: DN at the high tap, DP at the low tap, DM at VDD/2. At most 250 us.

Each search has an entry period and seven decisions:

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - edge
     - what happens
   * - e0
     - the first CLK fall with RST_N high: FULL is read, TRIM = 1, and PRESET = 1 for the whole
       next period (entry). In preset the amplifier is a follower about the reference REF
       (VMID, or the high tap VTH while TAPH is high, or the low tap VTL while TAPL is high) and
       the decision inverter stores OUT's value.
   * - e1
     - the first decision, bit 6 on trial (code 64). In decision states PRESET = CLK and
       COMPARE = not CLK. In compare the loop is open with both inputs at REF, the searched
       DAC's half step is dumped, and OUT integrates the residual offset.
   * - e2 to e8
     - the bit on trial is cleared if OUT rose in the compare just ended (the code was too
       high), and the next lower bit is put on trial
   * - e8
     - FULL low: TRIM, PRESET and COMPARE fall, DONE rises, SAT is set if DM's code is 0 or
       127. FULL high: TAPH falls, TAPL rises, and DP's search starts with its entry period.
   * - e16
     - FULL high: TAPL falls and DM's search starts at VDD/2.
   * - e24
     - FULL high: TRIM, PRESET and COMPARE fall, DONE rises, SAT is set if any code is 0 or 127.

The codes are held until RST_N falls. A reset during any search returns every code to 64. The
search ends 8 periods after e0 with FULL low (at most 90 us after RST_N rises, 80.3 us in the
system bench) and 24 periods after it with FULL high (at most 250 us, 240.3 us in the fullrange
bench). Each compare tests the held code minus half a step, so each search ends at the code
nearest to balance. In trim_switches, GM's switch to REF closes before the loop switch opens at
every change between preset and compare, and TRIM falling opens both. While the search runs, OUT
moves between the rails and the amplifier does not follow INP, so the system must not use OUT
before DONE.

The divider's taps sit one twelfth of the string from each end (VDD/12 and 11 VDD/12, about
0.15 V from each rail). The load stays on during the search, so the search at a tap trims the
follower's whole error there, including the gain error from the load current.

Characteristics
---------------

Unless a row says otherwise, every figure comes from ``bash .ci/run`` on a clean clone on
2026-12-25 (``signoff run signoff/kohl_rail.toml``), with input_pairs, summing_stage and
floating_sources
**extracted** from their Magic layouts (wiring capacitance only) and the other four blocks from
their **schematics**. Corners: tt at 1.8 V and 27 C, ss_cold at 1.7 V and -40 C with resistors and
capacitors high, ff_hot at 1.9 V and 85 C with both low. Mismatch rows use 16 fixed-seed samples
at each corner. The bench that made each figure is named in the first column (doc/benches.rst).

.. list-table::
   :header-rows: 1
   :widths: 38 14 12 12 12 12

   * - characteristic (bench)
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - DC gain, full load (openloop)
     - >= 70 dB
     - 81.5
     - 77.7
     - 77.7
     - extracted
   * - unity-gain frequency, full load (openloop)
     - >= 8 MHz
     - 12.9
     - 9.52
     - 16.1
     - extracted
   * - phase margin, full load (openloop)
     - >= 55 deg
     - 67.0
     - 75.3
     - 58.3
     - extracted
   * - follower error, IN from 0.15 V to VDD - 0.15 V (follower)
     - <= 5 mV
     - 0.60
     - 0.75
     - 1.08
     - extracted
   * - trimmed offset at VDD/2, worst of 16 samples (trim)
     - <= 0.6 mV
     - 0.183
     - 0.172
     - 0.197
     - extracted
   * - untrimmed offset, mean +/- 3 sigma over 16 samples (trim)
     - <= 15 mV
     - 11.3
     - 12.1
     - 10.8
     - extracted
   * - supply current, no signal (idle)
     - <= 250 uA
     - 163.5
     -
     -
     - extracted
   * - whole circuit: power-up, search, follower error (system)
     - <= 5 mV
     - 0.287
     - 0.598
     - 0.234
     - extracted
   * - search time from RST_N rising to DONE (system)
     - <= 100 us
     - 80.3
     - 80.3
     - 80.3
     - extracted
   * - PSRR at DC (psrr)
     - >= 60 dB
     - 88.8
     - 75.1
     - 90.1
     - extracted
   * - gain of 2 after DONE and after a reset in a preset (gain2)
     - <= 2 mV
     - 1.07
     - 0.350
     - 0.764
     - extracted
   * - trim step at the input, mid-scale (dac)
     - <= 0.48 mV
     - 0.350
     - 0.348
     - 0.371
     - extracted
   * - trim range at the input, smaller end from code 64 (dac)
     - >= 20 mV
     - 22.4
     - 20.4
     - 25.2
     - extracted
   * - trimmed offset drift, -40 to 85 C, code held, 16 samples (drift)
     - <= 1 mV
     - 0.699
     -
     -
     - extracted
   * - 0.5 V follower step, settling to 0.1%, full load (model)
     - <= 600 ns
     - 139
     - 277
     - 85
     - model
   * - model unity-gain frequency against the transistors' (model)
     - <= 15%
     - 6.7
     - 3.5
     - 8.9
     - model, extracted
   * - quiescent current over the input range, largest over smallest (float)
     - <= 1.25
     - 1.175
     - 1.122
     - 1.217
     - schematic

The figures below are read off the datasheet's curves (``make datasheet``, which runs
signoff/datasheet/kohl_rail_datasheet.toml on 2026-12-25 with the same three blocks
**extracted**). They have no limit of their own.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - characteristic (plotting deck)
     - tt
     - ss_cold
     - ff_hot
   * - 0.5 V follower step, settling to 0.1%, rise / fall, full load (step)
     - 148 / 137 ns
     - 223 / 211 ns
     - 114 / 82 ns
   * - overshoot of the rising step (step)
     - 16.2 mV
     - 14.4 mV
     - 22.7 mV
   * - gain margin of the loop gain (gain_phase)
     - 15.8 dB
     - 15.3 dB
     - 16.2 dB
   * - supply current over the common mode, 0.15 V to VDD - 0.15 V, load returned to the input
       (supply_cm)
     - 123 to 142 uA
     - 81 to 94 uA
     - 178 to 204 uA

The float row reads device probes, so it comes from ``signoff run signoff/kohl_rail_float.toml``
on the schematics of every block. The crossing corners (sf, fs, the supply and temperature
crossings and the passives opposed) are in doc/crossings.md, from ``make crossings`` on the
schematics.

Error budget of the trimmed offset
----------------------------------

The trimmed offset at VDD/2, with the search run at the temperature of use, is at most the sum of
the first four terms below. The last two are what it gains when the temperature or the common
mode moves after the search. Each term is a worst case over the three corners unless it says
otherwise, and each names its source.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - term
     - figure
     - source
   * - half a step (rounding to nearest)
     - 0.23 mV
     - half of the largest trim step, DM's at ff_hot (dac bench, nominal, 0.43 to 0.46 mV over
       the builds of this page's runs)
   * - DAC nonlinearity at the mid-scale transition (s/2 + DNL, design review F10)
     - 0.12 mV (0.27 step)
     - the whole difference between the 63 to 64 step and the mean step, not half of it: the
       half-step unit shifts each decision by half the mean step, so an offset just under the
       63/64 level ends on 63 with s/2 + DNL left. 0.123 mV at ss_cold over 16 samples of the
       single DAC before the full-range trim (``signoff sim signoff/kohl_rail.toml dac
       --samples 16``, extracted); DM's nominal DNL is 0.04 mV at ss_cold (63/64 step 0.390 mV
       against a mean of 0.348 mV, dac bench), and its 16-sample figure has not been rerun
   * - decision noise
     - 0.04 mV
     - an estimate from ``.noise``, not a simulated figure: 3 sigma of the input-referred noise
       weighted as one 5 us compare integrates it, 12.7 uV rms at ff_hot (10.4 at ss_cold, 11.7
       at tt, with the 1 kOhm source resistance; benches/datasheet/noise.sp, run by make
       datasheet on 2026-12-25, extracted). Transient
       simulation has no device noise, so no run shows this term.
   * - charge injection of the phase switches
     - below 0.05 mV
     - the decision bench decides residuals of +/-0.05 mV rightly with the phase edges 2 and
       10 ns apart and overlapping by 2 and 10 ns, at every corner (0 wrong of 32), so the
       switches' charge moves a decision by less than that
   * - sum at VDD/2, searched at the temperature of use
     - 0.44 mV
     - against the limit of 0.6 mV; the worst sample of the trim bench is 0.230 mV at ff_hot
   * - drift over temperature, code held
     - 0.60 mV
     - largest change from its 27 C value between -40 and 85 C, trimmed at 27 C, tt, 16 samples
       (drift bench in the characteristics run); a new search at the temperature of use removes it
   * - change with common mode away from VDD/2
     - 8.4 mV at 0.15 V
     - worst over 16 samples at tt of the offset with the code held, from 0.15 V to VDD -
       0.15 V (drift bench, common-mode sweep). One code trims the sum of both pairs' offsets,
       so the trim holds only near VDD/2 (design review F7).

Full-range trim: characteristics
--------------------------------

FULL high, the rated load, 8 fixed-seed samples a corner (5 at ff_hot), from the same clean-clone
run (schematic of the DACs, the three core blocks extracted); the sweep row from ``signoff sim``
of the same circuit with DN's tail copies at W 0.6 (now 0.5):

.. list-table::
   :header-rows: 1
   :widths: 38 14 12 12 12 12

   * - characteristic (bench)
     - limit
     - tt
     - ss_cold
     - ff_hot
     - status
   * - follower error at 0.15 V, VDD/2 and VDD - 0.15 V after the search (fullrange)
     - <= 0.6 mV
     - 0.160
     - 0.249
     - 0.178
     - met
   * - error 2 us after each step between those levels (fullrange)
     - <= 0.6 mV
     - 0.239
     - 1.94
     - 0.218
     - pending
   * - search time from RST_N rising to DONE (fullrange)
     - <= 250 us
     - 240.3
     - 240.3
     - 240.3
     - met
   * - worst error from 0.15 V to VDD - 0.15 V, codes held (sweep)
     - <= 1.0 mV
     - 2.02
     - 2.18
     - 2.24
     - pending

Rows with the status *pending* are unmet and are listed, with the attempts made, in
signoff/pending. The step row misses at ss_cold because the bias lines and the DACs' tail-copy
stacks recover in microseconds after a large common-mode step; the sweep row misses in the band
where the PMOS pair turns off, because DM's PMOS gating device turns off more sharply than the
PMOS pair does under its current switch.

Error budget of the full-range trim
-----------------------------------

With FULL high, each of the three searches rounds to nearest, so after the search the follower's
error at its own common mode is at most half of that DAC's step plus its nonlinearity at the code
where it ends, plus the decision's noise and charge terms above. The three levels are judged with
the rated load, and each search ran with it, so the load's gain error at the taps is trimmed out.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - term
     - figure
     - source
   * - half a step of DN at the high tap (NMOS pair alone)
     - 0.11 mV
     - half of STEP_N at the corner where it is largest, 0.226 mV at ss_cold (model bench's block
       fit: DN's unit current over the NMOS pair's gm at the tap, extracted blocks)
   * - half a step of DP at the low tap (PMOS pair alone)
     - 0.30 mV
     - half of STEP_P, 0.602 mV at ss_cold, where the PMOS pair's gm at the low tap is lowest
       (0.32 mV at tt, 0.23 mV at ff_hot)
   * - half a step of DM at VDD/2, with its DNL at the mid-scale transition
     - 0.35 mV
     - F10: s/2 + DNL as in the single search above (0.23 + 0.12 mV)
   * - decision noise and the switches' charge
     - 0.04 mV and below 0.05 mV
     - as in the single search; the decision bench's cases at both taps are decided rightly
       (0 wrong of 16 at each corner)
   * - what gating mismatch costs where a pair turns off
     - up to 0.31 of the pair's error
     - the gap between a correction's current and its pair's, each over its value at VDD/2
       (gating bench, rows gating_n, gating_p, gating_m), times that pair's own error. It acts
       only in the narrow band where a pair turns off; the sweep row (worst from 0.15 V to
       VDD - 0.15 V over 8 samples a corner) shows its whole cost.
   * - lighter load
     - at most 0.16 mV
     - the search trims the follower's error with the rated load. With 100 kOhm instead of
       10 kOhm the error at 0.15 V and at VDD - 0.15 V moves by at most 0.16 mV (operating
       points, schematic, no mismatch): a search with the lighter load would take it out.

With FULL low, DN and DP stay at code 64, so near each rail the pair that conducts there shows
its own offset plus one unit of its DAC (about 0.3 mV), as the single search always did.

Offset over common mode
~~~~~~~~~~~~~~~~~~~~~~~

With FULL low, the search trims the amplifier at VDD/2, where both input pairs conduct, so the
held code cancels the sum of the two pairs' offsets. Near the rails only one pair conducts, and
its own offset returns: expect several mV there. With FULL high, DN and DP trim each pair at its
own common mode and DM the summing stage's error at VDD/2, so the follower's error stays small
over the whole range except in the band where the PMOS pair turns off (sweep row, pending).

Curves
------

The curves are drawn by ``make datasheet``, which runs the plotting decks of
signoff/datasheet/kohl_rail_datasheet.toml and the drift bench, writes their curves into
build/datasheet/ and draws the pictures with scripts/plot_datasheet.py. Each picture names its
run in its footnote.

The pictures below come from the run of the amplifier before the full-range trim (commit
ae866c1), with 16 samples a corner in the trim picture. ``make datasheet`` now runs the trim bench
on 64 samples a corner (design review F11) and the sweep bench on 64 samples at tt, from which it
draws doc/datasheet_fullrange.png, the follower's error over the common mode after each mode's
search. That run (about 285 CPU-minutes) has not been made for this build yet, so the full-range
curve is missing and the trim picture is the earlier one (signoff/pending, datasheet_runs).

.. image:: datasheet_gain_phase.png
.. image:: datasheet_follower_error.png
.. image:: datasheet_trim.png
.. image:: datasheet_search.png
.. image:: datasheet_step.png
.. image:: datasheet_supply.png
.. image:: datasheet_drift.png

Real-number model
-----------------

``model/kohl_rail_model.sv`` is a real-number SystemVerilog model of the amplifier for the SoC's
digital simulation. Its ports are those of the IP without the supply and the logic: INP, INM and
OUT as reals in volts, CODEN[6:0], CODEP[6:0], CODEM[6:0], TRIM, PRESET, COMPARE, DUMPN, DUMPP,
DUMPM, TAPH and TAPL. The load (RL || CL to VDD/2) is inside the model. The model routes its
inputs as trim_switches does: in normal mode it amplifies INP - INM, in preset it is a follower
about the reference (VDD/2, or VTAP_HIGH = 11 VDD/12 while TAPH is high, or VTAP_LOW = VDD/12
while TAPL is high), and in compare both inputs sit at the reference.

Over the common mode cm the model carries each pair's conduction and each correction's gating as
logistic curves, rN = 1/(1 + exp(-(cm - XN)/WN)) and rP = 1/(1 + exp((cm - XP)/WP)), and gN, gP
of the same form with XGN, WGN, XGP, WGP (gM = gN gP). The input stage's transconductance is
rN GN + rP GP, and the offset is the error current rN AN + rP AP + S0 plus each DAC's gated
units (2c - 126, less one while its half step is dumped) times its unit current, over that
transconductance. IUN, IUP and IUM follow from STEP_N, STEP_P and STEP, the volts a code moves
the input where each DAC acts.

The model is two nodes and a Miller branch, stepped forward at a fixed time step:

* the input stage gives i1 = ISLEW tanh(GM1 v_id / ISLEW) through one pole at FP1, where
  v_id = GP - GM + VOS + STEP (CODE - CODE_ZERO - HALF_STEP in compare);
* node 1 (the summing stage's output, NC and ND together) has R1 and C1 to ground and feeds the
  output devices, which give GM2 v1 into OUT, limited to ISOURCE and ISINK;
* CC in series with RZ, and CF beside them, join node 1 and OUT; OUT has GO2, C2 and the load;
* node 1 stays within its reach (V1_LOW, V1_HIGH) and OUT within VOL and VOH.

The dominant pole is 1/(R1 CC GM2 R_out), the unity-gain frequency GM1/(2 pi (CC + CF)), the
non-dominant pole GM2 CC/(C1 C_out + CC (C1 + C_out)) and the zero 1/(CC (1/GM2 - RZ)), which RZ
places in the left half-plane. The slew rate is ISLEW/(CC + CF).

The time step DT is 0.1 ns. The fastest time constant of the fitted model is that of the follower
that the trim's preset makes of it, 2.42 ns at tt, 2.53 ns at ss_cold and 2.27 ns at ff_hot (the
open loop's fastest is the input stage's pole, 3.2 ns), so each time constant spans at least 22
steps. The model bench computes the fitted model's poles in both modes and fails if DT is more
than a tenth of the fastest time constant. A testbench that only needs the trim's decisions may
give DT a larger value below the explicit step's stability limit (about twice the fastest time
constant): the logic bench runs the model at 2 ns and checks it against the model's own step on
two of its cases (doc/design-notes.md, D16).

Parameters are fitted at each corner by the command bench ``model`` (benches/model.py) from block
benches run at the whole amplifier's operating point, with the drawn blocks extracted:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - block bench
     - parameters
   * - operating_point
     - the follower at VDD/2: the bias and node voltages at which the blocks are measured, and
       the reach of node 1
   * - input_pairs
     - both pairs' gm (AC) and their current fully steered (DC, either sense, the weaker taken);
       each pair's gm at its tap; a common-mode sweep of both tails, fitted to XN, WN, XP, WP;
       GN and GP in the ratio of the pairs' gm at VDD/2
   * - summing_stage
     - with the floating sources, loaded by the pairs and the three DACs at the amplifier's
       codes: R1 and its part of C1, and the current gain from the pairs to node 1 at 10 kHz
       and 10 MHz, which gives GM1 and FP1
   * - output_stage
     - GM2, GO2, C2 and its part of C1; CC, RZ and CF from the transfer admittance at 10 kHz and
       10 MHz; swing and drive with the gates as far as the first stage takes them
   * - trim_dac (DM)
     - the differential current at codes 63, 64 and 65 and in compare: STEP, CODE_ZERO and
       HALF_STEP
   * - trim_dac_n, trim_dac_p
     - the unit current at the tap over the pair's gm there (STEP_N, STEP_P), and the whole
       current swept over GP, fitted to XGN, WGN and XGP, WGP
   * - openloop
     - the whole amplifier's unity-gain frequency, for the comparison only; it never feeds the
       fit

The bench then runs the model in Icarus: a 0.5 V follower step up and down, whose slower settling
to 0.1% is ``settle_ns`` (measured by scripts/step_response.py, as the transistors' step curve
is), and the open-loop gain at one frequency at a time (a correlation over 40 periods), searched
for unity. ``ugf_error_pct`` compares that frequency with the transistors'.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - fitted (model bench in the characteristics run)
     - tt
     - ss_cold
     - ff_hot
   * - GM1 (uS)
     - 224.9
     - 189.7
     - 266.6
   * - CC + CF (pF)
     - 2.65
     - 2.98
     - 2.35
   * - RZ (kOhm)
     - 4.09
     - 4.48
     - 3.64
   * - GM2 (mS)
     - 1.91
     - 1.60
     - 2.26
   * - STEP (mV)
     - 0.407
     - 0.353
     - 0.464
   * - model unity-gain frequency (MHz)
     - 14.52
     - 10.76
     - 18.69
   * - transistors' unity-gain frequency (MHz)
     - 13.14
     - 9.91
     - 16.68

The model's unity-gain frequency is 8 to 12% above the transistors'. The cause is that NC and ND
do not move together near the crossover: in the openloop deck at tt and 13 MHz, NC swings 0.73
of OUT's swing and ND 0.45, while the model drives both output devices from one node. The model's
DC gain is also higher than the transistors' (85 against 81.6 dB at tt), because R1 is read with
the folding nodes fed by ideal currents. Neither matters for a digital simulation of the trim or
of a slow loop. Use the transistor benches for stability and settling near the crossover.

A Miller capacitor drawn ten times too large (the planted fault tests/faults/miller_decimal.patch)
is read by the fit as CC = 26.2 pF and makes the model settle in 1549 ns at tt (the model bench
on a copy with the fault applied, extracted), which the settling_model row catches. The
transistors slow down with it (1.79 MHz), so the model still agrees with them within 8.4%.

Search logic
------------

``rtl/kohl_rail_trim.sv`` is the search logic, the same code in simulation and synthesis. In the
ngspice benches it runs through d_cosim inside ``sim/kohl_rail_trim_cosim.sv``, which only gives
the registers a reset edge at time 0.

The self-checking testbench (benches/logic/kohl_rail_trim_tb.sv, run by benches/logic.sh) runs
the RTL around the real-number model and checks offsets across the trim range and beyond it on
both sides, sub-step offsets on either side of every decision level, a reset in the middle of a
search, and RST_N held low. The reset test runs the RTL and the netlist that the stock flow
synthesises, and fails on any unknown output after reset.

The logic goes through the kit's stock OpenROAD flow for sky130hd (flow/run_flow.sh) to a routed
block of 60 x 60 um, timed at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with
a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - logic figure (bench, characteristics run)
     - limit
     - figure
   * - failed checks of the self-checking testbench (logic)
     - 0
     - 0
   * - outputs unknown after reset, RTL and netlist (logic)
     - 0
     - 0
   * - worst setup slack over both corners (flow)
     - >= 0 ns
     - 196.3
   * - worst hold slack over both corners (flow)
     - >= 0 ns
     - 0.196
   * - routing violations and unrouted nets (flow)
     - 0
     - 0
