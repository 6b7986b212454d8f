* noise: input-referred noise of kohl_rail and its share in one compare of the trim search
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
* the input through 1 kOhm, whose own noise (4 nV/rtHz) is included
Vin inp_s 0 dc {vdd/2} ac 1
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
* noise density at the input, follower at VDD/2
noise v(out) vin dec 20 100 100meg
setplot noise1
let density = inoise_spectrum
let f = frequency
* 20 points a decade from 100 Hz: 1 kHz is point 20, 100 kHz point 60
let en_1k_nv = density[20]*1e9
let en_100k_nv = density[60]*1e9
let f_1k = f[20]
let f_100k = f[60]
print f_1k f_100k

* weigh it as one compare does: OUT integrates the input for 5 us from its preset value
* An integration over T passes |sin(pi f T)/(pi f T)|^2 of the input's noise power.
let x = pi*f*5e-6
let weight = (sin(x)/x)^2
let power = density^2*weight
* integrate by trapezoids on the log grid
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let mean_power = (power[1,n-1] + power[0,n-2])/2
let decision_noise_uv = sqrt(mean(mean_power*df)*(n-1))*1e6
print en_1k_nv en_100k_nv decision_noise_uv
.endc
.end
