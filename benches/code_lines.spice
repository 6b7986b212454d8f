* code_lines: every logic-level input of kohl_rail_core driven from a source through kit cells, as
* kohl_rail_logic drives them, for DC benches that set codes themselves: alter the source vNAME
* (0 or vdd) between operating points. Starts in normal mode at the mid-scale codes (ungated 129,
* both slices 64 with their half units added, phases and taps low).

* a logic level into a kit buffer and a kit inverter
.subckt level VDD VSS S X XB
R1 S a 1k
X1 a VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
X2 a VSS VSS VDD VDD XB sky130_fd_sc_hd__inv_2
.ends level

* the ungated DAC
Vu0 s_u0 0 {vdd}
Xu0 vdd 0 s_u0 u0 ub0 level
Vu1 s_u1 0 0
Xu1 vdd 0 s_u1 u1 ub1 level
Vu2 s_u2 0 0
Xu2 vdd 0 s_u2 u2 ub2 level
Vu3 s_u3 0 0
Xu3 vdd 0 s_u3 u3 ub3 level
Vu4 s_u4 0 0
Xu4 vdd 0 s_u4 u4 ub4 level
Vu5 s_u5 0 0
Xu5 vdd 0 s_u5 u5 ub5 level
Vu6 s_u6 0 0
Xu6 vdd 0 s_u6 u6 ub6 level
Vu7 s_u7 0 {vdd}
Xu7 vdd 0 s_u7 u7 ub7 level
* the NMOS slice and its half unit
Vn0 s_n0 0 0
Xn0 vdd 0 s_n0 n0 nb0 level
Vn1 s_n1 0 0
Xn1 vdd 0 s_n1 n1 nb1 level
Vn2 s_n2 0 0
Xn2 vdd 0 s_n2 n2 nb2 level
Vn3 s_n3 0 0
Xn3 vdd 0 s_n3 n3 nb3 level
Vn4 s_n4 0 0
Xn4 vdd 0 s_n4 n4 nb4 level
Vn5 s_n5 0 0
Xn5 vdd 0 s_n5 n5 nb5 level
Vn6 s_n6 0 {vdd}
Xn6 vdd 0 s_n6 n6 nb6 level
Vhn s_hn 0 {vdd}
Xhn vdd 0 s_hn hn hnb level
* the PMOS slice and its half unit
Vp0 s_p0 0 0
Xp0 vdd 0 s_p0 p0 pb0 level
Vp1 s_p1 0 0
Xp1 vdd 0 s_p1 p1 pb1 level
Vp2 s_p2 0 0
Xp2 vdd 0 s_p2 p2 pb2 level
Vp3 s_p3 0 0
Xp3 vdd 0 s_p3 p3 pb3 level
Vp4 s_p4 0 0
Xp4 vdd 0 s_p4 p4 pb4 level
Vp5 s_p5 0 0
Xp5 vdd 0 s_p5 p5 pb5 level
Vp6 s_p6 0 {vdd}
Xp6 vdd 0 s_p6 p6 pb6 level
Vhp s_hp 0 {vdd}
Xhp vdd 0 s_hp hp hpb level
* the phases and the taps
Vtrim s_trim 0 0
Xtrim vdd 0 s_trim trim trimb level
Vpreset s_preset 0 0
Xpreset vdd 0 s_preset preset presetb level
Vcompare s_compare 0 0
Xcompare vdd 0 s_compare compare compareb level
Vtaph s_taph 0 0
Xtaph vdd 0 s_taph taph taphb level
Vtapl s_tapl 0 0
Xtapl vdd 0 s_tapl tapl taplb level
