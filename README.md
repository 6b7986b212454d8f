# kohl_rail

A trimmed rail-to-rail input/output operational amplifier for the analog peripheral set of a
SKY130 microcontroller: 1.7 to 1.9 V, -40 to 85 C, driving 10 kOhm || 10 pF returned to VDD/2 as a
follower, gain stage or ADC driver, with at least 8 MHz of unity-gain frequency and an offset of
at most 0.6 mV after a 7-bit successive-approximation search at power-up that uses the amplifier
as its own comparator. Transistor level, on the sky130A kit.

The topology is the low-voltage complementary folded-cascode amplifier with a floating class-AB
output control (Hogervorst, Tero, Eschauzier and Huijsing, IEEE JSSC 1994): complementary lvt input
pairs, a folded-cascode summing stage, and a class-AB output whose quiescent current is set by a
floating current source biased as two translinear loops; Miller compensation with series
resistors (cap_mim_m3_1, res_high_po); a beta-multiplier bias with start-up; and a trim made of
an 8-bit binary current-steering DAC that acts at every common mode and two 7-bit dividers, each
steering a fixed slice of one input pair's own tail current, so that each divider acts exactly
where its pair conducts.

```
            trim_switches                  input_pairs             summing_stage          output_stage
 INP ──S──┐  normal:  INP->GP, INM->GM     NMOS pair+slice ─FA/FB─► PMOS cascoded mirror   MPO (pfet lvt)
 INM ──S──┤  preset:  REF->GP, OUT->GM     PMOS pair+slice ─GA/GB─► NMOS wide-swing mirror MNO ───────► OUT
 OUT ─────┤  compare: REF->GP, REF->GM     lvt, tails MNT and MPT  │ floating source NA-NB   │ Cc─Rz to OUT, x2
 REF <── VMID, VTH or VTL of the divider (res_high_po, on in trim)  │ class-AB control NC-ND  (never switched)
 bias: beta multiplier + start-up ─► VBN, VBP, VCN, VCP, stacks VNAB/VPAB (class AB) and VPF/VNF, IDAC
 trim_div_n (DN): the NMOS slice's DTN to FB (IA) or FA (IB), 7 bits + half unit, common-gate nfet lvt
 trim_div_p (DP): the PMOS slice's DTP to GA (IA) or GB (IB), 7 bits + half unit, common-gate pfet lvt
 trim_dac: 8 bits, ungated, sinks from FB (IA) or FA (IB) at every common mode, unit set by IDAC
 current switch MPSW (input_pairs): the PMOS tail's current to VSS once TP reaches VCP + V_SG
 decision: auto-zeroed kit inverter (MIM coupling) ─► kit inverter ─► kit D flip-flop on CLK↑
 kohl_rail_trim (SystemVerilog SAR, through ngspice d_cosim): CLK, RST_N, CMP, FULL ─► CODEU, CODEN, CODEP,
   HN, HP, CODEM, TRIM, PRESET, COMPARE, TAPH, TAPL, DONE, SAT (each code line and complement: one kit inv_1)
```

The upper and lower sources of the summing stage are both cascoded mirrors fed from the left
branch, which carries the floating source's current, so each half of the floating source closes
a translinear loop with its own stack in the bias cell and the class-AB branch carries the same
current whichever input pair conducts ("Design of a low-voltage rail-to-rail CMOS operational
amplifier", sections 3.4 to 3.6). During the trim search, GM's switch to VMID and the loop switch
make before they break (kit cells inside trim_switches), and leaving trim opens both.

Each input pair has a slice on its tail node: MN3 and MN4 (nfet_01v8_lvt W 2.5 L 0.5) on TN,
MP3 and MP4 (pfet_01v8_lvt W 13 L 0.5) on TP, one gate on GP and one on GM, with the drains tied
(DTN, DTP). A slice takes a fixed share of the current its pair conducts (about 0.18 of the NMOS
tail and 0.20 of the PMOS tail at VDD/2, tt), stops where its pair stops and carries no signal.
The tails are whole fingers of the bias diodes (MNT 8 x 2 um, MPT 8 x 12 um), so the two tails
move alike over the corners (design notes, D24). Each slice's divider splits its current in
binary weights and returns it to the folding nodes on one side or the other. trim_div_n (DN) is
made of common-gate nfet_01v8_lvt devices in weak inversion, with their gates on VDD and their
sources on DTN. Bit k is 2^k units of W 1 L 8, a half unit follows, and pfet switches steer each
bit to FB (IA) or FA (IB). trim_div_p (DP) is made of common-gate pfet_01v8_lvt devices with
their gates on VSS and their sources and bodies on DTP, units of W 0.5 L 16 and a half unit of two
units in series, steered by nfet switches into GA (IA) or GB (IB). The ungated DAC trim_dac has 8
bits of nfet_01v8 units (W 1 L 20) under lvt cascodes, one switch pair a bit, and sinks from FB
(IA) or FA (IB) at every common mode. Its reference of 22 units is fed from the bias cell's MDAC
and MDAC2, two pfets of W/L 12/12.5 with the tails' finger width, so its unit follows the tails.
The reference node carries about 26 pF of unit gates, so a start-up circuit beside it (MKR, MKS,
MKP, MKN) charges it from 1 uA until it carries 11/14 of its final current, and the reference has
settled by the search's first compare after a power-up.

The unit u is about 23 nA for the ungated DAC, 22 nA for the NMOS slice at the high tap and
20 nA for the PMOS slice at the low tap (tt, schematic, where the gating bench and the model
bench's dac_units deck agree). The differential current, IA side less IB side, of a slice at
code c is (2c - 127 + 0.5) u while its half unit is on IA and (2c - 127 - 0.5) u once it has
moved to IB. That of the ungated DAC at code U is (2U - 255) u.

## Results

Every figure below comes from one run, `bash .ci/run` (which runs `signoff run` on every
configuration) on a clean clone of commit bc5e194 on 2026-12-25, with **input_pairs, summing_stage
and floating_sources extracted** from their Magic layouts (wiring capacitance only) and
output_stage, bias, trim_dac, trim_div_n, trim_div_p and trim_switches from their schematics.
signoff prints these rows as "met on the schematic" because six blocks have no layout yet. The
float and gating rows come from `signoff run signoff/kohl_rail_float.toml` in the same run, on the
**schematic** of every block, because they read device probes. Corners: tt 1.8 V 27 C; ss_cold ss
1.7 V -40 C, res and cap high; ff_hot ff 1.9 V 85 C, res and cap low. Mismatch: 16 fixed-seed
samples a corner for the FULL-low rows, 8 for the full-range and DM-leak rows. Project targets are
printed beside the limits where the project keeps a tighter figure of its own. Rows marked
*pending* are unmet and listed with their attempts in `signoff/pending`.

| row | limit (project target) | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DC gain (openloop) | >= 70 dB (75) | 76.7 | 73.8 | 70.7 | met (target pending at ss_cold and ff_hot) |
| unity-gain frequency (openloop) | >= 8 MHz (9 at ss_cold) | 12.4 | 8.97 | 16.2 | met (target pending at ss_cold) |
| phase margin (openloop; pm_margin at 58) | >= 55 deg (58) | 68.7 | 76.0 | 58.1 | met |
| follower error, 0.15 V to VDD-0.15 V, mid-scale codes (follower) | <= 5 mV (3) | 0.91 | 0.91 | 0.69 | met |
| trimmed offset, FULL low, worst of 16 samples (trim) | <= 0.6 mV (0.45) | 0.194 | 0.139 | 0.218 | met |
| untrimmed offset, worst of 16 samples (trim, stretch) | <= 25 mV | 5.69 | 6.04 | 5.35 | met |
| untrimmed offset, larger of mean +/- 3 sigma over 16 samples (trim, F6) | <= 15 mV | 8.15 | 8.70 | 7.59 | met |
| supply current, no signal (idle) | <= 250 uA (210) | 142.1 | | | met |
| whole circuit: power-up, search, follower (system) | <= 5 mV | 0.220 | 0.263 | 0.561 | met |
| search time, FULL low (system) | <= 100 us | 80.3 | 80.3 | 80.3 | met |
| start-up, ramps of 1 us and 100 us (startup) | <= 20 us | 0.04, 0 | 0.19, 0 | 0, 0 | met |
| PSRR at DC (psrr, stretch) | >= 60 dB | 115.8 | 101.1 | 94.0 | met |
| decision: wrong of 32 cases at four phase skews, VDD/2 (decision, R3, F4) | 0 | 0 | 0 | 0 | met |
| decision: wrong of 16 cases at the two taps (decision_taps) | 0 | 0 | 0 | 0 | met |
| gain of 2 after DONE and after a reset in a preset (gain2, F5) | <= 2 mV | 0.938 | 1.020 | 0.478 | met |
| FULL low trim step at the input (dac, R7, F3, P1) | <= 0.48 mV | 0.388 | 0.367 | 0.424 | met |
| FULL low trim range, smaller end (dac, R7, P1) | >= 20 mV | 25.0 | 21.8 | 29.2 | met |
| FULL high: error at 0.15 V, VDD/2, VDD-0.15 V, worst of 8 samples (fullrange, G1, G4) | <= 0.6 mV | 1.07 | 3.98 | 0.663 | pending |
| FULL high: error 2 us after each step between them, worst of 8 (fullrange, G2, H6) | <= 0.6 mV | 1.04 | 3.89 | 0.648 | pending |
| FULL high: search time (fullrange) | <= 250 us | 240.3 | 240.3 | 240.3 | met |
| FULL high: worst error from 0.15 V to VDD-0.15 V, codes held, worst of 8 (sweep, G3) | <= 1.0 mV | 1.43 | 4.05 | 0.916 | pending (met at ff_hot) |
| DM's leak at the taps over its effect at VDD/2, no mismatch (dmleak, P2) | <= 0.02 | 0.236 | 0.766 | 0.052 | pending |
| DM's leak at the taps, worst of 8 samples (dmleak, P2) | <= 0.02 | 0.299 | 0.857 | 0.106 | pending |
| quiescent current over the input range, largest over smallest (float, F1, H5, schematic) | <= 1.25 | 1.164 | 1.119 | 1.243 | met |
| smaller of M15 and M16 over their sum at VDD/2 (float, F1, schematic) | >= 0.25 | 0.477 | 0.435 | 0.479 | met |
| NMOS slice's code step against its pair's conduction (gating, G3, H1, schematic) | <= 0.12 | 0.070 | 0.070 | 0.084 | met |
| PMOS slice's code step against its pair's conduction (gating, G3, H1, schematic) | <= 0.12 | 0.300 | 0.383 | 0.331 | pending |
| PMOS pair's share at the high tap (gating, P3, schematic) | <= 0.01 | 0.00006 | 0.0000 | 0.0044 | met |
| trimmed offset drift, -40 to 85 C, code held, 16 samples (drift, stretch) | <= 1 mV | 0.945 | | | met |
| model: 0.5 V follower step to 0.1% (model) | <= 600 ns | 141 | 313 | 87 | met |
| model: unity-gain frequency against the transistors' (model) | <= 15% | 1.9 | 2.9 | 3.7 | met |
| logic: failed checks of the self-checking testbench (logic) | 0 | 0 | | | met |
| logic: outputs unknown after reset, RTL and netlist (logic) | 0 | 0 | | | met |
| logic: worst setup / hold slack, slow and fast corners, 5% derate (flow) | >= 0 ns | 194.4 / 0.257 | | | met |
| logic: routing violations and unrouted nets (flow) | 0 | 0 | | | met |

The model rows come from the real-number model fitted at each corner (doc/datasheet.rst); the
logic and flow rows have no corner. Planted faults, each caught in the same run: the loop
interlock (gain2_error), a Miller capacitor ten times too large (settling_model), SAT taken from
the code on trial, the taps swapped between the DN and DP searches and -DM left off the ungated
DAC (logic_bench), a missing well strap in floating_sources (its LVS), and the NMOS slice's drains
returned to VDD (gating_n, in signoff/kohl_rail_float.toml).

FULL low, the default, meets every row of the specification at every corner. FULL high's rows at
the rails are pending: the PMOS slice's share falls near the low rail, so DM, applied on both
slices and taken back on the ungated DAC, does not cancel at the low tap (design-notes D27; the
datasheet's error budget of the full-range trim). The datasheet, doc/datasheet.rst, gives these
figures with the error budgets and the main curves. What is not met or not built is listed, with
its reason, in `signoff/pending`. The crossing corners (sf, fs, the supply and temperature
crossings, and the passives opposed) are run by `make crossings`, outside CI; their table
(doc/crossings.md) is from commit e6a3f9c, before the ungated DAC's unit was trimmed (design-notes
D29): there the open-loop gain at ff, 85 C, 1.7 V is 69.7 dB against 70 (signoff/pending,
crossings) and the trim step at ss, 85 C, 1.7 V 0.490 mV, 0.471 mV since D29.

## Layout

The three core blocks are drawn by short Magic Tcl scripts (`layout/*.tcl`, sharing the drawing
procedures of `layout/draw.tcl`) and built by `make layout`. Each has its own sign-off
configuration of kind analog: zero DRC errors in Magic and the kit's KLayout deck, an LVS match
in netgen, capacitance extraction and one row on the block alone.

| block | size | matching | row (extracted, tt / ss_cold / ff_hot) |
|---|---|---|---|
| input_pairs | 38.6 x 44.5 um | each pair in four fingers a device and each slice device in one finger, in one-row common centroids with dummies, the slices symmetric about the centre; MPSW in four fingers beside the PMOS pair | gm of both pairs at VDD/2: 236 / 247 / 215 uS (at least 200; signoff run signoff/input_pairs.toml, extracted) |
| summing_stage | 41.8 x 50.2 um | MP5/MP6 cross-quad over two rows, cascodes and lower mirror interleaved (ABBA) with dummies | output resistance at NC and ND: 5.29 / 4.61 / 2.72 MOhm (at least 2.4) |
| floating_sources | 28.6 x 22.3 um | MP15/MN16 at the centre between the halves of MP17/MN18, three n-wells (NC, NA, NC) | floating-source current at VDD/2, the bias cell's schematic at the same corner feeding it: 10.74 / 6.53 / 15.25 uA (5.9 to 17.3); in the whole amplifier M15 + M16 carry 10.43 / 6.32 / 14.83 uA (float bench, schematic) |

![input pairs](doc/layout_input_pairs.png)
![summing stage](doc/layout_summing_stage.png)
![floating sources](doc/layout_floating_sources.png)

## Use

Two commands do everything, set-up included:

    make system    # the main job: the whole circuit (power-up, trim search, follower) at tt
    make test      # the unit tests, every configuration in signoff/ through signoff run, then signoff/pending

`make` alone builds the leaf netlists (xschem), the search logic for ngspice's d_cosim (Icarus)
and the drawn blocks (Magic). CI runs `bash .ci/run`, which installs what the build calls and
runs `make test`. Outside CI, `make crossings` runs the crossing corners and writes
doc/crossings.md, `make powerup` runs the trim after a power-up at supply ramps of 1, 10 and
100 us and two clock phases and writes doc/powerup.md, `make flow` takes the search logic through the stock OpenROAD flow into
build/flow, and `make datasheet` rebuilds the datasheet's curves (doc/datasheet_*.png).

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
d_cosim and Icarus's vpi, xschem, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME (platform sky130hd), GNU make, python3 with NumPy, and the
sky130A kit under $PDK_ROOT. `make datasheet` also needs matplotlib. **signoff** is the project's sign-off: its last line is its
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on the
pending list; SIGNOFF FAIL means that something not listed failed.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| INP, INM | input | non-inverting and inverting inputs |
| OUT | output | drives 10 kOhm \|\| 10 pF returned to VDD/2 |
| CLK | input | 100 kHz clock for the trim search |
| RST_N | input | low: normal mode with the codes at mid-scale (both slices at 64, the ungated DAC at 129); its rise, at least 20 us after VDD reaches 95%, starts the search |
| FULL | input | latched at e0, the first CLK fall with RST_N high: low runs the single search at VDD/2 (at most 100 us), high the full-range search (at most 250 us) |
| DONE | output | the search has ended and the codes are held |
| SAT | output | a code ended at 0 or 127, so an offset was outside its trim range. With FULL low this is DM, with FULL high any of DN, DP, DM, CODEN and CODEP |
| CODEM0..CODEM6 | output | DM, the code searched at VDD/2 in either mode, for test; it drives no analog gate |
| CODEN0..CODEN6, CODEP0..CODEP6 | output | the NMOS and PMOS slices' codes as applied, for test: 64 with FULL low, DN + DM - 64 and DP + DM - 64 (held within 0 to 127) with FULL high |
| CODEU0..CODEU7 | output | the ungated DAC's code as applied, for test: 2 DM + 1 with FULL low (bit 0 low in DM's compares), 192 - DM with FULL high |

## Modes

| mode | how | what the amplifier does |
|---|---|---|
| normal | RST_N low, or DONE high | follows INP and INM with the codes held (mid-scale while RST_N is low) |
| trim, FULL low | RST_N rises with FULL low | inputs taken away for 8 clock periods: DM searched at VDD/2 on the ungated DAC's upper 7 bits; both slices stay at 64 |
| full-range trim, FULL high | RST_N rises with FULL high | inputs taken away for 24 clock periods: DN searched at the high tap, DP at the low tap, DM at VDD/2 |

FULL low runs the search of the specification: one 7-bit code c, searched at VDD/2 on the ungated
DAC's bits 7 to 1, with bit 0 as its half step (U = 2c + 1 held, 2c in each compare). The slices
stay at 64 with their half units added. The held code cancels the sum of both pairs' errors and
the summing stage's at VDD/2. Near each rail only one pair conducts, so the part of the code that
cancelled the other pair's offset is left over there, as it was before FULL existed.

With FULL high, DN is searched at the high tap (11 VDD/12, about VDD - 0.15 V, the NMOS pair
alone), DP at the low tap (VDD/12, the PMOS pair alone) and DM last at VDD/2. DM is applied as +DM
on both slices and -DM on the ungated DAC (CODEN = DN + DM - 64, CODEP = DP + DM - 64, each held
within 0 to 127, and CODEU = 192 - DM). Where one pair alone conducts, its slice's +DM and the
ungated DAC's -DM cancel. At VDD/2, where both slices act, the net is +DM. Taken as currents into
the folding nodes, the error over the common mode CM is

    E(CM) = rN (AN + DN + DM) + rP (AP + DP + DM) + S0 - DM

where rN and rP are the pairs' conduction (1 at VDD/2, 0 where the pair is off), AN and AP the
pairs' errors and S0 the summing stage's. DN then trims the follower's error at the high tap,
DP at the low tap, and DM finds what is left at VDD/2, the summing stage's own error, so the
follower's error is trimmed at every common mode, not at VDD/2 alone. The limits of this are
listed in `signoff/pending` (design notes, D27). Near the low rail the PMOS slice's share falls,
so DM does not cancel at the low tap, and the full-range rows are unmet, most of all at ss_cold.
FULL low does not use DM's cancellation, and every row of the specification holds.

## Trim sequence

The search logic (rtl/kohl_rail_trim.sv) changes state on CLK's falling edges. The decision CMP
is sampled by a kit flip-flop on CLK's rising edges, at the end of each compare, and CMP = 1
means that the code on trial is too high. e0 is the first CLK fall with RST_N high, where FULL is
latched. The codes applied to the DACs are registered at the same CLK fall as the searched codes,
from FULL as latched, so no code line glitches at the start of a compare.

| edge | FULL low | FULL high |
|---|---|---|
| e0 | TRIM = 1; DM's entry: PRESET = 1 for the whole next period | TRIM = 1, TAPH = 1; DN's entry (CODEU = 128) |
| e1 to e8 | DM's seven decisions, bit 6 first; in decision states PRESET = CLK and COMPARE = not CLK, and CODEU[0] (DM's half step) is low while COMPARE is high | DN's seven decisions at the high tap; HN is low while COMPARE is high |
| e8 | TRIM = PRESET = COMPARE = 0, DONE = 1, SAT = 1 if DM is 0 or 127 | TAPH = 0, TAPL = 1; DP's entry and then its seven decisions at the low tap; HP is low while COMPARE is high |
| e16 | | TAPL = 0; DM's entry and its seven decisions at VDD/2; HN is low while COMPARE is high |
| e24 | | TRIM = PRESET = COMPARE = 0, DONE = 1, SAT = 1 if any of DN, DP, DM, CODEN and CODEP is 0 or 127 |

The search ends 8 periods after e0 with FULL low (at most 90 us after RST_N rises) and 24 periods
after it with FULL high (at most 250 us). A reset in any search returns the codes to mid-scale
(DN, DP, DM, CODEN and CODEP to 64, CODEU to 129). In trim_switches, GM's switch to the reference
and the loop switch make before they break at every change between PRESET and COMPARE, and TRIM
falling opens both. The reference is VMID, or the divider's high or low tap while TAPH or TAPL is
high.

## Trim polarity

Each correction's IA side is the one that moves OUT up as its code rises: FB for DN and the
ungated DAC, which sink from the upper folding nodes, and GA for DP, which sources into the lower
ones. A higher code sinks more from FB (or sources more into GA), which moves OUT up, and the
decision (DEC = 1 when OUT rose in compare) tells the search that the code is too high. Each
search's half step is added in normal mode and in preset and moved to the IB side in the compares
of that search, so each compare tests the held code minus half a step. The search that clears
the bit on trial when OUT rises then ends at the code nearest to balance, with the held residual
within half a step. The half steps are:

| search | its half step | low in its compares |
|---|---|---|
| DM, FULL low | the ungated DAC's bit 0 (2 u of its 4 u step) | CODEU[0] |
| DN | the NMOS slice's half unit (1 u of its 2 u step) | HN |
| DP | the PMOS slice's half unit | HP |
| DM, FULL high | the NMOS slice's half unit | HN |

With FULL low, the slices held at 64 with their half units added each carry a differential
current of 1.5 u where their pair conducts; the search at VDD/2 takes it out with the rest.

## Files

| path | what |
|---|---|
| xschem/*.sch, *.sym | the nine leaf cells: input_pairs (with the slices), summing_stage, floating_sources, output_stage, bias, trim_dac, trim_div_n, trim_div_p (the last three typed out by scripts/gen_trim_dac.py), trim_switches |
| spice/kohl_rail.spice | the top cell and kohl_rail_core, hand-written SPICE |
| spice/kohl_rail_logic.spice | the search logic's wrapper: d_cosim, bridges, kit flip-flop, clock buffer, one kit inv_1 for each code line and for each complement, kit buffers for the phases and outputs |
| rtl/kohl_rail_trim.sv | the successive-approximation search and the code mapping, synthesisable SystemVerilog, the same code in simulation and synthesis |
| sim/kohl_rail_trim_cosim.sv | the search logic as ngspice's d_cosim runs it (a reset edge at time 0) |
| model/kohl_rail_model.sv | the real-number model for the SoC's digital simulation (doc/datasheet.rst) |
| flow/ | the search logic's OpenROAD flow: config.mk, constraint.sdc, run_flow.sh |
| layout/*.tcl | Magic scripts of the drawn blocks; scripts/layout_png.py draws their pictures |
| benches/*.sp | plain ngspice benches (doc/benches.rst says what each runs and prints and what each costs) |
| benches/dmleak.sp | DM moved by 32 codes either way with DN and DP held: its pull on the follower at both taps over its pull at VDD/2 |
| benches/normal_mode.spice | the analog core's logic-level inputs held in normal mode at mid-scale through kit cells, for benches with a DC operating point |
| benches/code_lines.spice | every logic-level input of the analog core from a separate source through kit cells, for the DC benches that set codes (dac, gating, sweep, dmleak) |
| benches/model.py, benches/model/ | the model bench: block decks at the operating point, the fit, the model's own bench |
| benches/model/dac_units.sp | the unit of each slice at its tap and of the ungated DAC at VDD/2 (IUN, IUP, IUU of the model) |
| benches/logic.sh, benches/logic/ | the logic bench: the self-checking testbench and the reset test |
| benches/flow.sh | the flow bench: slack and violations of the routed search logic |
| benches/datasheet/, scripts/plot_datasheet.py | the datasheet's plotting decks and the script that draws them |
| scripts/kohl_rail_fit.py, scripts/step_response.py | the model fit and the settling measurement of a step, shared by the model bench and the plots; tests/test_*.py test them, the flow's report reader and the plot readers |
| signoff/ | kohl_rail.toml (the whole circuit), kohl_rail_float.toml (the rows read by device probes: float, gating and tap share), one analog configuration a drawn block, crossings/ (make crossings), datasheet/ (make datasheet), kohl_rail.limits.toml (equal copy of the locked limits), pending |
| tests/faults/ | planted faults, applied by signoff to a copy of the project: among them slice_to_vdd.patch (the NMOS slice's drains returned to VDD, caught by gating_n) and dm_ungated_left_off.patch (the ungated DAC left at 128 with FULL high, caught by the logic bench) |
| scripts/gen_trim_dac.py | types out xschem/trim_dac, trim_div_n and trim_div_p (.sch and .sym); signoff compares the committed copies with fresh ones |
| tests/cases/ | inputs of the unit tests |
| doc/datasheet.rst | the datasheet: ports, operating conditions, characteristics, error budget, model, curves |
| doc/design_review.rst | the review table: R1 to R9, F1 to F11, G1 to G8, and H1 to H8 and P1 to P5 of the full-range trim, their fixes and what covers them |
| doc/design-notes.md | design failures met, with cause and fix |
| doc/crossings.md, .csv | the last crossing run's table |
| doc/powerup.md, .csv | the last `make powerup` table: the trim after a power-up at each supply ramp and clock phase |
