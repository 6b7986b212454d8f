* kohl_rail: trimmed rail-to-rail input/output operational amplifier (top cell)

.include kohl_rail_logic.spice

.subckt kohl_rail VDD VSS INP INM OUT CLK RST_N DONE SAT CODEM0 CODEM1 CODEM2 CODEM3 CODEM4 CODEM5
+ CODEM6 FULL CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5 CODEN6 CODEP0 CODEP1 CODEP2 CODEP3 CODEP4
+ CODEP5 CODEP6 CODEU0 CODEU1 CODEU2 CODEU3 CODEU4 CODEU5 CODEU6 CODEU7
Xcore VDD VSS INP INM OUT CODEU0 CODEU1 CODEU2 CODEU3 CODEU4 CODEU5 CODEU6 CODEU7 UB0 UB1 UB2 UB3
+ UB4 UB5 UB6 UB7 CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5 CODEN6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 HN
+ HNB CODEP0 CODEP1 CODEP2 CODEP3 CODEP4 CODEP5 CODEP6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 HP HPB TRIM TRIMB
+ PRESET PRESETB COMPARE COMPAREB DEC TAPH TAPL kohl_rail_core
Xlogic VDD VSS CLK RST_N FULL DEC CODEM0 CODEM1 CODEM2 CODEM3 CODEM4 CODEM5 CODEM6 CODEU0 CODEU1
+ CODEU2 CODEU3 CODEU4 CODEU5 CODEU6 CODEU7 UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7 CODEN0 CODEN1 CODEN2
+ CODEN3 CODEN4 CODEN5 CODEN6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 HN HNB CODEP0 CODEP1 CODEP2 CODEP3 CODEP4
+ CODEP5 CODEP6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 HP HPB TRIM TRIMB PRESET PRESETB COMPARE COMPAREB TAPH
+ TAPL DONE SAT kohl_rail_logic
* estimated wire loads of the logic's outputs
Cw_trim TRIM VSS 10f
Cw_preset PRESET VSS 10f
Cw_compare COMPARE VSS 20f
Cw_dec DEC VSS 5f
Cw_taph TAPH VSS 10f
Cw_tapl TAPL VSS 10f
.ends kohl_rail

* the analog core: every block, the switches and the decision inverters
.subckt kohl_rail_core VDD VSS INP INM OUT U0 U1 U2 U3 U4 U5 U6 U7 UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7
+ N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 HN HNB P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4
+ PB5 PB6 HP HPB TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC TAPH TAPL
Xbias VDD VSS VBN VBP VCN VCP VNAB VPAB VPF VNF IDAC bias
Xpairs VDD VSS GP GM VBN VBP FA FB GA GB VCP DTN DTP input_pairs
Xsum VDD VSS VCP VCN FA FB GA GB NA NB NC ND summing_stage
Xfloat VSS NA NB NC ND VPAB VNAB VPF VNF floating_sources
Xout VDD VSS NC ND OUT output_stage
* the corrections: the ungated DAC and DN sink from FB (IA) and FA, DP sources into GA (IA) and GB
Xdac VDD VSS FB FA IDAC VBP U0 U1 U2 U3 U4 U5 U6 U7 UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7 trim_dac
Xdivn VDD VSS FB FA DTN N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 HN HNB trim_div_n
Xdivp VDD VSS GA GB DTP P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 HP HPB trim_div_p
Xsw VDD VSS INP INM OUT GP GM TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC TAPH TAPL trim_switches
* estimated wire loads between the blocks (the leaves carry their own)
Cw_gp GP VSS 20f
Cw_gm GM VSS 20f
Cw_bias_n VBN VSS 20f
Cw_bias_p VBP VSS 20f
Cw_idac IDAC VSS 10f
.ends kohl_rail_core
