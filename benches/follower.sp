* follower: kohl_rail as a unity-gain follower over the input range
.include ../spice/kohl_rail.spice
.include normal_mode.spice
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl kohl_rail_core
Xlog vdd 0 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb normal_mode
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl full_off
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
