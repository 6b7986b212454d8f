* trim: the on-chip offset search of kohl_rail after a power-up, one mismatch sample a run
.include ../spice/kohl_rail.spice
* VDD ramps from 0 in tramp. RST_N rises 20 us after VDD reaches 95% (the datasheet's shortest
* delay) and lead before a CLK fall, so the first decisions come as early as the datasheet allows.
.param tramp = 1u
.param lead = 200n
.param trst = {0.95*tramp + 20u}
.param te0 = {lead + trst}
.param tclk = {te0 - 10u*floor(te0/10u)}
.param tend = {te0 + 85u}
.csparam trst = {trst}
.csparam te0 = {te0}
.csparam tend = {tend}
Xdut vdd 0 inp out out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 full
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 kohl_rail
Vdd vdd_s 0 pwl(0 0 {tramp} {vdd})
Rdd vdd_s vdd 0.5
Vin inp_s 0 pwl(0 0 {tramp} {vdd/2})
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 pwl(0 0 {tramp} {vdd/2})

* CLK runs from t = 0 and falls lead after RST_N rises (e0)
Vclk clk_s 0 pulse({vdd} 0 {tclk} 5n 5n 4.995u 10u)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 1k
* FULL low: the single search at VDD/2
Vfull full 0 0

* OUT - INP in mV, a measuring node of the bench only
Berr err_mv 0 V=(v(out)-v(inp))*1000
.control
save v(err_mv) v(vdd) v(done) v(rst_n) v(sat) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
+ v(xdut.xcore.xdac.ng)
* end 5 us after DONE, when the follower has settled on the code kept
* a largest step of 200 ns between edges (design-notes.md, D28)
tran 10n $&tend 0 200n
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let t_pre = trst - 0.25u
let t_post = tend - 0.5u
meas tran os_pre find v(err_mv) at=$&t_pre
* the ungated DAC's reference at the first compare, before any compare has moved it
let t_first = te0 + 10u
meas tran ng_first find v(xdut.xcore.xdac.ng) at=$&t_first
meas tran ng_end find v(xdut.xcore.xdac.ng) at=$&t_post
meas tran t_done when v(done)=$&vh rise=1
meas tran os_post find v(err_mv) at=$&t_post
meas tran sat_end find v(sat) at=$&t_post
meas tran b0 find v(c0) at=$&t_post
meas tran b1 find v(c1) at=$&t_post
meas tran b2 find v(c2) at=$&t_post
meas tran b3 find v(c3) at=$&t_post
meas tran b4 find v(c4) at=$&t_post
meas tran b5 find v(c5) at=$&t_post
meas tran b6 find v(c6) at=$&t_post
let offset_untrimmed_mv = abs(os_pre)
let offset_before_mv = os_pre
let offset_mv = abs(os_post)
let ref_settle_mv = abs(ng_first - ng_end)*1000
let done_us = t_done*1e6
let code = (b0 + 2*b1 + 4*b2 + 8*b3 + 16*b4 + 32*b5 + 64*b6)/(2*vh)
let sat = sat_end/(2*vh)
print offset_mv offset_untrimmed_mv offset_before_mv ref_settle_mv code sat done_us
.endc
.end
