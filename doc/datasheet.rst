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
   OUT ─────┘   and their slices     floating source, class-AB    Cc ─ Rz x2 ─┘
        │       (lvt, MPSW)                  ▲ FA, FB, GA, GB
        │            │ DTN, DTP              │
   trim_switches     └─────────────►  trim_div_n (DN), trim_div_p (DP):
   (input mux, loop switch,           7 bits + half unit of each slice
    divider with VMID, VTH, VTL,      trim_dac: 8 bits, ungated
    decision)                                ▲
        │ DEC                                │ CODEN, CODEP, CODEU, HN, HP
        ▼                                    │
   CLK, RST_N, FULL ─► kohl_rail_trim (SAR) ─┴─► DONE, SAT, CODEM

The bias cell (a beta multiplier with its start-up) feeds the tails, the cascodes, the class-AB
and floating-source stacks, and the ungated DAC's reference through MDAC. The compensation is
never switched.

Each input pair has a slice: two devices of the pair's own type and length on the pair's tail
node, one on GP and one on GM, with their drains tied (DTN for the NMOS pair, DTP for the PMOS
pair). A slice takes a fixed share of the current that its pair conducts and carries no signal,
so it acts exactly where its pair conducts and stops where the pair stops. Its divider is a row
of common-gate devices in weak inversion, which split the slice's current in binary weights (2^k
units for bit k, and a half unit) and steer each bit to one folding node or the other. What
leaves a slice returns to the folding nodes, so the summing stage receives the whole tail current
wherever its pair conducts, and only the split between its two sides depends on the code. The
ungated DAC sinks from FB or FA at every common mode. The tails are whole fingers of the bias
diodes, so the two tails move alike over the corners, and MDAC, the ungated DAC's reference
source, has the tails' finger width, so that DAC's unit follows them (design notes, D24).

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - part
     - devices
     - unit u, tt (gating bench, schematic)
   * - NMOS slice (MN3, MN4)
     - nfet_01v8_lvt W 2.5 L 0.5 on TN, one finger of the pair's; 0.17 to 0.19 of the tail at tt
       wherever the NMOS pair conducts fully
     -
   * - PMOS slice (MP3, MP4)
     - pfet_01v8_lvt W 13 L 0.5 on TP; 0.20 of the tail at VDD/2 at tt, falling to 0.14 near the
       low rail (design notes, D27)
     -
   * - tails (MNT, MPT)
     - MNT 8 x 2 um (nfet_01v8, L 2), MPT 8 x 12 um (pfet_01v8, L 2), each finger the size of its
       bias diode
     -
   * - trim_div_n (DN)
     - common-gate nfet_01v8_lvt devices, gates on VDD, sources on DTN; units of W 1 L 8, the half
       unit W 1 L 16; pfet_01v8_lvt switches steer each bit to FB (IA) or FA (IB)
     - 22 nA at the high tap
   * - trim_div_p (DP)
     - common-gate pfet_01v8_lvt devices, gates on VSS, sources and bodies on DTP; units of W 0.5
       L 16, the half unit two units in series; nfet_01v8_lvt switches steer each bit into GA (IA)
       or GB (IB)
     - 20 nA at the low tap
   * - trim_dac (ungated)
     - 8 bits of nfet_01v8 units W 1 L 20 under nfet_01v8_lvt cascodes, one switch pair a bit,
       sinking from FB (IA) or FA (IB); reference of 22 units fed from MDAC and MDAC2 (pfet_01v8
       W/L 12/12.5 each) in the bias cell, with a start-up circuit for its reference node
     - 23 nA

The ungated DAC's reference node NG carries the gates of all its units, about 26 pF, which the
reference current alone (0.37 to 0.70 uA over the corners) would take 20 to 45 us to charge. A
start-up circuit in trim_dac compares MKR, a copy of MDAC, with MKS, 14 units on NG. While NG
carries less than 11/14 of its final current, MKN passes about 1 uA from MKP into NG. Past that
level MKN turns off, with its gate near 60 mV, and NG settles on its own diodes MR and MR2.
Because the trip point is the ratio of two mirrors alike, it stays below the final current at
every corner and with mismatch. In use the circuit draws half a reference current more (MKR
through MKS).

The differential current, IA side less IB side, of a slice at code c is (2c - 127 + 0.5) u while
its half unit is on IA (HN or HP high) and (2c - 127 - 0.5) u once the half unit has moved to IB.
That of the ungated DAC at code U is (2U - 255) u. A higher code moves OUT up in every DAC,
because DN and the ungated DAC sink from the upper folding nodes and DP sources into the lower
ones.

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
     - low: normal mode with the codes at mid-scale (both slices at 64, the ungated DAC at 129);
       its rise starts the search
   * - FULL
     - input
     - latched at e0, the first CLK fall with RST_N high: low for the single search at VDD/2,
       high for the full-range search. A change after e0 takes effect at the next search.
   * - DONE
     - output
     - the search has ended and the codes are held
   * - SAT
     - output
     - a code ended at 0 or 127, so an offset was outside its trim range. With FULL low this is
       DM; with FULL high any of DN, DP, DM, CODEN and CODEP.
   * - CODEM0 to CODEM6
     - output
     - DM, the code searched at VDD/2 in either mode, for test. It drives no analog gate.
   * - CODEN0 to CODEN6, CODEP0 to CODEP6
     - output
     - the NMOS and PMOS slices' codes as applied, for test: 64 with FULL low, and DN + DM - 64
       and DP + DM - 64, held within 0 to 127, with FULL high
   * - CODEU0 to CODEU7
     - output
     - the ungated DAC's code as applied, for test: 2 DM + 1 with FULL low (bit 0 low in DM's
       compares), 192 - DM with FULL high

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

RST_N's delay lets the bias and the ungated DAC's reference settle before the first decision. The
follower holds its input within 5 mV by STARTUP_US us after VDD reaches 95% (startup), and the
reference node, charged by its start-up circuit, is within REF_CI_MV mV of its final level when
the first compare starts, 30 us after VDD reaches 95% (row dac_reference); 1 mV on that node is
1.6 to 2.3% of the DAC's current. The search after a power-up was also run with VDD ramps of 1, 10
and 100 us and RST_N rising 20 us after VDD reaches 95%, either 200 ns before a CLK fall, which
gives the earliest decisions, or 2 ns after a CLK rise (``make powerup``, 8 samples a corner,
doc/powerup.md). Every sample ended on the same code at every ramp and phase, with at most 0.227
mV left, and the reference was within 0.004 mV at the first compare. If RST_N rises with the supply
(tied to VDD, for example), the search runs on an unsettled bias and can end on a wrong code with
SAT low. A 1 ms ramp with RST_N tied to VDD ended at code 96 and an offset of 14.5 mV in the
design review's run (doc/design_review.rst, F8). Nothing in the IP detects this, so the system
must order its reset.

Normal operation and the trim sequence
--------------------------------------

With RST_N low the amplifier runs in normal mode with the codes at mid-scale. When RST_N rises,
the search logic latches FULL, takes the amplifier's inputs away from INP and INM and searches
one code (FULL low) or three (FULL high). OUT stays connected to its load throughout. The search
logic changes state on CLK's falling edges, and a kit flip-flop samples the decision on CLK's
rising edges.

.. list-table::
   :header-rows: 1
   :widths: 22 26 52

   * - mode
     - how you select it
     - what the amplifier does
   * - normal
     - RST_N low, or after DONE
     - follows INP and INM with the codes held (mid-scale while RST_N is low)
   * - trim
     - RST_N rises with FULL low
     - 8 clock periods: DM is searched at VDD/2 on the ungated DAC's upper 7 bits; both slices
       stay at 64. At most 90 us.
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
     - the first CLK fall with RST_N high: FULL is latched, TRIM = 1, and PRESET = 1 for the
       whole next period (entry). In preset the amplifier is a follower about the reference REF
       (VMID, or the high tap VTH while TAPH is high, or the low tap VTL while TAPL is high) and
       the decision inverter stores OUT's value. With FULL high, TAPH rises here.
   * - e1
     - the first decision, bit 6 on trial (code 64). In decision states PRESET = CLK and
       COMPARE = not CLK. In compare the loop is open with both inputs at REF, the half step of
       the code searched moves to its IB side, and OUT integrates the residual offset. The half
       step is CODEU0 for DM with FULL low, HN for DN and for DM with FULL high, and HP for DP.
   * - e2 to e8
     - the bit on trial is cleared if OUT rose in the compare just ended (the code was too
       high), and the next lower bit is put on trial
   * - e8
     - FULL low: TRIM, PRESET and COMPARE fall, DONE rises, SAT is set if DM is 0 or 127.
       FULL high: TAPH falls, TAPL rises, and DP's search starts with its entry period.
   * - e16
     - FULL high: TAPL falls and DM's search starts at VDD/2.
   * - e24
     - FULL high: TRIM, PRESET and COMPARE fall, DONE rises, SAT is set if any of DN, DP, DM,
       CODEN and CODEP is 0 or 127.

The codes are held until RST_N falls. A reset during any search returns the codes to mid-scale
(DN, DP, DM, CODEN and CODEP to 64, CODEU to 129). The search ends 8 periods after e0 with FULL
low (at most 90 us after RST_N rises) and 24 periods after it with FULL high (at most 250 us); the
search-time rows of the tables below give the simulated figures. Each compare tests the held code
minus half a step, so each search ends at the code nearest to balance. In trim_switches, GM's
switch to REF closes before the loop switch opens at every change between preset and compare,
and TRIM falling opens both. While the search runs, OUT moves between the rails and the amplifier
does not follow INP, so the system must not use OUT before DONE.

The divider's taps sit one twelfth of the string from each end (VDD/12 and 11 VDD/12, about
0.15 V from each rail). The load stays on during the search, so the search at a tap trims the
follower's whole error there, including the gain error from the load current.

How the codes are applied
~~~~~~~~~~~~~~~~~~~~~~~~~

The search logic maps the searched codes onto the three DACs from FULL as latched at e0, and
registers the result at the same CLK fall as the searched codes, so no code line glitches at the
start of a compare. Each code line and its complement are driven by one kit inverter
(sky130_fd_sc_hd__inv_1) each.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - FULL
     - NMOS slice (CODEN, HN)
     - PMOS slice (CODEP, HP)
     - ungated DAC (CODEU)
   * - low
     - 64, half unit on IA
     - 64, half unit on IA
     - 2 DM + 1 (2 DM in DM's compares)
   * - high
     - DN + DM - 64, held within 0 to 127; half unit on IB in the compares of DN and DM
     - DP + DM - 64, held within 0 to 127; half unit on IB in the compares of DP
     - 192 - DM

With FULL low, the search is the single search of the specification: one 7-bit code on the
ungated DAC's bits 7 to 1, with bit 0 as its half step, at VDD/2. The slices at 64 with their
half units on IA each add 1.5 u where their pair conducts, and the search takes this out with
the rest.

With FULL high, DM acts as +DM on both slices and -DM on the ungated DAC. Where one pair alone
conducts, its slice's +DM and the ungated DAC's -DM cancel. At VDD/2, where both slices act, the
net is +DM, and DM's half step is the NMOS slice's half unit. Written as currents into the
summing stage, in codes from mid-scale, the error at a common mode CM is::

   E(CM) = rN (AN + DN + DM) + rP (AP + DP + DM) + S0 - DM

where rN and rP are the pairs' conduction (1 at VDD/2, 0 where a pair is off), AN and AP the
pairs' errors and S0 the summing stage's. DN is searched at the high tap, where rP is 0, and
trims AN + S0. DP is searched at the low tap, where rN is 0, and trims AP + S0. At VDD/2 both
slices act, so S0 has been taken out twice there, and DM, searched last at VDD/2, returns one of
them. The cancellation of DM at the taps needs each slice's unit to equal the ungated DAC's
at its tap. This is what the dmleak bench judges (row dm_leak), and it does not hold at the low
tap (see the full-range characteristics below).

Characteristics
---------------

Unless a row says otherwise, every figure comes from ``bash .ci/run`` on a clean clone on
2026-12-25 (``signoff run signoff/kohl_rail.toml``, the run that README.md names), with
input_pairs, summing_stage and floating_sources **extracted** from their Magic layouts (wiring
capacitance only) and the other blocks from their **schematics**. Corners: tt at 1.8 V and 27 C, ss_cold at 1.7 V and -40 C with resistors and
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
     - 76.7
     - 73.8
     - 70.7
     - extracted
   * - unity-gain frequency, full load (openloop)
     - >= 8 MHz
     - 12.4
     - 8.97
     - 16.2
     - extracted
   * - phase margin, full load (openloop)
     - >= 55 deg
     - 68.7
     - 76.0
     - 58.1
     - extracted
   * - follower error, IN from 0.15 V to VDD - 0.15 V (follower)
     - <= 5 mV
     - 0.91
     - 0.91
     - 0.69
     - extracted
   * - trimmed offset at VDD/2, worst of 16 samples (trim)
     - <= 0.6 mV
     - 0.194
     - 0.139
     - 0.218
     - extracted
   * - untrimmed offset, mean +/- 3 sigma over 16 samples (trim)
     - <= 15 mV
     - 8.15
     - 8.70
     - 7.59
     - extracted
   * - supply current, no signal (idle)
     - <= 250 uA
     - 142.1
     -
     -
     - extracted
   * - whole circuit: power-up, search, follower error (system)
     - <= 5 mV
     - 0.220
     - 0.263
     - 0.561
     - extracted
   * - search time from RST_N rising to DONE (system)
     - <= 100 us
     - 80.3
     - 80.3
     - 80.3
     - extracted
   * - PSRR at DC (psrr)
     - >= 60 dB
     - 115.8
     - 101.1
     - 94.0
     - extracted
   * - gain of 2 after DONE and after a reset in a preset (gain2)
     - <= 2 mV
     - 0.938
     - 1.020
     - 0.478
     - extracted
   * - trim step at the input, mid-scale (dac)
     - <= 0.48 mV
     - 0.388
     - 0.367
     - 0.424
     - extracted
   * - trim range at the input, smaller end from code 64 (dac)
     - >= 20 mV
     - 25.0
     - 21.8
     - 29.2
     - extracted
   * - trimmed offset drift, -40 to 85 C, code held, 16 samples (drift)
     - <= 1 mV
     - 0.945
     -
     -
     - extracted
   * - 0.5 V follower step, settling to 0.1%, full load (model)
     - <= 600 ns
     - 141
     - 313
     - 87
     - model
   * - model unity-gain frequency against the transistors' (model)
     - <= 15%
     - 1.9
     - 2.9
     - 3.7
     - model, extracted
   * - quiescent current over the input range, largest over smallest (float)
     - <= 1.25
     - 1.164
     - 1.119
     - 1.243
     - schematic

The figures below are read off the datasheet's curves (``make datasheet``, which ran
signoff/datasheet/kohl_rail_datasheet.toml on 2026-12-25 with the same three blocks
**extracted**) on the first build of the full-range trim, before the slices: that run has not been
made on this build (signoff/pending, datasheet_runs). They have no limit of their own.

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
schematics at commit e6a3f9c. That run misses the open-loop gain at ff, 85 C, 1.7 V (69.7 dB
against 70, signoff/pending) and the trim step at ss, 85 C, 1.7 V (0.490 mV, since brought to
0.471 mV by a smaller ungated DAC unit, design notes D29).

Error budget of the trimmed offset
----------------------------------

The trimmed offset at VDD/2, with the search run at the temperature of use, is at most the sum of
the first five terms below. The last two are what it gains when the temperature or the common
mode moves after the search. Each term is a worst case over the three corners unless it says
otherwise, and each names its source.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - term
     - figure
     - source
   * - half a step (rounding to nearest)
     - 0.21 mV
     - half of the largest trim step, the ungated DAC's 7-bit step at ff_hot (dac bench, 0.424
       mV in the clean-clone run, extracted)
   * - DAC nonlinearity at the mid-scale transition (s/2 + DNL, design review F10)
     - 0.12 mV (0.27 step)
     - the whole difference between the 63 to 64 step and the mean step, not half of it: the
       half-step unit shifts each decision by half the mean step, so an offset just under the
       63/64 level ends on 63 with s/2 + DNL left. The ungated DAC's nominal DNL there is 0.042
       mV (63/64 step 0.409 mV against a mean of 0.367 mV at ss_cold, 0.382 against 0.424 at
       ff_hot, dac bench in the clean-clone run); the mismatch figure is the single DAC's before
       the full-range trim (0.123 mV at ss_cold over 16 samples), which has not been rerun on
       the ungated DAC, whose 8-bit MSB carry sits at this transition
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
   * - the ungated DAC's reference at the first compare after a power-up
     - below 0.01 mV
     - NG is within REF_CI_MV mV of its final level when the first compare starts (row
       dac_reference, worst of 16 samples a corner, and 0.004 mV over ramps of 1 to 100 us and
       both clock phases in ``make powerup``). 1 mV on NG is 1.6 to 2.3% of the DAC's current
       (MR's gm over its current at the three corners), so the DAC's scale is within 0.01% at
       every decision, which moves a decision by that share of the offset being trimmed: under
       0.003 mV at the end of the range (21.8 mV at ss_cold)
   * - sum at VDD/2, searched at the temperature of use
     - 0.42 mV
     - against the limit of 0.6 mV; the worst sample of the trim bench, after a power-up, is TRIM_WORST
   * - drift over temperature, code held
     - 0.94 mV
     - largest change from its 27 C value between -40 and 85 C, trimmed at 27 C, tt, 16 samples
       (drift bench in the clean-clone run; 0.60 mV before the full-range trim). The ungated
       DAC's unit follows the tails, so its correction grows with temperature as the pairs' gm/I
       falls: the samples with codes far from 64 drift most. A new search at the temperature of
       use removes it
   * - change with common mode away from VDD/2
     - 6.5 mV
     - worst over 16 samples at tt of the offset with the code held, from 0.15 V to VDD -
       0.15 V (drift bench, common-mode sweep). One code trims the sum of both pairs' offsets,
       so the trim holds only near VDD/2 (design review F7).

Full-range trim: characteristics
--------------------------------

FULL high, the rated load, 8 fixed-seed samples a corner, from the same clean-clone run as the
table above (input_pairs, summing_stage and floating_sources extracted, the other blocks from
their schematics; the gating rows on the schematic of every block):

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
     - 1.07
     - 3.98
     - 0.663
     - pending
   * - error 2 us after each step between those levels (fullrange)
     - <= 0.6 mV
     - 1.04
     - 3.89
     - 0.648
     - pending
   * - search time from RST_N rising to DONE (fullrange)
     - <= 250 us
     - 240.3
     - 240.3
     - 240.3
     - met
   * - worst error from 0.15 V to VDD - 0.15 V, codes held (sweep)
     - <= 1.0 mV
     - 1.43
     - 4.05
     - 0.916
     - pending
   * - DM's leak at the taps over its effect at VDD/2, no mismatch (dmleak)
     - <= 0.02
     - 0.236
     - 0.766
     - 0.052
     - pending
   * - DM's leak at the taps, worst of 8 samples (dmleak)
     - <= 0.02
     - 0.299
     - 0.857
     - 0.106
     - pending
   * - NMOS slice's code step against its pair's conduction (gating, schematic)
     - <= 0.12
     - 0.070
     - 0.070
     - 0.084
     - met
   * - PMOS slice's code step against its pair's conduction (gating, schematic)
     - <= 0.12
     - 0.300
     - 0.383
     - 0.331
     - pending
   * - PMOS pair's current at the high tap over its value at VDD/2 (gating, schematic)
     - <= 0.01
     - 0.00006
     - 0.0000
     - 0.0044
     - met

Rows with the status *pending* are unmet and are listed, with their figures and the attempts
made, in signoff/pending. They share one cause (design notes, D27). The PMOS slice's drains sit at
DTP, one lvt V_SG above VSS, while the PMOS pair's drains sit at GA and GB, lower down. Near
0.15 V at the input the slice therefore has far less V_SD than the pair (0.14 V at the low tap at
tt, gating bench, schematic), and drain-induced barrier lowering in its L 0.5 devices in weak
inversion makes its share of the tail fall there (from 0.20 at VDD/2 to 0.14 near the low rail at
tt). Its unit at the low tap is then smaller than the ungated DAC's, so DM's move is not
cancelled there (row dm_leak), and what DM leaks lands on the follower's error near the low rail,
most of all at ss_cold. The step row follows the static error, because the slices have no stack
of their own to recover after a common-mode step. FULL low does not rely on DM's cancellation,
and its rows are met.

Error budget of the full-range trim
-----------------------------------

With FULL high, each of the three searches rounds to nearest, so after the search the follower's
error at the common mode of each search is at most half of that search's step plus the step's
nonlinearity at the code where it ends, plus the decision's noise and charge terms above. Where
one pair alone conducts, DM adds whatever its move on the slice and on the ungated DAC leaves
uncancelled. The three levels are judged with the rated load, and each search ran with it, so the
load's gain error at the taps is trimmed out. A code step is 2 u of differential current, and it
is referred to the input through the transconductance of the pairs that conduct at the common
mode in question. Figures are tt / ss_cold / ff_hot: the half steps from the model
bench's block decks (units_iun, units_iup over pairs_gmn_tap, pairs_gmp_tap, schematic, signoff sim
on 2026-12-25), DM's step and leak from the clean-clone run's dmleak bench (a change of 64 codes of
DM: 13.1 / 8.6 / 17.2 mV at VDD/2, -0.78 / -2.15 / +0.45 mV at the high tap and -3.10 / -6.58 /
-0.90 mV at the low tap), the gating gaps from its gating bench, the noise and charge terms as in
the single search, and the load term from the design review's run (G4). With the 8 samples' DM
codes (up to 37 codes from 64 at ss_cold), DM's leak alone accounts for most of the full-range
rows' worst figures: 37 codes times 0.103 mV is 3.8 mV at the low tap at ss_cold, against 3.98 mV
in that sample.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - term
     - figure
     - what it is
   * - half a step of DN at the high tap (NMOS pair alone)
     - 0.16 / 0.13 / 0.20 mV
     - the NMOS slice's unit at the high tap (IUN) over the NMOS pair's gm there. The model
       bench's decks print both: units_iun (benches/model/dac_units.sp) and pairs_gmn_tap
       (benches/model/input_pairs.sp).
   * - half a step of DP at the low tap (PMOS pair alone)
     - 0.20 / 0.14 / 0.26 mV
     - the PMOS slice's unit at the low tap (IUP, units_iup) over the PMOS pair's gm there
       (pairs_gmp_tap)
   * - half a step of DM at VDD/2, with its nonlinearity
     - 0.10 / 0.06 / 0.13 mV
     - DM's step at VDD/2 is 2 (uN + uP - uU) over both pairs' gm, and its half step in the
       compares is the NMOS slice's half unit, uN. Where uN differs from uN + uP - uU, the level
       that each compare tests moves off the middle of the step by \|uP - uU\| over the same gm.
       A major carry of CODEN, CODEP or CODEU at the code where DM ends adds that DAC's
       nonlinearity.
   * - DM's leak where one pair alone conducts
     - 0.012 / 0.034 / 0.007 mV a code of DM - 64 at the high tap, 0.048 / 0.103 / 0.014 at
       the low tap
     - DM's move from 64 is left over as 2 (DM - 64)(uN - uU) at the high tap and 2 (DM - 64)
       (uP - uU) at the low tap, each over that pair's gm. The dmleak bench measures it as a
       share of DM's effect at VDD/2 (rows dm_leak and dm_leak_mismatch, pending, design notes
       D27).
   * - decision noise and the switches' charge
     - about 0.04 and under 0.05 mV
     - the same terms as in the single search; the decision_taps bench judges the decisions at
       both taps (row decision_taps)
   * - a slice's share over the common mode
     - 0.070 / 0.070 / 0.084 (NMOS), 0.30 / 0.38 / 0.33 (PMOS) of the correction
     - a slice's code step follows its pair's conduction only within the gap that the gating
       rows judge (gating_n, gating_p: the step IA - IB between codes 64 and 80 against the
       pair's conduction, each over its value at VDD/2). Away from the tap where it was searched,
       a slice's correction moves by that gap times the correction. The PMOS slice's gap is the
       larger, near the low rail (D27). The sweep row (worst from 0.15 V to VDD - 0.15 V with
       the codes held) shows this term and DM's leak together.
   * - lighter load
     - up to 0.16 mV at 100 kOhm
     - the search trims the follower's error with the rated load, gain error from the load
       current included. With a lighter load that part is smaller, so the error at 0.15 V and at
       VDD - 0.15 V moves by the difference, and a search made with that load would take it out.

With FULL low, the rail behaviour is the single search's, as it was before FULL existed. The search
trims the sum of both pairs' errors and the summing stage's at VDD/2, where the slices at 64 each
add 1.5 u. Near each rail only one pair conducts, so the part of the code that cancelled the other
pair's error, and the other slice's 1.5 u, is left over there. Expect several mV near the rails
(design review, H2). The sweep bench runs this search after the full-range one, sweeps the follower
from VDD - 0.15 V down to 0.15 V with its code held, and prints the worst error of that curve as
sweep_single_mv (the curve itself goes to sweep_single.txt in its run folder). No row judges it:
in the clean-clone run its worst over 8 samples is 1.40 to 4.46 / 1.11 to 4.55 / 0.98 to 4.15 mV.

Offset over common mode
~~~~~~~~~~~~~~~~~~~~~~~

With FULL low, the follower's error is trimmed at VDD/2 and grows toward each rail, as the
paragraph above describes. With FULL high, DN and DP trim each pair at its own common mode and DM
the summing stage's error at VDD/2, so the follower's error stays small wherever DM cancels. Near
the low rail, where the PMOS slice's share falls, DM's leak and the slice's gap remain (sweep
row, pending).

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
digital simulation. Its ports are the analog core's, without the supply: INP, INM and OUT as
reals in volts, and the lines that the search logic drives, CODEN[6:0], CODEP[6:0], CODEU[7:0],
HN, HP, TRIM, PRESET, COMPARE, TAPH and TAPL. CODEM is not among them, because it drives no analog
gate. The load (RL || CL to VDD/2) is inside the model. The model routes its inputs as
trim_switches does: in normal mode it amplifies INP - INM, in preset it is a follower about the
reference (VDD/2, or VTAP_HIGH = 11 VDD/12 while TAPH is high, or VTAP_LOW = VDD/12 while TAPL is
high), and in compare both inputs sit at the reference.

Over the common mode cm the model carries each pair's conduction as a logistic curve,
rN = 1/(1 + exp(-(cm - XN)/WN)) and rP = 1/(1 + exp((cm - XP)/WP)), and the input stage's
transconductance is rN GN + rP GP. Each slice acts with its pair's conduction and the ungated
DAC at every common mode, so the error current into the summing stage is::

   error = rN (AN + IUN nN) + rP (AP + IUP nP) + S0 + IUU nU

with nN = 2 CODEN - 127 + 0.5 while HN is high and 2 CODEN - 127 - 0.5 while it is low, nP the
same of CODEP and HP, and nU = 2 CODEU - 255. The offset referred to the input is
VOS + error / (rN GN + rP GP). AN, AP and S0 are the NMOS pair's, the PMOS pair's and the summing
stage's errors (0 by default), and a testbench sets them to place an offset where it wants
one. IUN, IUP and IUU are the units of the NMOS slice, the PMOS slice and the ungated DAC, each
half the differential current of one code step. The model takes the codes as the search logic
applies them, so the mapping of DM onto the slices and the ungated DAC is the RTL's alone.

The model is two nodes and a Miller branch, stepped forward at a fixed time step:

* the input stage gives i1 = s ISLEW tanh(GM1 v_id / ISLEW) through one pole at FP1, where
  v_id = GP - GM plus the offset at GP's level, and s = (rN GN + rP GP)/(GN + GP) scales the
  steered current to the tails that conduct;
* node 1 (the summing stage's output, NC and ND together) has R1 and C1 to ground and feeds the
  output devices, which give GM2 v1 into OUT, limited to ISOURCE and ISINK;
* CC in series with RZ, and CF beside them, join node 1 and OUT; OUT has GO2, C2 and the load;
* node 1 stays within its reach (V1_LOW, V1_HIGH) and OUT within VOL and VOH.

The dominant pole is 1/(R1 CC GM2 R_out), the unity-gain frequency GM1/(2 pi (CC + CF)), the
non-dominant pole GM2 CC/(C1 C_out + CC (C1 + C_out)) and the zero 1/(CC (1/GM2 - RZ)), which RZ
places in the left half-plane. The slew rate is ISLEW/(CC + CF).

The time step DT is 0.2 ns. The fastest time constant of the fitted model is that of the follower
that the trim's preset makes of it, 2.50 ns at tt, 2.70 ns at ss_cold and 2.46 ns at ff_hot (model
bench, schematic, `signoff sim` on this build; the open loop's fastest is the input stage's pole,
3.2 ns), so each time constant spans at least 12 steps. At 0.1 ns the model's unity-gain
frequency was 0.2% lower and its settling the same within 0.4 ns. The model bench computes the fitted model's poles in both modes and fails if DT is more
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
     - the pairs with their slices, the slices' drains held at the folding nodes' levels: both
       pairs' gm (AC) and their current fully steered (DC, either sense, the weaker taken); each
       pair's gm at its tap (printed, for the error budget); a common-mode sweep of each pair's
       whole current, its slice's included, fitted to XN, WN, XP, WP; GN and GP in the ratio of
       the pairs' gm at VDD/2
   * - summing_stage
     - with the floating sources, loaded by the pairs with their slices, both dividers and the
       ungated DAC at the mid-scale codes: R1 and its part of C1, and the current gain from the
       pairs to node 1 at 10 kHz and 10 MHz, which gives GM1 and FP1
   * - output_stage
     - GM2, GO2, C2 and its part of C1; CC, RZ and CF from the transfer admittance at 10 kHz and
       10 MHz; swing and drive with the gates as far as the first stage takes them
   * - dac_units
     - the three units at the common modes where they act, with the bias and folding nodes held at
       the amplifier's operating point: the NMOS slice's divider with GP and GM at the high tap,
       the PMOS slice's at the low tap, the ungated DAC at VDD/2. Each DAC is stepped from code 0
       to full scale at once, and its unit is the change of IA - IB over 2 x 127 units (a slice) or
       2 x 255 (the ungated DAC): IUN, IUP and IUU. Taken over the whole range, the unit holds for
       every code. A unit that is not positive fails the fit.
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

   * - fitted (model bench in the clean-clone run)
     - tt
     - ss_cold
     - ff_hot
   * - GM1 (uS)
     - 210.8
     - 168.2
     - 255.4
   * - CC + CF (pF)
     - 2.65
     - 2.98
     - 2.35
   * - RZ (kOhm)
     - 4.09
     - 4.48
     - 3.64
   * - GM2 (mS)
     - 1.69
     - 1.42
     - 2.03
   * - IUN / IUP / IUU (nA)
     - 22.4 / 20.5 / 23.2
     - 15.0 / 11.6 / 16.9
     - 32.1 / 31.8 / 31.6
   * - model unity-gain frequency (MHz)
     - 12.67
     - 8.71
     - 16.76
   * - transistors' unity-gain frequency (MHz)
     - 12.43
     - 8.97
     - 16.16

The model's unity-gain frequency is within 1.9 / 2.9 / 3.7% of the transistors' in that run; in
the first build it was 8 to 12% above them. The cause is that NC and ND
do not move together near the crossover: in the openloop deck at tt and 13 MHz, NC swings 0.73
of OUT's swing and ND 0.45, while the model drives both output devices from one node. The model's
DC gain is also higher than the transistors' (85 against 81.6 dB at tt), because R1 is read with
the folding nodes fed by ideal currents. Neither matters for a digital simulation of the trim or
of a slow loop. Use the transistor benches for stability and settling near the crossover.

A Miller capacitor drawn ten times too large (the planted fault tests/faults/miller_decimal.patch)
is read by the fit as CC = 26.2 pF and makes the model settle in 1728 ns at tt (the model bench
on the copy with the fault applied, in the clean-clone run, extracted), which the settling_model
row catches. The transistors slow down with it (1.69 MHz), so the model still agrees with them
within 3.6% (6.6% at ss_cold).

Search logic
------------

``rtl/kohl_rail_trim.sv`` is the search logic, the same code in simulation and synthesis. In the
ngspice benches it runs through d_cosim inside ``sim/kohl_rail_trim_cosim.sv``, which only gives
the registers a reset edge at time 0.

The self-checking testbench (benches/logic/kohl_rail_trim_tb.sv, run by benches/logic.sh) runs
the RTL around the real-number model and an independent model of its code mapping in the bench:
with FULL low, sub-step offsets on either side of every decision level, offsets across the trim
range and beyond it on both sides, and resets; with FULL high, every level of every search with an
ideal comparator and through the model, DM of either sign, sums clamped on trial and at either
end with SAT, FULL toggled in reset and after e0 (read only at e0), a reset in every search and
entry, and the DONE limits of 100 and 250 us; and it fails if a code line changes twice at one
instant or between CLK falls (1055 cases). The reset test runs the RTL and the netlist that the stock flow
synthesises, and fails on any unknown output after reset.

The logic goes through the kit's stock OpenROAD flow for sky130hd (flow/run_flow.sh) to a routed
block of 60 x 60 um, timed at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) Liberty corners with
a 5% derate.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - logic figure (bench, clean-clone run)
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
     - 194.4
   * - worst hold slack over both corners (flow)
     - >= 0 ns
     - 0.257
   * - routing violations and unrouted nets (flow)
     - 0
     - 0
