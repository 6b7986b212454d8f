* step: the 0.5 V step of the kohl_rail follower at full load
.include ../../spice/kohl_rail.spice
.include ../normal_mode.spice
Xdut vdd 0 inp out out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
Xlog vdd 0 u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2
+ nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim trimb preset
+ presetb compare compareb taph tapl normal_mode
* the decision output drives the kit flip-flop, as in the IP
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}

* step the input from VDD/2-0.25 V to VDD/2+0.25 V at 2 us and back at 7 us, 1 ns edges
Vin inp_s 0 pwl(0 {vdd/2-0.25} 2u {vdd/2-0.25} 2.001u {vdd/2+0.25} 7u {vdd/2+0.25} 7.001u {vdd/2-0.25})
Rin inp_s inp 1k

* full load returned to VDD/2
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
save v(out) v(inp_s)
tran 1n 12u 0 1n
let in_v = v(inp_s)
let out_v = v(out)

* write the curve
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata step.dat in_v out_v

meas tran out_low find v(out) at=1.99u
meas tran out_high find v(out) at=6.99u
print out_low out_high
.endc
.end
