* supply_cm: supply current of the kohl_rail follower over the common mode
.include ../../spice/kohl_rail.spice
.include ../normal_mode.spice
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl kohl_rail_core
Xlog vdd 0 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb normal_mode
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl full_off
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
