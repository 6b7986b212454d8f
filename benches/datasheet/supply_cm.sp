* supply_cm: supply current of the kohl_rail follower over the common mode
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

* sweep the input from 0.15 V to VDD-0.15 V as vx runs from 0 to 1
Vx x 0 0
Bin inp_s 0 V=0.15 + v(x)*(v(vdd)-0.3)
Rin inp_s inp 1k

* return the load to the input, so that the output carries only its quiescent current
RL out inp 10k
CL out inp 10p

.control
save v(inp) i(vdd)
dc vx 0 1 0.005
let in_v = v(inp)
let idd_ua = -i(vdd)*1e6

* write the curve
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply_cm.dat in_v idd_ua

let idd_min_ua = vecmin(idd_ua)
let idd_max_ua = vecmax(idd_ua)
print idd_min_ua idd_max_ua
.endc
.end
