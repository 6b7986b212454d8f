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
 INP ──S──┐  normal:  INP->GP, INM->GM     NMOS pair (lvt) ─FA/FB─► PMOS cascoded sources  MPO (pfet lvt)
 INM ──S──┤  preset:  VMID->GP, OUT->GM    PMOS pair (lvt) ─GA/GB─► NMOS wide-swing mirror MNO ───────► OUT
 OUT ─────┤  compare: VMID->GP, VMID->GM        tails              │ floating source NA-NB   │ Cc─Rz to OUT, x2
 VMID <── divider (res_high_po, on in trim only)                   │ class-AB control NC-ND  (never switched)
 bias: beta multiplier + start-up ─► VBN, VBP, VCN, VCP, translinear stacks VNAB/VPAB, DAC reference
 trim_dac: 7 binary bits steer Iu·2^k to FB (IA) or FA (IB); half-step unit dumped in compare
 decision: auto-zeroed kit inverter (MIM coupling) ─► kit inverter ─► kit D flip-flop on CLK↑
 kohl_rail_trim (SystemVerilog SAR, through ngspice d_cosim): CLK, RST_N, CMP ─► CODE, TRIM, PRESET, COMPARE, DONE, SAT
```

## Results

From `signoff run signoff/kohl_rail.toml` on 2026-12-24, every figure on the **schematic**
(leaf netlists from xschem with junction areas and estimated wire loads Cw_*; no layout is drawn
yet, so no figure is from an extracted layout, although the ugf and phase-margin rows ask for one).
Corners: tt 1.8 V 27 C; ss_cold ss 1.7 V -40 C, res and cap high; ff_hot ff 1.9 V 85 C, res and
cap low. Mismatch: 16 fixed-seed samples a corner.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| DC gain (openloop) | >= 70 dB | 84.1 | 82.4 | 81.7 | met |
| unity-gain frequency (openloop) | >= 8 MHz | 10.2 | 9.07 | 15.5 | met (schematic only) |
| phase margin (openloop) | >= 55 deg | 57.1 | 65.8 | 57.2 | met (schematic only) |
| follower error, 0.15 V to VDD-0.15 V, code 64 (follower) | <= 5 mV | 1.34 | 1.20 | 1.54 | met |
| trimmed offset, worst of 16 samples (trim) | <= 0.6 mV | 0.183 | 0.184 | 0.270 | met |
| untrimmed offset, worst of 16 samples (trim, stretch) | <= 25 mV | 6.92 | 6.92 | 6.79 | met |
| supply current, no signal (idle) | <= 250 uA | 173 | | | met |
| whole circuit: power-up, search, follower (system) | <= 5 mV | 0.261 | 0.326 | 0.250 | met |
| search time (system) | <= 100 us | 80.3 | 80.3 | 80.3 | met |
| start-up, ramps of 1 us and 100 us (startup) | <= 20 us | 0, 0 | 0.07, 0 | 0, 0 | met |
| PSRR at DC (psrr, stretch) | >= 60 dB | 70.1 | 66.6 | 88.7 | met |
| decision: wrong of 8 cases (decision, R3) | 0 | 0 | 0 | 0 | met |
| trim step at the input (dac, R7) | <= 0.48 mV | 0.434 | 0.366 | 0.508 | **missed at ff_hot** |
| trim range, smaller end (dac, R7) | >= 20 mV | 27.9 | 23.4 | 32.7 | met |
| model settling, model UGF agreement | | | | | not built |
| logic bench, reset test, flow slack and violations | | | | | not built |
| trimmed offset drift (stretch) | | | | | not built |

What is not met or not built is listed, with its reason, in `signoff/pending`.

## Use

Two commands do everything, set-up included:

    make system    # the main job: the whole circuit (power-up, trim search, follower) at tt
    make test      # every configuration in signoff/ through signoff run, then signoff/pending

`make` alone builds the leaf netlists (xschem) and the search logic for ngspice's d_cosim
(Icarus). CI runs `bash .ci/run`, which installs what the build calls and runs `make test`.

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45 with
d_cosim and Icarus's vpi, xschem, Icarus Verilog, GNU make, python3 and the sky130A kit under
$PDK_ROOT. **signoff** is the project's sign-off: its last line is its verdict, and only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every failure is on the pending list;
SIGNOFF FAIL means that something not listed failed.

## Files

| path | what |
|---|---|
| xschem/*.sch, *.sym | the seven leaf cells: input_pairs, summing_stage, floating_sources, output_stage, bias, trim_dac (typed out by scripts/gen_trim_dac.py), trim_switches |
| spice/kohl_rail.spice | the top cell and kohl_rail_core, hand-written SPICE |
| spice/kohl_rail_logic.spice | the search logic's wrapper: d_cosim, bridges, kit flip-flop, clock buffer, kit buffers |
| rtl/kohl_rail_trim.sv | the successive-approximation search, synthesisable SystemVerilog |
| benches/*.sp | plain ngspice benches, one figure group each; benches/normal_mode.spice holds the logic's outputs for benches that need a DC operating point |
| signoff/ | kohl_rail.toml (configuration), kohl_rail.limits.toml (equal copy of the locked limits), pending |
| doc/review.md | the design review's findings R1 to R9 and what covers each |
| doc/design-notes.md | design failures met, with cause and fix |

## Ports

VDD, VSS; INP, INM, OUT; CLK (100 kHz); RST_N (low: normal mode at code 64; its rise starts the
search, at least 20 us after VDD reaches 95%); DONE (the code is held); SAT (the search ended at
code 0 or 127: the offset was outside the range); CODE0..CODE6 (the code, for test).
