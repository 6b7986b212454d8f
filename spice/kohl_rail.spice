* kohl_rail: trimmed rail-to-rail input/output operational amplifier (top cell)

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

* the analog core: every block, the switches and the decision inverters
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
