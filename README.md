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
resistors (cap_mim_m3_1, res_high_po); a beta-multiplier bias with start-up; a 7-bit binary
current-steering trim DAC.

```
            trim_switches                  input_pairs             summing_stage          output_stage
 INP ──S──┐  normal:  INP->GP, INM->GM     NMOS pair (lvt) ─FA/FB─► PMOS cascoded mirror   MPO (pfet lvt)
 INM ──S──┤  preset:  REF->GP, OUT->GM     PMOS pair (lvt) ─GA/GB─► NMOS wide-swing mirror MNO ───────► OUT
 OUT ─────┤  compare: REF->GP, REF->GM          tails              │ floating source NA-NB   │ Cc─Rz to OUT, x2
 REF <── VMID, VTH or VTL of the divider (res_high_po, on in trim)  │ class-AB control NC-ND  (never switched)
 bias: beta multiplier + start-up ─► VBN, VBP, VCN, VCP, translinear stacks VNAB/VPAB, VBND, VBNM
 trim_dac_n, _p, _m: DN, DP, DM, 7 bits each, every bit a replica of its pair's half gated by GP
 current switch MPSW (input_pairs): the PMOS tail's current to VSS once TP reaches VCP + V_SG
 decision: auto-zeroed kit inverter (MIM coupling) ─► kit inverter ─► kit D flip-flop on CLK↑
 kohl_rail_trim (SystemVerilog SAR, through ngspice d_cosim): CLK, RST_N, CMP, FULL ─► CODEN, CODEP, CODEM,
   TRIM, PRESET, COMPARE, DUMPN, DUMPP, DUMPM, TAPH, TAPL, DONE, SAT
```

The upper and lower sources of the summing stage are both cascoded mirrors fed from the left
branch, which carries the floating source's current, so each half of the floating source closes
a translinear loop with its own stack in the bias cell and the class-AB branch carries the same
current whichever input pair conducts ("Design of a low-voltage rail-to-rail CMOS operational
amplifier", sections 3.4 to 3.6). During the trim search, GM's switch to VMID and the loop switch
make before they break (kit cells inside trim_switches), and leaving trim opens both.

## Results

Every figure below comes from one run, `bash .ci/run` (which runs `signoff run` on every
configuration) on a clean clone on 2026-12-25, with **input_pairs, summing_stage and
floating_sources extracted** from their Magic layouts (wiring capacitance only) and output_stage,
bias, trim_dac_n, trim_dac_p, trim_dac_m and trim_switches from their schematics. signoff prints
these rows as "met on the schematic" because six blocks have no layout yet. The float and gating
rows come from `signoff run signoff/kohl_rail_float.toml` in the same run, on the **schematic** of
every block, because they read device probes. Corners: tt 1.8 V 27 C; ss_cold ss 1.7 V -40 C, res
and cap high; ff_hot ff 1.9 V 85 C, res and cap low. Mismatch: 16 fixed-seed samples a corner for
the FULL-low rows, 8 for the full-range rows. Project targets are printed beside the limits where
the project keeps a tighter figure of its own. Rows marked *pending* are unmet and listed with
their attempts in `signoff/pending`. Two rows come from other runs of the same day: the sweep row
from `signoff sim signoff/kohl_rail.toml sweep` with DN's tail copies at W 0.6 (now 0.5), and the
ff_hot full-range figures from 5 of the 8 samples, because the clean-clone run was stopped there.
The decision benches' ss_cold runs had not finished in that run, because of the solver (design
notes, D23); their ss_cold figures come from `signoff sim` with the default solver. The float and gating rows come from
`signoff sim signoff/kohl_rail_float.toml` runs of the final circuit on the same day.

| row | limit (project target) | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DC gain (openloop) | >= 70 dB (75) | 81.5 | 77.7 | 77.7 | met |
| unity-gain frequency (openloop) | >= 8 MHz (9 at ss_cold) | 12.9 | 9.52 | 16.1 | met |
| phase margin (openloop; pm_margin at 58) | >= 55 deg (58) | 67.0 | 75.3 | 58.3 | met |
| follower error, 0.15 V to VDD-0.15 V, codes 64 (follower) | <= 5 mV (3) | 0.60 | 0.75 | 1.08 | met |
| trimmed offset, FULL low, worst of 16 samples (trim) | <= 0.6 mV (0.45) | 0.183 | 0.172 | 0.197 | met |
| untrimmed offset, worst of 16 samples (trim, stretch) | <= 25 mV | 7.17 | 7.56 | 6.96 | met |
| untrimmed offset, larger of mean +/- 3 sigma over 16 samples (trim, F6) | <= 15 mV | 11.3 | 12.1 | 10.8 | met |
| supply current, no signal (idle) | <= 250 uA (210) | 163.5 | | | met |
| whole circuit: power-up, search, follower (system) | <= 5 mV | 0.287 | 0.598 | 0.234 | met |
| search time, FULL low (system) | <= 100 us | 80.3 | 80.3 | 80.3 | met |
| start-up, ramps of 1 us and 100 us (startup) | <= 20 us | 0.62, 0 | 2.18, 0 | 0.23, 0 | met |
| PSRR at DC (psrr, stretch) | >= 60 dB | 88.8 | 75.1 | 90.1 | met |
| decision: wrong of 32 cases at four phase skews, VDD/2 (decision, R3, F4) | 0 | 0 | 0 | 0 | met |
| decision: wrong of 16 cases at the two taps (decision_taps) | 0 | 0 | 0 | 0 | met |
| gain of 2 after DONE and after a reset in a preset (gain2, F5) | <= 2 mV | 1.07 | 0.350 | 0.764 | met |
| DM's trim step at the input (dac, R7, F3) | <= 0.48 mV | 0.350 | 0.348 | 0.371 | met |
| DM's trim range, smaller end (dac, R7) | >= 20 mV | 22.4 | 20.4 | 25.2 | met |
| FULL high: error at 0.15 V, VDD/2, VDD-0.15 V, worst of 8 samples (fullrange, G1, G4) | <= 0.6 mV | 0.160 | 0.249 | 0.178 | met |
| FULL high: error 2 us after each step between them, worst of 8 (fullrange, G2) | <= 0.6 mV | 0.239 | 1.94 | 0.218 | pending |
| FULL high: search time (fullrange) | <= 250 us | 240.3 | 240.3 | 240.3 | met |
| FULL high: worst error from 0.15 V to VDD-0.15 V, codes held, worst of 8 (sweep, G3) | <= 1.0 mV | 2.02 | 2.18 | 2.24 | pending |
| quiescent current over the input range, largest over smallest (float, F1, schematic) | <= 1.25 | 1.208 | 1.174 | 1.285 | pending (ff_hot) |
| smaller of M15 and M16 over their sum at VDD/2 (float, F1, schematic) | >= 0.25 | 0.492 | 0.455 | 0.495 | met |
| DN's current against the NMOS tail's, largest gap over the common mode (gating, G3, schematic) | <= 0.12 | 0.125 | 0.144 | 0.102 | pending (tt, ss_cold) |
| DP's current against the PMOS tail's (gating, G3, schematic) | <= 0.12 | 0.023 | 0.056 | 0.053 | met |
| DM's current against both tails' product (gating, G3, schematic) | <= 0.35 | 0.198 | 0.312 | 0.236 | met |
| DM's current at the taps over its current at VDD/2 (gating, G1, G6, schematic) | <= 0.02 | 0.0001 | 0.00001 | 0.0015 | met |
| trimmed offset drift, -40 to 85 C, code held, 16 samples (drift, stretch) | <= 1 mV | 0.699 | | | met |
| model: 0.5 V follower step to 0.1% (model) | <= 600 ns | 139 | 277 | 85 | met |
| model: unity-gain frequency against the transistors' (model) | <= 15% | 6.7 | 3.5 | 8.9 | met |
| logic: failed checks of the self-checking testbench (logic) | 0 | 0 | | | met |
| logic: outputs unknown after reset, RTL and netlist (logic) | 0 | 0 | | | met |
| logic: worst setup / hold slack, slow and fast corners, 5% derate (flow) | >= 0 ns | 194.6 / 0.199 | | | met |
| logic: routing violations and unrouted nets (flow) | 0 | 0 | | | met |

The model rows come from the real-number model fitted at each corner (doc/datasheet.rst); the
logic and flow rows have no corner. Planted faults, each caught in the same run: the loop
interlock (gain2_error), a Miller capacitor ten times too large (settling_model), SAT taken from
the code on trial (logic_bench), a missing well strap in floating_sources (its LVS), DM built
without its gating devices (gating_m_rails, in signoff/kohl_rail_float.toml), and the taps
swapped between the DN and DP searches (logic_bench). The
datasheet, doc/datasheet.rst, gives these figures with the error budget of the trimmed offset and
the main curves. What is not met or not built is listed, with its reason, in `signoff/pending`. The crossing
corners (sf, fs, the supply and temperature crossings, and the passives opposed) are run by
`make crossings`, outside CI; their table is doc/crossings.md.

## Layout

The three core blocks are drawn by short Magic Tcl scripts (`layout/*.tcl`, sharing the drawing
procedures of `layout/draw.tcl`) and built by `make layout`. Each has its own sign-off
configuration of kind analog: zero DRC errors in Magic and the kit's KLayout deck, an LVS match
in netgen, capacitance extraction and one row on the block alone.

| block | size | matching | row (extracted, tt / ss_cold / ff_hot) |
|---|---|---|---|
| input_pairs | 27.3 x 61.8 um | both pairs as cross-quads with dummies; the current switch MPSW in eight fingers beside the PMOS pair | gm of both pairs at VDD/2: 240 / 257 / 213 uS (at least 200; at ss_cold MPSW already takes a fifth of the PMOS tail) |
| summing_stage | 41.8 x 50.2 um | MP5/MP6 cross-quad over two rows, cascodes and lower mirror interleaved (ABBA) with dummies | output resistance at NC and ND: 5.29 / 4.61 / 2.72 MOhm (at least 2.4) |
| floating_sources | 28.6 x 22.3 um | MP15/MN16 at the centre between the halves of MP17/MN18, three n-wells (NC, NA, NC) | floating-source current at VDD/2, the bias cell's schematic at the same corner feeding it: 7.95 / 5.10 / 11.40 uA (4.4 to 13.3); in the whole amplifier M15 + M16 carry 7.94 / 5.05 / 11.39 uA (schematic operating point) |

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
doc/crossings.md, `make flow` takes the search logic through the stock OpenROAD flow into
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
| RST_N | input | low: normal mode with every code at the mid-scale 64; its rise, at least 20 us after VDD reaches 95%, starts the search |
| FULL | input | read when RST_N rises: low runs the single search at VDD/2 (at most 100 us), high the full-range search (at most 250 us) |
| DONE | output | the search has ended and the codes are held |
| SAT | output | a code ended at 0 or 127: an offset was outside its trim range |
| CODEM0..CODEM6 | output | DM's code (the only code searched with FULL low), for test |
| CODEN0..CODEN6, CODEP0..CODEP6 | output | DN's and DP's codes, for test |

## Modes

| mode | how | what the amplifier does |
|---|---|---|
| normal | RST_N low, or DONE high | follows INP and INM with the codes held (64 while RST_N is low) |
| trim, FULL low | RST_N rises with FULL low | inputs taken away for 8 clock periods: DM searched at VDD/2; DN and DP stay at 64 |
| full-range trim, FULL high | RST_N rises with FULL high | inputs taken away for 24 clock periods: DN searched at the high tap, DP at the low tap, DM at VDD/2 |

Three corrections share the summing stage. DN flows only where the NMOS pair conducts, DP only
where the PMOS pair does, and DM only where both do, because each bit of each DAC is a replica
of its pair's half: a scaled copy of the tail under a gating device with its gate on GP. With
FULL high, DN is searched at the high tap (about VDD - 0.15 V, the NMOS pair alone), DP at the low
tap (about 0.15 V, the PMOS pair alone) and DM last at VDD/2, where it finds the summing stage's
own error. The follower's error is then trimmed at every common mode, not at VDD/2 alone.

## Trim sequence

The search logic (rtl/kohl_rail_trim.sv) changes state on CLK's falling edges. The decision CMP
is sampled by a kit flip-flop on CLK's rising edges, at the end of each compare, and CMP = 1
means that the code on trial is too high. e0 is the first CLK fall with RST_N high, where FULL is
read.

| edge | FULL low | FULL high |
|---|---|---|
| e0 | TRIM = 1; DM's entry: PRESET = 1 for the whole next period | TRIM = 1, TAPH = 1; DN's entry |
| e1 to e8 | DM's seven decisions, bit 6 first; in decision states PRESET = CLK and COMPARE = not CLK, and DM's half step is dumped while COMPARE is high | DN's seven decisions at the high tap |
| e8 | TRIM = PRESET = COMPARE = 0, DONE = 1, SAT = 1 if DM's code is 0 or 127 | TAPH = 0, TAPL = 1; DP's entry and then its seven decisions at the low tap |
| e16 | | TAPL = 0; DM's entry and its seven decisions at VDD/2 |
| e24 | | TRIM = PRESET = COMPARE = 0, DONE = 1, SAT = 1 if any code is 0 or 127 |

The search ends 8 periods after e0 with FULL low (at most 90 us after RST_N rises) and 24 periods
after it with FULL high (at most 250 us). A reset in any search returns every code to 64. In
trim_switches, GM's switch to the reference and the loop switch make before they break at every
change between PRESET and COMPARE, and TRIM falling opens both. The reference is VMID, or the
divider's high or low tap while TAPH or TAPL is high.

## Trim polarity

Each DAC's IA side is the one that moves OUT up as its code rises: FB for DN and DM, which sink
from the upper folding nodes, and GA for DP, which sources into the lower ones. A higher code
sinks more from FB (or sources more into GA), which moves OUT up, and the decision (DEC = 1 when
OUT rose in compare) tells the search that the code is too high. Each half-step unit is added in
normal mode and in preset and dumped in the compare of its own search, so a held code c carries
(2c - 126) units of imbalance and each compare tests c - 1/2. The search that clears the bit on
trial when OUT rises ends at the code nearest to balance, with the held residual within half a
step. With FULL low, DN and DP held at 64 each add one unit of their own where their pair
conducts; the DM search takes it out at VDD/2.

## Files

| path | what |
|---|---|
| xschem/*.sch, *.sym | the nine leaf cells: input_pairs, summing_stage, floating_sources, output_stage, bias, trim_dac_n, trim_dac_p, trim_dac_m (typed out by scripts/gen_trim_dac.py), trim_switches |
| spice/kohl_rail.spice | the top cell and kohl_rail_core, hand-written SPICE |
| spice/kohl_rail_logic.spice | the search logic's wrapper: d_cosim, bridges, kit flip-flop, clock buffer, kit buffers |
| rtl/kohl_rail_trim.sv | the successive-approximation search, synthesisable SystemVerilog, the same code in simulation and synthesis |
| sim/kohl_rail_trim_cosim.sv | the search logic as ngspice's d_cosim runs it (a reset edge at time 0) |
| model/kohl_rail_model.sv | the real-number model for the SoC's digital simulation (doc/datasheet.rst) |
| flow/ | the search logic's OpenROAD flow: config.mk, constraint.sdc, run_flow.sh |
| layout/*.tcl | Magic scripts of the drawn blocks; scripts/layout_png.py draws their pictures |
| benches/*.sp | plain ngspice benches (doc/benches.rst says what each runs and prints and what each costs) |
| benches/model.py, benches/model/ | the model bench: block decks at the operating point, the fit, the model's own bench |
| benches/logic.sh, benches/logic/ | the logic bench: the self-checking testbench and the reset test |
| benches/flow.sh | the flow bench: slack and violations of the routed search logic |
| benches/datasheet/, scripts/plot_datasheet.py | the datasheet's plotting decks and the script that draws them |
| scripts/kohl_rail_fit.py, scripts/step_response.py | the model fit and the settling measurement of a step, shared by the model bench and the plots; tests/test_*.py test them, the flow's report reader and the plot readers |
| signoff/ | kohl_rail.toml (the whole circuit), kohl_rail_float.toml (the rows read by device probes: float and gating), one analog configuration a drawn block, crossings/ (make crossings), datasheet/ (make datasheet), kohl_rail.limits.toml (equal copy of the locked limits), pending |
| tests/faults/ | planted faults, applied by signoff to a copy of the project |
| scripts/gen_trim_dac.py | types out xschem/trim_dac_n, _p and _m (.sch and .sym); signoff compares the committed copies with fresh ones |
| tests/cases/ | inputs of the unit tests |
| doc/datasheet.rst | the datasheet: ports, operating conditions, characteristics, error budget, model, curves |
| doc/design_review.rst | the review table: R1 to R9, F1 to F11 and G1 to G8, their fixes and what covers them |
| doc/design-notes.md | design failures met, with cause and fix |
| doc/crossings.md, .csv | the last crossing run's table |
