* follower: kohl_rail as a unity-gain follower over the input range
* Every operating point of this deck takes gmin stepping: the direct try is skipped
* (design-notes.md, D30).
.option noopiter
.include ../spice/kohl_rail.spice
.include normal_mode.spice
Xdut vdd 0 inp out out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
Xlog vdd 0 u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2
+ nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim trimb preset
+ presetb compare compareb taph tapl normal_mode
* the decision output drives the kit flip-flop, as in the IP
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}
* the input runs from 0.15 V to VDD-0.15 V as the sweep source vx goes from 0 to 1
Vx x 0 0
Bin inp_s 0 V=0.15 + v(x)*(v(vdd)-0.3)
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}
.control
save v(out) v(inp) v(vdd)
dc vx 0 1 0.005
let err = abs(v(out)-v(inp))*1000
let error_mv = vecmax(err)
let e_low_mv = err[0]
let e_high_mv = err[length(err)-1]
print error_mv e_low_mv e_high_mv
.endc
.end
