* openloop: loop gain of kohl_rail as a unity-gain follower at VDD/2
.include ../spice/kohl_rail.spice
.include normal_mode.spice
Xdut vdd 0 inp inm out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
Xlog vdd 0 u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2
+ nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim trimb preset
+ presetb compare compareb taph tapl normal_mode
* the decision output drives the kit flip-flop, as in the IP
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
Lfb out inm_x 1e9
Cfb inm_x 0 1
Vac inm inm_x dc 0 ac 1
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}
.control
ac dec 20 10 1g
let t = -v(out)/v(inm)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tdb at=10
meas ac ugf when tdb=0
meas ac ph_ugf find tph when tdb=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
print ugf_mhz pm_deg
.endc
.end
