* trim: the on-chip offset search of kohl_rail, one mismatch sample a run
.include ../spice/kohl_rail.spice
* The supply is on from the operating point at t = 0, so the reset rises long after it reached 95%
* (the power-up order is the system and startup benches' case): the run is 20 us shorter.
.param trst = 4.75u
Xdut vdd 0 inp out out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 full
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 kohl_rail
Vdd vdd 0 {vdd}
* FULL low: the single search at VDD/2
Vfull full 0 0
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}
Vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 1k
* OUT - INP in mV, a measuring node of the bench only
Berr err_mv 0 V=(v(out)-v(inp))*1000
.control
save v(err_mv) v(vdd) v(done) v(rst_n) v(sat) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
* end 5 us after DONE (about 85 us), when the follower has settled on the code kept
* a largest step of 200 ns between edges (design-notes.md, D28)
tran 10n 90.5u 0 200n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran os_pre find v(err_mv) at=4.5u
meas tran t_done when v(done)=$&vh rise=1
meas tran os_post find v(err_mv) at=90u
meas tran sat_end find v(sat) at=90u
meas tran b0 find v(c0) at=90u
meas tran b1 find v(c1) at=90u
meas tran b2 find v(c2) at=90u
meas tran b3 find v(c3) at=90u
meas tran b4 find v(c4) at=90u
meas tran b5 find v(c5) at=90u
meas tran b6 find v(c6) at=90u
let offset_untrimmed_mv = abs(os_pre)
let offset_before_mv = os_pre
let offset_mv = abs(os_post)
let done_us = t_done*1e6
let code = (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6)/(2*vh)
let sat = sat_end/(2*vh)
print offset_mv offset_untrimmed_mv offset_before_mv code sat done_us
.endc
.end
