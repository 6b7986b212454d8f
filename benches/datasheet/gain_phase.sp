* gain_phase: loop gain and phase of the kohl_rail follower at VDD/2
.include ../../spice/kohl_rail.spice
.include ../normal_mode.spice
Xdut vdd 0 inp inm out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl kohl_rail_core
Xlog vdd 0 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb normal_mode
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl full_off
* the decision output drives the kit flip-flop, as in the IP
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k

* break the loop at INM for AC only
Lfb out inm_x 1e9
Cfb inm_x 0 1
Vac inm inm_x dc 0 ac 1

* full load returned to VDD/2
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
save v(out) v(inm)
ac dec 50 10 1g
let t = -v(out)/v(inm)
let gain_db = db(t)
let phase_deg = 180/pi*cph(t)

* write the curve
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata gain_phase.dat gain_db phase_deg

* the figures of benches/openloop.sp, for comparison with the curve
meas ac dc_gain_db find gain_db at=10
meas ac ugf when gain_db=0
meas ac ph_ugf find phase_deg when gain_db=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
print ugf_mhz pm_deg
.endc
.end
