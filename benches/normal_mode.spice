* normal_mode: holds kohl_rail_core's logic-level inputs in normal mode at the mid-scale code 64,
* as kohl_rail_logic does with RST_N low, for benches that need a DC operating point (ngspice's
* d_cosim takes part in one transient only). Kit cells at transistor level drive every gate, as
* in the IP: D6 high, D0..D5 low, TRIM, PRESET, COMPARE low, complements from kit inverters.
* One kit cell drives all the static lines of a level, each through 10 Ohm of wire.
.subckt normal_mode VDD VSS D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 TRIM TRIMB PRESET
+ PRESETB COMPARE COMPAREB
* logic levels into the kit cells
Rhi VDD hi 1k
Rlo lo VSS 1k
Xlow lo VSS VSS VDD VDD low sky130_fd_sc_hd__buf_2
Xhigh hi VSS VSS VDD VDD high sky130_fd_sc_hd__buf_2
Xlowb lo VSS VSS VDD VDD lowb sky130_fd_sc_hd__inv_2
Xhighb hi VSS VSS VDD VDD highb sky130_fd_sc_hd__inv_2
* code 64: D6 high, D0..D5 low; TRIM, PRESET, COMPARE low
Rw0 D0 low 10
Rw1 D1 low 10
Rw2 D2 low 10
Rw3 D3 low 10
Rw4 D4 low 10
Rw5 D5 low 10
Rw6 D6 high 10
RwB0 DB0 lowb 10
RwB1 DB1 lowb 10
RwB2 DB2 lowb 10
RwB3 DB3 lowb 10
RwB4 DB4 lowb 10
RwB5 DB5 lowb 10
RwB6 DB6 highb 10
RwT TRIM low 10
RwTB TRIMB lowb 10
RwP PRESET low 10
RwPB PRESETB lowb 10
RwC COMPARE low 10
RwCB COMPAREB lowb 10
.ends normal_mode

* full_off: holds the lines of the full-range trim as kohl_rail_logic does with RST_N low: DN and
* DP at code 64, every half step added, both taps off. Kit cells at transistor level, as above.
.subckt full_off VDD VSS CN0 CN1 CN2 CN3 CN4 CN5 CN6 CNB0 CNB1 CNB2 CNB3 CNB4 CNB5 CNB6 CP0 CP1 CP2
+ CP3 CP4 CP5 CP6 CPB0 CPB1 CPB2 CPB3 CPB4 CPB5 CPB6 HN HNB HP HPB HM HMB TAPH TAPL
* logic levels into the kit cells, one cell for all the lines of a level, as above
Rhi VDD hi 1k
Rlo lo VSS 1k
Xlow lo VSS VSS VDD VDD low sky130_fd_sc_hd__buf_2
Xhigh hi VSS VSS VDD VDD high sky130_fd_sc_hd__buf_2
Xlowb lo VSS VSS VDD VDD lowb sky130_fd_sc_hd__inv_2
Xhighb hi VSS VSS VDD VDD highb sky130_fd_sc_hd__inv_2
* DN and DP at code 64
RwN0 CN0 low 10
RwN1 CN1 low 10
RwN2 CN2 low 10
RwN3 CN3 low 10
RwN4 CN4 low 10
RwN5 CN5 low 10
RwN6 CN6 high 10
RwNB0 CNB0 lowb 10
RwNB1 CNB1 lowb 10
RwNB2 CNB2 lowb 10
RwNB3 CNB3 lowb 10
RwNB4 CNB4 lowb 10
RwNB5 CNB5 lowb 10
RwNB6 CNB6 highb 10
RwP0 CP0 low 10
RwP1 CP1 low 10
RwP2 CP2 low 10
RwP3 CP3 low 10
RwP4 CP4 low 10
RwP5 CP5 low 10
RwP6 CP6 high 10
RwPB0 CPB0 lowb 10
RwPB1 CPB1 lowb 10
RwPB2 CPB2 lowb 10
RwPB3 CPB3 lowb 10
RwPB4 CPB4 lowb 10
RwPB5 CPB5 lowb 10
RwPB6 CPB6 highb 10
* every half step added, both taps off
RwHN HN lowb 10
RwHNB HNB low 10
RwHP HP lowb 10
RwHPB HPB low 10
RwHM HM lowb 10
RwHMB HMB low 10
RwTH TAPH low 10
RwTL TAPL low 10
.ends full_off
