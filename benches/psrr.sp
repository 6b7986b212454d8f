* psrr: DC power-supply rejection of kohl_rail as a follower at VDD/2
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
Vdd vdd 0 dc {vdd} ac 1
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}
.control
ac dec 10 10 1meg
let g = db(v(out)/v(vdd))
meas ac gdb find g at=10
let psrr_db = -gdb
print psrr_db
.endc
.end
