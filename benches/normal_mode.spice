* normal_mode: holds kohl_rail_core's logic-level inputs in normal mode with the codes at mid-scale,
* as kohl_rail_logic does with RST_N low, for benches that need a DC operating point (ngspice's
* d_cosim takes part in one transient only): the ungated DAC at 129 (FULL low's code 64 with its
* half step), both slices at 64 with their half units added, TRIM, PRESET, COMPARE and the taps low.
* Kit cells at transistor level drive every gate, as in the IP; one kit cell drives all the static
* lines of a level, each through 10 Ohm of wire.
.subckt normal_mode VDD VSS U0 U1 U2 U3 U4 U5 U6 U7 UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7 N0 N1 N2 N3 N4
+ N5 N6 NB0 NB1 NB2 NB3 NB4 NB5 NB6 HN HNB P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 HP HPB
+ TRIM TRIMB PRESET PRESETB COMPARE COMPAREB TAPH TAPL
* logic levels into the kit cells
Rhi VDD hi 1k
Rlo lo VSS 1k
Xlow lo VSS VSS VDD VDD low sky130_fd_sc_hd__buf_2
Xhigh hi VSS VSS VDD VDD high sky130_fd_sc_hd__buf_2
Xlowb lo VSS VSS VDD VDD lowb sky130_fd_sc_hd__inv_2
Xhighb hi VSS VSS VDD VDD highb sky130_fd_sc_hd__inv_2
* codes at mid-scale, half units added
RwU0 U0 high 10
RwUB0 UB0 highb 10
RwU1 U1 low 10
RwUB1 UB1 lowb 10
RwU2 U2 low 10
RwUB2 UB2 lowb 10
RwU3 U3 low 10
RwUB3 UB3 lowb 10
RwU4 U4 low 10
RwUB4 UB4 lowb 10
RwU5 U5 low 10
RwUB5 UB5 lowb 10
RwU6 U6 low 10
RwUB6 UB6 lowb 10
RwU7 U7 high 10
RwUB7 UB7 highb 10
RwN0 N0 low 10
RwNB0 NB0 lowb 10
RwN1 N1 low 10
RwNB1 NB1 lowb 10
RwN2 N2 low 10
RwNB2 NB2 lowb 10
RwN3 N3 low 10
RwNB3 NB3 lowb 10
RwN4 N4 low 10
RwNB4 NB4 lowb 10
RwN5 N5 low 10
RwNB5 NB5 lowb 10
RwN6 N6 high 10
RwNB6 NB6 highb 10
RwHN HN high 10
RwHNB HNB highb 10
RwP0 P0 low 10
RwPB0 PB0 lowb 10
RwP1 P1 low 10
RwPB1 PB1 lowb 10
RwP2 P2 low 10
RwPB2 PB2 lowb 10
RwP3 P3 low 10
RwPB3 PB3 lowb 10
RwP4 P4 low 10
RwPB4 PB4 lowb 10
RwP5 P5 low 10
RwPB5 PB5 lowb 10
RwP6 P6 high 10
RwPB6 PB6 highb 10
RwHP HP high 10
RwHPB HPB highb 10
* phases and taps low
RwTRIM TRIM low 10
RwTRIMB TRIMB lowb 10
RwPRESET PRESET low 10
RwPRESETB PRESETB lowb 10
RwCOMPARE COMPARE low 10
RwCOMPAREB COMPAREB lowb 10
RwTAPH TAPH low 10
RwTAPL TAPL low 10
.ends normal_mode
