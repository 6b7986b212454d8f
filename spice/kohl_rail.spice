* kohl_rail: trimmed rail-to-rail input/output operational amplifier (top cell)

.include kohl_rail_logic.spice

.subckt kohl_rail VDD VSS INP INM OUT CLK RST_N DONE SAT CODEM0 CODEM1 CODEM2 CODEM3 CODEM4
+ CODEM5 CODEM6 FULL CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5 CODEN6 CODEP0 CODEP1 CODEP2 CODEP3
+ CODEP4 CODEP5 CODEP6
Xcore VDD VSS INP INM OUT CODEM0 CODEM1 CODEM2 CODEM3 CODEM4 CODEM5 CODEM6 DB0 DB1 DB2 DB3 DB4
+ DB5 DB6 TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC CODEN0 CODEN1 CODEN2 CODEN3 CODEN4 CODEN5
+ CODEN6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 CODEP0 CODEP1 CODEP2 CODEP3 CODEP4 CODEP5 CODEP6 PB0 PB1 PB2
+ PB3 PB4 PB5 PB6 HN HNB HP HPB HM HMB TAPH TAPL kohl_rail_core
Xlogic VDD VSS CLK RST_N FULL DEC CODEM0 CODEM1 CODEM2 CODEM3 CODEM4 CODEM5 CODEM6 DB0 DB1 DB2
+ DB3 DB4 DB5 DB6 TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DONE SAT CODEN0 CODEN1 CODEN2 CODEN3
+ CODEN4 CODEN5 CODEN6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 CODEP0 CODEP1 CODEP2 CODEP3 CODEP4 CODEP5 CODEP6
+ PB0 PB1 PB2 PB3 PB4 PB5 PB6 HN HNB HP HPB HM HMB TAPH TAPL kohl_rail_logic
* estimated wire loads of the logic's outputs
Cw_trim TRIM VSS 10f
Cw_preset PRESET VSS 10f
Cw_compare COMPARE VSS 20f
Cw_dec DEC VSS 5f
Cw_taph TAPH VSS 10f
Cw_tapl TAPL VSS 10f
.ends kohl_rail

* the analog core: every block, the switches and the decision inverters
.subckt kohl_rail_core VDD VSS INP INM OUT D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC CN0 CN1 CN2 CN3 CN4 CN5 CN6 CNB0 CNB1 CNB2 CNB3
+ CNB4 CNB5 CNB6 CP0 CP1 CP2 CP3 CP4 CP5 CP6 CPB0 CPB1 CPB2 CPB3 CPB4 CPB5 CPB6 HN HNB HP HPB HM
+ HMB TAPH TAPL
Xbias VDD VSS VBN VBP VCN VCP VNAB VPAB VPF VNF VBND VBNM bias
Xpairs VDD VSS GP GM VBN VBP FA FB GA GB VCP input_pairs
Xsum VDD VSS VCP VCN FA FB GA GB NA NB NC ND summing_stage
Xfloat VSS NA NB NC ND VPAB VNAB VPF VNF floating_sources
Xout VDD VSS NC ND OUT output_stage
* the corrections: DN and DM sink from FB (IA) and FA, DP sources into GA (IA) and GB
Xdacn VDD VSS FB FA GP VBND CN0 CN1 CN2 CN3 CN4 CN5 CN6 CNB0 CNB1 CNB2 CNB3 CNB4 CNB5 CNB6 HN HNB
+ trim_dac_n
Xdacp VDD VSS GA GB GP VBP VCP CP0 CP1 CP2 CP3 CP4 CP5 CP6 CPB0 CPB1 CPB2 CPB3 CPB4 CPB5 CPB6 HP
+ HPB trim_dac_p
Xdacm VDD VSS FB FA GP VBNM D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 HM HMB trim_dac_m
Xsw VDD VSS INP INM OUT GP GM TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DEC TAPH TAPL
+ trim_switches
* estimated wire loads between the blocks (the leaves carry their own)
Cw_gp GP VSS 20f
Cw_gm GM VSS 20f
Cw_bias_n VBN VSS 20f
Cw_bias_p VBP VSS 20f
.ends kohl_rail_core
