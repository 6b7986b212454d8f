* system: the whole kohl_rail with its logic, power-up to follower
.include ../spice/kohl_rail.spice
.param tr95 = 4.75u
.param trst = {tr95 + 20u}
Xdut vdd 0 inp out out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 full
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 kohl_rail
Vdd vdd 0 pwl(0 0 5u {vdd})
* FULL low: the single search at VDD/2
Vfull full 0 0
Vl vl 0 pwl(0 0 5u {vdd/2})
RL out vl 10k
CL out vl 10p
* follower levels: VDD/2 to 135 us, 0.15 V to 150 us, VDD-0.15 V to 165 us, then the step
Vin inp_s 0 pwl(0 0 5u {vdd/2} 135u {vdd/2} 135.005u 0.15 150u 0.15 150.005u {vdd-0.15}
+ 165u {vdd-0.15} 165.005u {vdd/2-0.25} 175u {vdd/2-0.25} 175.005u {vdd/2+0.25})
Rin inp_s inp 1k
* |OUT - INP| in mV, a measuring node of the bench only
Berr err_mv 0 V=abs(v(out)-v(inp))*1000
Vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 1k
.control
save v(err_mv) v(out) v(inp) v(vdd) v(done) v(rst_n) v(sat) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
* a largest step of 200 ns between edges (design-notes.md, D28)
tran 10n 185u 0 200n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran e_mid find v(err_mv) at=134u
meas tran e_low find v(err_mv) at=149u
meas tran e_high find v(err_mv) at=164u
meas tran e_step find v(err_mv) at=184u
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
meas tran sat_end find v(sat) at=130u
meas tran b0 find v(c0) at=130u
meas tran b1 find v(c1) at=130u
meas tran b2 find v(c2) at=130u
meas tran b3 find v(c3) at=130u
meas tran b4 find v(c4) at=130u
meas tran b5 find v(c5) at=130u
meas tran b6 find v(c6) at=130u
let error_mv = max(max(e_mid, e_low), max(e_high, e_step))
let search_us = (t_done - t_rst)*1e6
let code = (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6)/(2*vh)
let sat = sat_end/(2*vh)
print error_mv search_us code sat
.endc
.end
