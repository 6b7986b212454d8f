* fullrange: the whole kohl_rail with its logic, FULL high, one mismatch sample a run
.include ../spice/kohl_rail.spice
* The supply is on from the operating point at t = 0, so the reset rises long after it reached 95%.
.param trst = 4.75u
Xdut vdd 0 inp out out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 full
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 kohl_rail
Vdd vdd 0 {vdd}

* FULL high, read when RST_N rises
Vfull full_s 0 {vdd}
Rfull full_s full 1k

* rated load, returned to VDD/2
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

* input: VDD/2 through the search, then the three levels and every step between them
* (M, L, H, M, H, L, M), one level each 8 us from 250 us
.param lo = 0.15
.param hi = {vdd - 0.15}
Vin inp_s 0 pwl(0 {vdd/2} 250u {vdd/2} 250.005u {lo} 258u {lo} 258.005u {hi} 266u {hi}
+ 266.005u {vdd/2} 274u {vdd/2} 274.005u {hi} 282u {hi} 282.005u {lo} 290u {lo} 290.005u {vdd/2})
Rin inp_s inp 1k

* |OUT - INP| in mV, a measuring node of the bench only
Berr err_mv 0 V=abs(v(out)-v(inp))*1000

* clock and reset
Vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 1k

.control
save v(err_mv) v(vdd) v(done) v(rst_n) v(sat) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
+ v(cn0) v(cn1) v(cn2) v(cn3) v(cn4) v(cn5) v(cn6) v(cp0) v(cp1) v(cp2) v(cp3) v(cp4) v(cp5) v(cp6)
* a largest step of 200 ns between edges; the edges take their own short steps (design-notes.md, D28)
tran 10n 293u 0 200n
let vh = 0.5*v(vdd)[length(v(vdd))-1]

* static error at each level after the search
meas tran e_mid find v(err_mv) at=249.9u
meas tran e_low find v(err_mv) at=257.9u
meas tran e_high find v(err_mv) at=265.9u

* error 2 us after each step
meas tran s_ml find v(err_mv) at=252u
meas tran s_lh find v(err_mv) at=260u
meas tran s_hm find v(err_mv) at=268u
meas tran s_mh find v(err_mv) at=276u
meas tran s_hl find v(err_mv) at=284u
meas tran s_lm find v(err_mv) at=292u

* search time and the three codes
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
meas tran sat_end find v(sat) at=248u
meas tran m0 find v(c0) at=248u
meas tran m1 find v(c1) at=248u
meas tran m2 find v(c2) at=248u
meas tran m3 find v(c3) at=248u
meas tran m4 find v(c4) at=248u
meas tran m5 find v(c5) at=248u
meas tran m6 find v(c6) at=248u
meas tran n0 find v(cn0) at=248u
meas tran n1 find v(cn1) at=248u
meas tran n2 find v(cn2) at=248u
meas tran n3 find v(cn3) at=248u
meas tran n4 find v(cn4) at=248u
meas tran n5 find v(cn5) at=248u
meas tran n6 find v(cn6) at=248u
meas tran p0 find v(cp0) at=248u
meas tran p1 find v(cp1) at=248u
meas tran p2 find v(cp2) at=248u
meas tran p3 find v(cp3) at=248u
meas tran p4 find v(cp4) at=248u
meas tran p5 find v(cp5) at=248u
meas tran p6 find v(cp6) at=248u

let error_mv = max(max(e_mid, e_low), e_high)
let step_error_mv = max(max(max(s_ml, s_lh), max(s_hm, s_mh)), max(s_hl, s_lm))
let search_us = (t_done - t_rst)*1e6
let code_m = (m0 + 2*m1 + 4*m2 + 8*m3 + 16*m4 + 32*m5 + 64*m6)/(2*vh)
let code_n = (n0 + 2*n1 + 4*n2 + 8*n3 + 16*n4 + 32*n5 + 64*n6)/(2*vh)
let code_p = (p0 + 2*p1 + 4*p2 + 8*p3 + 16*p4 + 32*p5 + 64*p6)/(2*vh)
let sat = sat_end/(2*vh)
print error_mv step_error_mv search_us e_low e_mid e_high code_n code_p code_m sat
.endc
.end
