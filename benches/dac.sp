* dac: trim step and range of kohl_rail referred to the input

.include ../spice/kohl_rail.spice
.include code_lines.spice
* the whole analog core of the IP (spice/kohl_rail.spice), logic-level inputs from code_lines.spice
* (the ungated DAC at 129, both slices at 64 with their half units added, phases and taps low)
Xdut vdd 0 inp out out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
* the decision output drives the kit flip-flop, as in the IP; wire loads of the logic lines
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Cw_dec dec 0 5f
Cw_trim trim 0 10f
Cw_preset preset 0 10f
Cw_compare compare 0 20f

* supply, input at VDD/2 through 1 kOhm, load to VDD/2
Vdd vdd 0 {vdd}
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
save v(out) v(inp)
* FULL low's 7-bit code c sits on U7..U1 with the half step U0 high, so U = 2c + 1
let top = @vdd[dc]

* code 0 (U = 1)
alter vu7 dc = 0
op
let os = 1000*(v(out) - v(inp))
set os0 = "$&os"
* code 63 (U = 127)
alter vu1 dc = $&top
alter vu2 dc = $&top
alter vu3 dc = $&top
alter vu4 dc = $&top
alter vu5 dc = $&top
alter vu6 dc = $&top
op
let os = 1000*(v(out) - v(inp))
set os63 = "$&os"
* code 64 (U = 129)
alter vu1 dc = 0
alter vu2 dc = 0
alter vu3 dc = 0
alter vu4 dc = 0
alter vu5 dc = 0
alter vu6 dc = 0
alter vu7 dc = $&top
op
let os = 1000*(v(out) - v(inp))
set os64 = "$&os"
* code 65 (U = 131)
alter vu1 dc = $&top
op
let os = 1000*(v(out) - v(inp))
set os65 = "$&os"
* code 127 (U = 255)
alter vu2 dc = $&top
alter vu3 dc = $&top
alter vu4 dc = $&top
alter vu5 dc = $&top
alter vu6 dc = $&top
op
let os = 1000*(v(out) - v(inp))
set os127 = "$&os"
let os0_mv = $os0
let os63_mv = $os63
let os64_mv = $os64
let os65_mv = $os65
let os127_mv = $os127
let step_mv = abs(os65_mv - os63_mv)/2
let step_mid_mv = abs(os64_mv - os63_mv)
let range_lo_mv = abs(os0_mv - os64_mv)
let range_hi_mv = abs(os127_mv - os64_mv)
let range_mv = range_lo_mv
if range_hi_mv < range_lo_mv
  let range_mv = range_hi_mv
end
print os0_mv os63_mv os64_mv os65_mv os127_mv
print step_mv step_mid_mv range_lo_mv range_hi_mv range_mv
.endc
.end
