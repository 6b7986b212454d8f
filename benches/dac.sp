* dac: trim step and range of kohl_rail referred to the input
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0

.include ../spice/kohl_rail.spice
.include normal_mode.spice
* the whole analog core of the IP (spice/kohl_rail.spice), logic-level inputs from the kit cells below
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb
+ compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl kohl_rail_core
* full-range lines held off (DN, DP at 64, half steps added, taps off)
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl full_off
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

* mode lines: TRIM, PRESET, COMPARE low (kit cells A VGND VNB VPB VPWR X/Y)
Vtrim trim_s 0 0
Rtrim trim_s trim_a 1k
Xbuf_trim trim_a 0 0 vdd vdd trim sky130_fd_sc_hd__buf_2
Xinv_trim trim_a 0 0 vdd vdd trimb sky130_fd_sc_hd__inv_2
Vpreset preset_s 0 0
Rpreset preset_s preset_a 1k
Xbuf_preset preset_a 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xinv_preset preset_a 0 0 vdd vdd presetb sky130_fd_sc_hd__inv_2
Vcompare compare_s 0 0
Rcompare compare_s compare_a 1k
Xbuf_compare compare_a 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
Xinv_compare compare_a 0 0 vdd vdd compareb sky130_fd_sc_hd__inv_2

* code bits: level c_k * VDD
Vb0 b0_s 0 {c0*vdd}
Rb0 b0_s b0_a 1k
Xbuf_d0 b0_a 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xinv_d0 b0_a 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
Vb1 b1_s 0 {c1*vdd}
Rb1 b1_s b1_a 1k
Xbuf_d1 b1_a 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xinv_d1 b1_a 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
Vb2 b2_s 0 {c2*vdd}
Rb2 b2_s b2_a 1k
Xbuf_d2 b2_a 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xinv_d2 b2_a 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
Vb3 b3_s 0 {c3*vdd}
Rb3 b3_s b3_a 1k
Xbuf_d3 b3_a 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xinv_d3 b3_a 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
Vb4 b4_s 0 {c4*vdd}
Rb4 b4_s b4_a 1k
Xbuf_d4 b4_a 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xinv_d4 b4_a 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
Vb5 b5_s 0 {c5*vdd}
Rb5 b5_s b5_a 1k
Xbuf_d5 b5_a 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xinv_d5 b5_a 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
Vb6 b6_s 0 {c6*vdd}
Rb6 b6_s b6_a 1k
Xbuf_d6 b6_a 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xinv_d6 b6_a 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2

.control
save v(out) v(inp)
* code 0
op
let os = 1000*(v(out) - v(inp))
set os0 = "$&os"
* code 63
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
reset
op
let os = 1000*(v(out) - v(inp))
set os63 = "$&os"
* code 64
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=0
alterparam c6=1
reset
op
let os = 1000*(v(out) - v(inp))
set os64 = "$&os"
* code 65
alterparam c0=1
reset
op
let os = 1000*(v(out) - v(inp))
set os65 = "$&os"
* code 127
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
reset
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
