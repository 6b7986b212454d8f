* kohl_rail_logic: the trim search logic of kohl_rail with its interface to the analog blocks.
* Hand-written. The search itself is the RTL (rtl/kohl_rail_trim.sv, inside
* sim/kohl_rail_trim_cosim.sv) run by Icarus in ngspice through d_cosim; build it first with
* `make logic`. $ROOT stands for the project's root.
*
* DEC    analog decision from the auto-zeroed inverter chain, sampled by a kit flip-flop
*        (sky130_fd_sc_hd__dfxtp_1, transistor level) on CLK rising, the end of compare
* CLK    100 kHz clock; RST_N active-low reset whose rise starts the search; FULL, read then
* D0..D6 DM's code, DB0..DB6 its complements; CN, CNB DN's; CP, CPB DP's
* HN, HP, HM each DAC's half step (high: added), HNB, HPB, HMB their complements
* TRIM, PRESET, COMPARE with complements TRIMB, PRESETB, COMPAREB; TAPH, TAPL; DONE, SAT
*
* Every output that reaches an analog gate leaves through a kit cell at transistor level: the
* true outputs through sky130_fd_sc_hd__buf_2, the complements through sky130_fd_sc_hd__inv_2,
* both fed from the same bridge node so that a pair switches within one gate delay.
* The bridges are the only event-driven parts: adc_bridge with a single threshold at vdd/2
* (in_low = in_high, so no unknown state reaches the RTL and a CLK edge is one event), and
* dac_bridge swinging 0 to vdd into the kit cells' inputs, rising in 2 ns and falling in 1 ns:
* where one output rises as another falls (PRESET and COMPARE at each CLK edge, in the RTL at
* the same instant), the falling one crosses the cells' threshold first, so the buffered phases
* break before they make. An unknown RTL output shows as vdd/2 at a cell input. The bridges
* take .param vdd of the deck, not the VDD node: while VDD ramps up, a high bridge output sits
* above the cells' supply (a gate overdrive only; RST_N is low then and the code is 64).
* Wire loads between this cell and the analog blocks are left to the level above.

.subckt kohl_rail_logic VDD VSS CLK RST_N FULL DEC D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5
+ DB6 TRIM TRIMB PRESET PRESETB COMPARE COMPAREB DONE SAT CN0 CN1 CN2 CN3 CN4 CN5 CN6 CNB0 CNB1
+ CNB2 CNB3 CNB4 CNB5 CNB6 CP0 CP1 CP2 CP3 CP4 CP5 CP6 CPB0 CPB1 CPB2 CPB3 CPB4 CPB5 CPB6 HN HNB HP
+ HPB HM HMB TAPH TAPL

.model kohl_rail_trim_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/kohl_rail_trim.vvp"]
.model kohl_rail_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
.model kohl_rail_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12
+ t_rise=2e-9 t_fall=1e-9

* clock buffer: the bench clock's edges (5 ns) are slower than the flip-flop's characterised
* clock transitions, so the flip-flop and the RTL take a buffered clock. (The flip-flop's lost
* states seen in simulation were cured by the solver settings, not by this buffer:
* design-notes.md, D6.)
Xclkbuf CLK VSS VSS VDD VDD clk_b sky130_fd_sc_hd__clkbuf_2

* decision flip-flop: DEC sampled at the end of compare
Xdec clk_b DEC VSS VSS VDD VDD cmp_q sky130_fd_sc_hd__dfxtp_1

* into the RTL
Aa2d [clk_b RST_N cmp_q FULL] [clk_d rst_n_d cmp_d full_d] kohl_rail_a2d

* the search: ports in the module's order, vectors most significant bit first
Atrim [clk_d rst_n_d cmp_d full_d]
+ [cn6_d cn5_d cn4_d cn3_d cn2_d cn1_d cn0_d cp6_d cp5_d cp4_d cp3_d cp2_d cp1_d cp0_d
+ code6_d code5_d code4_d code3_d code2_d code1_d code0_d trim_d preset_d compare_d
+ dumpn_d dumpp_d dumpm_d taph_d tapl_d done_d sat_d]
+ kohl_rail_trim_rtl

* out of the RTL
Ad2a [code0_d code1_d code2_d code3_d code4_d code5_d code6_d trim_d preset_d compare_d done_d sat_d
+ cn0_d cn1_d cn2_d cn3_d cn4_d cn5_d cn6_d cp0_d cp1_d cp2_d cp3_d cp4_d cp5_d cp6_d
+ dumpn_d dumpp_d dumpm_d taph_d tapl_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a code6_a trim_a preset_a compare_a done_a sat_a
+ cn0_a cn1_a cn2_a cn3_a cn4_a cn5_a cn6_a cp0_a cp1_a cp2_a cp3_a cp4_a cp5_a cp6_a
+ dumpn_a dumpp_a dumpm_a taph_a tapl_a]
+ kohl_rail_d2a

* kit buffers (A VGND VNB VPB VPWR X)
Xbuf_d0 code0_a VSS VSS VDD VDD D0 sky130_fd_sc_hd__buf_2
Xbuf_d1 code1_a VSS VSS VDD VDD D1 sky130_fd_sc_hd__buf_2
Xbuf_d2 code2_a VSS VSS VDD VDD D2 sky130_fd_sc_hd__buf_2
Xbuf_d3 code3_a VSS VSS VDD VDD D3 sky130_fd_sc_hd__buf_2
Xbuf_d4 code4_a VSS VSS VDD VDD D4 sky130_fd_sc_hd__buf_2
Xbuf_d5 code5_a VSS VSS VDD VDD D5 sky130_fd_sc_hd__buf_2
Xbuf_d6 code6_a VSS VSS VDD VDD D6 sky130_fd_sc_hd__buf_2
Xbuf_cn0 cn0_a VSS VSS VDD VDD CN0 sky130_fd_sc_hd__buf_2
Xbuf_cn1 cn1_a VSS VSS VDD VDD CN1 sky130_fd_sc_hd__buf_2
Xbuf_cn2 cn2_a VSS VSS VDD VDD CN2 sky130_fd_sc_hd__buf_2
Xbuf_cn3 cn3_a VSS VSS VDD VDD CN3 sky130_fd_sc_hd__buf_2
Xbuf_cn4 cn4_a VSS VSS VDD VDD CN4 sky130_fd_sc_hd__buf_2
Xbuf_cn5 cn5_a VSS VSS VDD VDD CN5 sky130_fd_sc_hd__buf_2
Xbuf_cn6 cn6_a VSS VSS VDD VDD CN6 sky130_fd_sc_hd__buf_2
Xbuf_cp0 cp0_a VSS VSS VDD VDD CP0 sky130_fd_sc_hd__buf_2
Xbuf_cp1 cp1_a VSS VSS VDD VDD CP1 sky130_fd_sc_hd__buf_2
Xbuf_cp2 cp2_a VSS VSS VDD VDD CP2 sky130_fd_sc_hd__buf_2
Xbuf_cp3 cp3_a VSS VSS VDD VDD CP3 sky130_fd_sc_hd__buf_2
Xbuf_cp4 cp4_a VSS VSS VDD VDD CP4 sky130_fd_sc_hd__buf_2
Xbuf_cp5 cp5_a VSS VSS VDD VDD CP5 sky130_fd_sc_hd__buf_2
Xbuf_cp6 cp6_a VSS VSS VDD VDD CP6 sky130_fd_sc_hd__buf_2
Xbuf_trim trim_a VSS VSS VDD VDD TRIM sky130_fd_sc_hd__buf_2
Xbuf_preset preset_a VSS VSS VDD VDD PRESET sky130_fd_sc_hd__buf_2
Xbuf_compare compare_a VSS VSS VDD VDD COMPARE sky130_fd_sc_hd__buf_2
Xbuf_done done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xbuf_sat sat_a VSS VSS VDD VDD SAT sky130_fd_sc_hd__buf_2
Xbuf_taph taph_a VSS VSS VDD VDD TAPH sky130_fd_sc_hd__buf_2
Xbuf_tapl tapl_a VSS VSS VDD VDD TAPL sky130_fd_sc_hd__buf_2

* kit inverters for the complements (A VGND VNB VPB VPWR Y)
Xinv_d0 code0_a VSS VSS VDD VDD DB0 sky130_fd_sc_hd__inv_2
Xinv_d1 code1_a VSS VSS VDD VDD DB1 sky130_fd_sc_hd__inv_2
Xinv_d2 code2_a VSS VSS VDD VDD DB2 sky130_fd_sc_hd__inv_2
Xinv_d3 code3_a VSS VSS VDD VDD DB3 sky130_fd_sc_hd__inv_2
Xinv_d4 code4_a VSS VSS VDD VDD DB4 sky130_fd_sc_hd__inv_2
Xinv_d5 code5_a VSS VSS VDD VDD DB5 sky130_fd_sc_hd__inv_2
Xinv_d6 code6_a VSS VSS VDD VDD DB6 sky130_fd_sc_hd__inv_2
Xinv_cn0 cn0_a VSS VSS VDD VDD CNB0 sky130_fd_sc_hd__inv_2
Xinv_cn1 cn1_a VSS VSS VDD VDD CNB1 sky130_fd_sc_hd__inv_2
Xinv_cn2 cn2_a VSS VSS VDD VDD CNB2 sky130_fd_sc_hd__inv_2
Xinv_cn3 cn3_a VSS VSS VDD VDD CNB3 sky130_fd_sc_hd__inv_2
Xinv_cn4 cn4_a VSS VSS VDD VDD CNB4 sky130_fd_sc_hd__inv_2
Xinv_cn5 cn5_a VSS VSS VDD VDD CNB5 sky130_fd_sc_hd__inv_2
Xinv_cn6 cn6_a VSS VSS VDD VDD CNB6 sky130_fd_sc_hd__inv_2
Xinv_cp0 cp0_a VSS VSS VDD VDD CPB0 sky130_fd_sc_hd__inv_2
Xinv_cp1 cp1_a VSS VSS VDD VDD CPB1 sky130_fd_sc_hd__inv_2
Xinv_cp2 cp2_a VSS VSS VDD VDD CPB2 sky130_fd_sc_hd__inv_2
Xinv_cp3 cp3_a VSS VSS VDD VDD CPB3 sky130_fd_sc_hd__inv_2
Xinv_cp4 cp4_a VSS VSS VDD VDD CPB4 sky130_fd_sc_hd__inv_2
Xinv_cp5 cp5_a VSS VSS VDD VDD CPB5 sky130_fd_sc_hd__inv_2
Xinv_cp6 cp6_a VSS VSS VDD VDD CPB6 sky130_fd_sc_hd__inv_2
Xinv_trim trim_a VSS VSS VDD VDD TRIMB sky130_fd_sc_hd__inv_2
Xinv_preset preset_a VSS VSS VDD VDD PRESETB sky130_fd_sc_hd__inv_2
Xinv_compare compare_a VSS VSS VDD VDD COMPAREB sky130_fd_sc_hd__inv_2

* half steps: added (H high) except in the compare of their own search
Xinv_hn dumpn_a VSS VSS VDD VDD HN sky130_fd_sc_hd__inv_2
Xbuf_hn dumpn_a VSS VSS VDD VDD HNB sky130_fd_sc_hd__buf_2
Xinv_hp dumpp_a VSS VSS VDD VDD HP sky130_fd_sc_hd__inv_2
Xbuf_hp dumpp_a VSS VSS VDD VDD HPB sky130_fd_sc_hd__buf_2
Xinv_hm dumpm_a VSS VSS VDD VDD HM sky130_fd_sc_hd__inv_2
Xbuf_hm dumpm_a VSS VSS VDD VDD HMB sky130_fd_sc_hd__buf_2

.ends kohl_rail_logic
