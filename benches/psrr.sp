* psrr: DC power-supply rejection of kohl_rail as a follower at VDD/2
.include ../spice/kohl_rail.spice
.include normal_mode.spice
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb dec kohl_rail_core
Xlog vdd 0 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb normal_mode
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
