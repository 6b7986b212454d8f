* kohl_rail_logic: the trim search logic of kohl_rail with its interface to the analog blocks.
* Hand-written. The search itself is the RTL (rtl/kohl_rail_trim.sv, inside
* sim/kohl_rail_trim_cosim.sv) run by Icarus in ngspice through d_cosim; build it first with
* `make logic`. $ROOT stands for the project's root.
*
* DEC    analog decision from the auto-zeroed inverter chain, sampled by a kit flip-flop
*        (sky130_fd_sc_hd__dfxtp_1, transistor level) on CLK rising, the end of compare
* CLK    100 kHz clock; RST_N active-low reset whose rise starts the search; FULL, read then
* U0..U7 the ungated DAC's code as applied, UB0..UB7 its complements
* N0..N6, HN the NMOS slice's code as applied and its half unit (high: to IA); NB0..NB6, HNB
* P0..P6, HP the PMOS slice's, likewise; PB0..PB6, HPB
* CODEM0..CODEM6 DM's code, a test output that reaches no analog gate
* TRIM, PRESET, COMPARE with complements TRIMB, PRESETB, COMPAREB; TAPH, TAPL; DONE, SAT
*
* Each code line and its complement leave through one kit inverter each (sky130_fd_sc_hd__inv_1,
* transistor level), fed from two bridge nodes of opposite sense (an XSPICE inverter ahead of one
* bridge), so a pair switches within one gate delay with the fewest devices ngspice evaluates at
* every time step. The phase lines keep their larger kit cells (buf_2, inv_2), whose edges the
* make-before-break of trim_switches was checked with. CODEM, DONE and SAT leave through the
* bridges and kit buffers only as logic outputs.
* The bridges are the only event-driven parts: adc_bridge with a single threshold at vdd/2
* (in_low = in_high, so no unknown state reaches the RTL and a CLK edge is one event), and
* dac_bridge swinging 0 to vdd into the kit cells' inputs, rising in 2 ns and falling in 1 ns:
* where one output rises as another falls (PRESET and COMPARE at each CLK edge, in the RTL at
* the same instant), the falling one crosses the cells' threshold first, so the buffered phases
* break before they make. An unknown RTL output shows as vdd/2 at a cell input. The bridges
* take .param vdd of the deck, not the VDD node: while VDD ramps up, a high bridge output sits
* above the cells' supply (a gate overdrive only; RST_N is low then and the codes are mid-scale).
* Wire loads between this cell and the analog blocks are left to the level above.

.subckt kohl_rail_logic VDD VSS CLK RST_N FULL DEC CODEM0 CODEM1 CODEM2 CODEM3 CODEM4 CODEM5 CODEM6
+ U0 U1 U2 U3 U4 U5 U6 U7 UB0 UB1 UB2 UB3 UB4 UB5 UB6 UB7 N0 N1 N2 N3 N4 N5 N6 NB0 NB1 NB2 NB3 NB4
+ NB5 NB6 HN HNB P0 P1 P2 P3 P4 P5 P6 PB0 PB1 PB2 PB3 PB4 PB5 PB6 HP HPB TRIM TRIMB PRESET PRESETB
+ COMPARE COMPAREB TAPH TAPL DONE SAT

.model kohl_rail_trim_rtl d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/kohl_rail_trim.vvp"]
.model kohl_rail_a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
.model kohl_rail_d2a dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-12
+ t_rise=2e-9 t_fall=1e-9
.model kohl_rail_dinv d_inverter rise_delay=1e-10 fall_delay=1e-10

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
+ [n6_d n5_d n4_d n3_d n2_d n1_d n0_d p6_d p5_d p4_d p3_d p2_d
+ p1_d p0_d m6_d m5_d m4_d m3_d m2_d m1_d m0_d u7_d u6_d u5_d u4_d u3_d u2_d u1_d u0_d hn_d hp_d
+ trim_d preset_d compare_d taph_d tapl_d done_d sat_d]
+ kohl_rail_trim_rtl

* the opposite sense of every line that leaves through a pair of kit inverters
Ainv_u0 u0_d u0_nd kohl_rail_dinv
Ainv_u1 u1_d u1_nd kohl_rail_dinv
Ainv_u2 u2_d u2_nd kohl_rail_dinv
Ainv_u3 u3_d u3_nd kohl_rail_dinv
Ainv_u4 u4_d u4_nd kohl_rail_dinv
Ainv_u5 u5_d u5_nd kohl_rail_dinv
Ainv_u6 u6_d u6_nd kohl_rail_dinv
Ainv_u7 u7_d u7_nd kohl_rail_dinv
Ainv_n0 n0_d n0_nd kohl_rail_dinv
Ainv_n1 n1_d n1_nd kohl_rail_dinv
Ainv_n2 n2_d n2_nd kohl_rail_dinv
Ainv_n3 n3_d n3_nd kohl_rail_dinv
Ainv_n4 n4_d n4_nd kohl_rail_dinv
Ainv_n5 n5_d n5_nd kohl_rail_dinv
Ainv_n6 n6_d n6_nd kohl_rail_dinv
Ainv_hn hn_d hn_nd kohl_rail_dinv
Ainv_p0 p0_d p0_nd kohl_rail_dinv
Ainv_p1 p1_d p1_nd kohl_rail_dinv
Ainv_p2 p2_d p2_nd kohl_rail_dinv
Ainv_p3 p3_d p3_nd kohl_rail_dinv
Ainv_p4 p4_d p4_nd kohl_rail_dinv
Ainv_p5 p5_d p5_nd kohl_rail_dinv
Ainv_p6 p6_d p6_nd kohl_rail_dinv
Ainv_hp hp_d hp_nd kohl_rail_dinv

* out of the RTL
Ad2a [u0_d u1_d u2_d u3_d u4_d u5_d u6_d u7_d n0_d n1_d n2_d n3_d n4_d n5_d n6_d hn_d p0_d p1_d
+ p2_d p3_d p4_d p5_d p6_d hp_d u0_nd u1_nd u2_nd u3_nd u4_nd u5_nd u6_nd u7_nd n0_nd n1_nd n2_nd
+ n3_nd n4_nd n5_nd n6_nd hn_nd p0_nd p1_nd p2_nd p3_nd p4_nd p5_nd p6_nd hp_nd m0_d m1_d m2_d m3_d
+ m4_d m5_d m6_d trim_d preset_d compare_d taph_d tapl_d done_d sat_d]
+ [u0_a u1_a u2_a u3_a u4_a u5_a u6_a u7_a n0_a n1_a n2_a n3_a n4_a n5_a n6_a hn_a p0_a p1_a p2_a
+ p3_a p4_a p5_a p6_a hp_a u0_na u1_na u2_na u3_na u4_na u5_na u6_na u7_na n0_na n1_na n2_na n3_na
+ n4_na n5_na n6_na hn_na p0_na p1_na p2_na p3_na p4_na p5_na p6_na hp_na CODEM0 CODEM1 CODEM2
+ CODEM3 CODEM4 CODEM5 CODEM6 trim_a preset_a compare_a taph_a tapl_a done_a sat_a]
+ kohl_rail_d2a

* code lines: each line and its complement from one kit inverter (A VGND VNB VPB VPWR Y)
Xinv_u0 u0_na VSS VSS VDD VDD U0 sky130_fd_sc_hd__inv_1
Xinvb_u0 u0_a VSS VSS VDD VDD UB0 sky130_fd_sc_hd__inv_1
Xinv_u1 u1_na VSS VSS VDD VDD U1 sky130_fd_sc_hd__inv_1
Xinvb_u1 u1_a VSS VSS VDD VDD UB1 sky130_fd_sc_hd__inv_1
Xinv_u2 u2_na VSS VSS VDD VDD U2 sky130_fd_sc_hd__inv_1
Xinvb_u2 u2_a VSS VSS VDD VDD UB2 sky130_fd_sc_hd__inv_1
Xinv_u3 u3_na VSS VSS VDD VDD U3 sky130_fd_sc_hd__inv_1
Xinvb_u3 u3_a VSS VSS VDD VDD UB3 sky130_fd_sc_hd__inv_1
Xinv_u4 u4_na VSS VSS VDD VDD U4 sky130_fd_sc_hd__inv_1
Xinvb_u4 u4_a VSS VSS VDD VDD UB4 sky130_fd_sc_hd__inv_1
Xinv_u5 u5_na VSS VSS VDD VDD U5 sky130_fd_sc_hd__inv_1
Xinvb_u5 u5_a VSS VSS VDD VDD UB5 sky130_fd_sc_hd__inv_1
Xinv_u6 u6_na VSS VSS VDD VDD U6 sky130_fd_sc_hd__inv_1
Xinvb_u6 u6_a VSS VSS VDD VDD UB6 sky130_fd_sc_hd__inv_1
Xinv_u7 u7_na VSS VSS VDD VDD U7 sky130_fd_sc_hd__inv_1
Xinvb_u7 u7_a VSS VSS VDD VDD UB7 sky130_fd_sc_hd__inv_1
Xinv_n0 n0_na VSS VSS VDD VDD N0 sky130_fd_sc_hd__inv_1
Xinvb_n0 n0_a VSS VSS VDD VDD NB0 sky130_fd_sc_hd__inv_1
Xinv_n1 n1_na VSS VSS VDD VDD N1 sky130_fd_sc_hd__inv_1
Xinvb_n1 n1_a VSS VSS VDD VDD NB1 sky130_fd_sc_hd__inv_1
Xinv_n2 n2_na VSS VSS VDD VDD N2 sky130_fd_sc_hd__inv_1
Xinvb_n2 n2_a VSS VSS VDD VDD NB2 sky130_fd_sc_hd__inv_1
Xinv_n3 n3_na VSS VSS VDD VDD N3 sky130_fd_sc_hd__inv_1
Xinvb_n3 n3_a VSS VSS VDD VDD NB3 sky130_fd_sc_hd__inv_1
Xinv_n4 n4_na VSS VSS VDD VDD N4 sky130_fd_sc_hd__inv_1
Xinvb_n4 n4_a VSS VSS VDD VDD NB4 sky130_fd_sc_hd__inv_1
Xinv_n5 n5_na VSS VSS VDD VDD N5 sky130_fd_sc_hd__inv_1
Xinvb_n5 n5_a VSS VSS VDD VDD NB5 sky130_fd_sc_hd__inv_1
Xinv_n6 n6_na VSS VSS VDD VDD N6 sky130_fd_sc_hd__inv_1
Xinvb_n6 n6_a VSS VSS VDD VDD NB6 sky130_fd_sc_hd__inv_1
Xinv_hn hn_na VSS VSS VDD VDD HN sky130_fd_sc_hd__inv_1
Xinvb_hn hn_a VSS VSS VDD VDD HNB sky130_fd_sc_hd__inv_1
Xinv_p0 p0_na VSS VSS VDD VDD P0 sky130_fd_sc_hd__inv_1
Xinvb_p0 p0_a VSS VSS VDD VDD PB0 sky130_fd_sc_hd__inv_1
Xinv_p1 p1_na VSS VSS VDD VDD P1 sky130_fd_sc_hd__inv_1
Xinvb_p1 p1_a VSS VSS VDD VDD PB1 sky130_fd_sc_hd__inv_1
Xinv_p2 p2_na VSS VSS VDD VDD P2 sky130_fd_sc_hd__inv_1
Xinvb_p2 p2_a VSS VSS VDD VDD PB2 sky130_fd_sc_hd__inv_1
Xinv_p3 p3_na VSS VSS VDD VDD P3 sky130_fd_sc_hd__inv_1
Xinvb_p3 p3_a VSS VSS VDD VDD PB3 sky130_fd_sc_hd__inv_1
Xinv_p4 p4_na VSS VSS VDD VDD P4 sky130_fd_sc_hd__inv_1
Xinvb_p4 p4_a VSS VSS VDD VDD PB4 sky130_fd_sc_hd__inv_1
Xinv_p5 p5_na VSS VSS VDD VDD P5 sky130_fd_sc_hd__inv_1
Xinvb_p5 p5_a VSS VSS VDD VDD PB5 sky130_fd_sc_hd__inv_1
Xinv_p6 p6_na VSS VSS VDD VDD P6 sky130_fd_sc_hd__inv_1
Xinvb_p6 p6_a VSS VSS VDD VDD PB6 sky130_fd_sc_hd__inv_1
Xinv_hp hp_na VSS VSS VDD VDD HP sky130_fd_sc_hd__inv_1
Xinvb_hp hp_a VSS VSS VDD VDD HPB sky130_fd_sc_hd__inv_1

* phase lines and logic outputs: kit buffers (A VGND VNB VPB VPWR X) and inverters
Xbuf_trim trim_a VSS VSS VDD VDD TRIM sky130_fd_sc_hd__buf_2
Xbuf_preset preset_a VSS VSS VDD VDD PRESET sky130_fd_sc_hd__buf_2
Xbuf_compare compare_a VSS VSS VDD VDD COMPARE sky130_fd_sc_hd__buf_2
Xbuf_taph taph_a VSS VSS VDD VDD TAPH sky130_fd_sc_hd__buf_2
Xbuf_tapl tapl_a VSS VSS VDD VDD TAPL sky130_fd_sc_hd__buf_2
Xbuf_done done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
Xbuf_sat sat_a VSS VSS VDD VDD SAT sky130_fd_sc_hd__buf_2
Xinv_trim trim_a VSS VSS VDD VDD TRIMB sky130_fd_sc_hd__inv_2
Xinv_preset preset_a VSS VSS VDD VDD PRESETB sky130_fd_sc_hd__inv_2
Xinv_compare compare_a VSS VSS VDD VDD COMPAREB sky130_fd_sc_hd__inv_2

.ends kohl_rail_logic
