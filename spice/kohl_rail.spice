* kohl_rail: trimmed rail-to-rail input/output operational amplifier (top cell). Hand-written.
*
* Ports
*   VDD, VSS      supply, 1.7 to 1.9 V
*   INP, INM      non-inverting and inverting inputs
*   OUT           output; drives 10 kOhm || 10 pF returned to VDD/2
*   CLK           100 kHz clock for the trim search
*   RST_N         low: normal mode at mid-scale code 64; its rise (at least 20 us after VDD
*                 reaches 95%) starts the search, which ends within 100 us
*   DONE          the search has ended and the code is held
*   SAT           the search ended at code 0 or 127: the offset was outside the trim range
*   CODE0..CODE6  the trim code, for test
*
* Blocks (leaf cells are xschem schematics in xschem/; the logic is spice/kohl_rail_logic.spice)
*   bias              beta multiplier with start-up; VBN, VBP, VCN, VCP, VNAB, VPAB, IDAC
*   input_pairs       NMOS and PMOS pairs (gates GP, GM) folding into FA/FB and GA/GB
*   summing_stage     folded cascode; left branch NA-NB, right branch NC-ND (output gates)
*   floating_sources  floating current source (NA-NB) and class-AB control (NC-ND)
*   output_stage      output devices and the two Miller branches (Cc with Rz)
*   trim_dac          7-bit current steering into the upper folding nodes, plus the half step
*   trim_switches     input mux, loop switch, VMID divider and the auto-zeroed decision inverters
*   kohl_rail_logic   the SAR (RTL through d_cosim), the decision flip-flop and kit buffers
*
* kohl_rail is kohl_rail_core (every analog block, the switches and the decision inverters) and
* kohl_rail_logic. The core's logic-level inputs are the logic's buffered outputs; a bench that
* needs a DC operating point (ngspice's d_cosim takes part in one transient only) holds them
* with kit cells instead (benches/normal_mode.spice).
*
* Trim polarity: the DAC's IA side is FB, the output side of the summing stage. A higher code
* sinks more from FB, which moves OUT up; the decision (DEC = 1: OUT rose in compare) tells the
* search that the code is too high. The half-step unit sinks from FB in normal mode and in
* preset, and is dumped in compare (the DAC's H input takes COMPAREB): so the held code c carries
* (2c - 126) units of imbalance, zero between codes 63 and 64, and each compare tests c - 1/2.
* A search that clears the bit on trial when OUT rises then ends at the code nearest to balance:
* the held residual lies within half a step.

.include kohl_rail_logic.spice

.subckt kohl_rail VDD VSS INP INM OUT CLK RST_N DONE SAT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ CODE6
Xcore VDD VSS INP INM OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC kohl_rail_core
Xlogic VDD VSS CLK RST_N DEC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 DB0 DB1 DB2 DB3 DB4 DB5
+ DB6 TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DONE SAT kohl_rail_logic
* estimated wire loads of the logic's outputs
Cw_trim TRIM VSS 10f
Cw_preset PRESET VSS 10f
Cw_compare COMPARE VSS 20f
Cw_dec DEC VSS 5f
.ends kohl_rail

.subckt kohl_rail_core VDD VSS INP INM OUT D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC
Xbias VDD VSS VBN VBP VCN VCP VNAB VPAB VPF VNF IDAC bias
Xpairs VDD VSS GP GM VBN VBP FA FB GA GB input_pairs
Xsum VDD VSS VCP VCN FA FB GA GB NA NB NC ND summing_stage
Xfloat VSS NA NB NC ND VPAB VNAB VPF VNF floating_sources
Xout VDD VSS NC ND OUT output_stage
Xdac VDD VSS FB FA IDAC D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 COMPAREB COMPARE trim_dac
Xsw VDD VSS INP INM OUT GP GM TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC trim_switches
* estimated wire loads between the blocks (the leaves carry their own)
Cw_gp GP VSS 20f
Cw_gm GM VSS 20f
Cw_bias_n VBN VSS 20f
Cw_bias_p VBP VSS 20f
Cw_idac IDAC VSS 10f
.ends kohl_rail_core
