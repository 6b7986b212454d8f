* step: the 0.5 V step of the kohl_rail follower at full load
.include ../../spice/kohl_rail.spice
.include ../normal_mode.spice
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl kohl_rail_core
Xlog vdd 0 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb normal_mode
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl full_off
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
