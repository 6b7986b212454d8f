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
