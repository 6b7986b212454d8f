* normal_mode: holds kohl_rail_core's logic-level inputs in normal mode at the mid-scale code 64,
* as kohl_rail_logic does with RST_N low, for benches that need a DC operating point (ngspice's
* d_cosim takes part in one transient only). Kit cells at transistor level drive every gate, as
* in the IP: D6 high, D0..D5 low, TRIM, PRESET, COMPARE low, complements from kit inverters.
.subckt normal_mode VDD VSS D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 TRIM TRIMB PRESET
+ PRESETB COMPARE COMPAREB
* logic levels into the kit cells
Rhi VDD hi 1k
Rlo lo VSS 1k
Xb0 lo VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
Xb1 lo VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
Xb2 lo VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
Xb3 lo VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
Xb4 lo VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
Xb5 lo VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
Xb6 hi VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
Xi0 lo VSS VSS VDD VDD DB0 sky130_fd_sc_hd__inv_2
Xi1 lo VSS VSS VDD VDD DB1 sky130_fd_sc_hd__inv_2
Xi2 lo VSS VSS VDD VDD DB2 sky130_fd_sc_hd__inv_2
Xi3 lo VSS VSS VDD VDD DB3 sky130_fd_sc_hd__inv_2
Xi4 lo VSS VSS VDD VDD DB4 sky130_fd_sc_hd__inv_2
Xi5 lo VSS VSS VDD VDD DB5 sky130_fd_sc_hd__inv_2
Xi6 hi VSS VSS VDD VDD DB6 sky130_fd_sc_hd__inv_2
Xbt lo VSS VSS VDD VDD TRIM sky130_fd_sc_hd__buf_2
Xit lo VSS VSS VDD VDD TRIMB sky130_fd_sc_hd__inv_2
Xbp lo VSS VSS VDD VDD PRESET sky130_fd_sc_hd__buf_2
Xip lo VSS VSS VDD VDD PRESETB sky130_fd_sc_hd__inv_2
Xbc lo VSS VSS VDD VDD COMPARE sky130_fd_sc_hd__buf_2
Xic lo VSS VSS VDD VDD COMPAREB sky130_fd_sc_hd__inv_2
.ends normal_mode

* full_off: holds the lines of the full-range trim as kohl_rail_logic does with RST_N low: DN and
* DP at code 64, every half step added, both taps off. Kit cells at transistor level, as above.
.subckt full_off VDD VSS CN0 CN1 CN2 CN3 CN4 CN5 CN6 CNB0 CNB1 CNB2 CNB3 CNB4 CNB5 CNB6 CP0 CP1 CP2
+ CP3 CP4 CP5 CP6 CPB0 CPB1 CPB2 CPB3 CPB4 CPB5 CPB6 HN HNB HP HPB HM HMB TAPH TAPL
* logic levels into the kit cells
Rhi VDD hi 1k
Rlo lo VSS 1k
Xn0 lo VSS VSS VDD VDD CN0 sky130_fd_sc_hd__buf_2
Xn1 lo VSS VSS VDD VDD CN1 sky130_fd_sc_hd__buf_2
Xn2 lo VSS VSS VDD VDD CN2 sky130_fd_sc_hd__buf_2
Xn3 lo VSS VSS VDD VDD CN3 sky130_fd_sc_hd__buf_2
Xn4 lo VSS VSS VDD VDD CN4 sky130_fd_sc_hd__buf_2
Xn5 lo VSS VSS VDD VDD CN5 sky130_fd_sc_hd__buf_2
Xn6 hi VSS VSS VDD VDD CN6 sky130_fd_sc_hd__buf_2
Xnb0 lo VSS VSS VDD VDD CNB0 sky130_fd_sc_hd__inv_2
Xnb1 lo VSS VSS VDD VDD CNB1 sky130_fd_sc_hd__inv_2
Xnb2 lo VSS VSS VDD VDD CNB2 sky130_fd_sc_hd__inv_2
Xnb3 lo VSS VSS VDD VDD CNB3 sky130_fd_sc_hd__inv_2
Xnb4 lo VSS VSS VDD VDD CNB4 sky130_fd_sc_hd__inv_2
Xnb5 lo VSS VSS VDD VDD CNB5 sky130_fd_sc_hd__inv_2
Xnb6 hi VSS VSS VDD VDD CNB6 sky130_fd_sc_hd__inv_2
Xp0 lo VSS VSS VDD VDD CP0 sky130_fd_sc_hd__buf_2
Xp1 lo VSS VSS VDD VDD CP1 sky130_fd_sc_hd__buf_2
Xp2 lo VSS VSS VDD VDD CP2 sky130_fd_sc_hd__buf_2
Xp3 lo VSS VSS VDD VDD CP3 sky130_fd_sc_hd__buf_2
Xp4 lo VSS VSS VDD VDD CP4 sky130_fd_sc_hd__buf_2
Xp5 lo VSS VSS VDD VDD CP5 sky130_fd_sc_hd__buf_2
Xp6 hi VSS VSS VDD VDD CP6 sky130_fd_sc_hd__buf_2
Xpb0 lo VSS VSS VDD VDD CPB0 sky130_fd_sc_hd__inv_2
Xpb1 lo VSS VSS VDD VDD CPB1 sky130_fd_sc_hd__inv_2
Xpb2 lo VSS VSS VDD VDD CPB2 sky130_fd_sc_hd__inv_2
Xpb3 lo VSS VSS VDD VDD CPB3 sky130_fd_sc_hd__inv_2
Xpb4 lo VSS VSS VDD VDD CPB4 sky130_fd_sc_hd__inv_2
Xpb5 lo VSS VSS VDD VDD CPB5 sky130_fd_sc_hd__inv_2
Xpb6 hi VSS VSS VDD VDD CPB6 sky130_fd_sc_hd__inv_2
Xhn lo VSS VSS VDD VDD HN sky130_fd_sc_hd__inv_2
Xhnb lo VSS VSS VDD VDD HNB sky130_fd_sc_hd__buf_2
Xhp lo VSS VSS VDD VDD HP sky130_fd_sc_hd__inv_2
Xhpb lo VSS VSS VDD VDD HPB sky130_fd_sc_hd__buf_2
Xhm lo VSS VSS VDD VDD HM sky130_fd_sc_hd__inv_2
Xhmb lo VSS VSS VDD VDD HMB sky130_fd_sc_hd__buf_2
Xth lo VSS VSS VDD VDD TAPH sky130_fd_sc_hd__buf_2
Xtl lo VSS VSS VDD VDD TAPL sky130_fd_sc_hd__buf_2
.ends full_off
