* search: one trim search of kohl_rail from the release of reset, with its logic
.include ../../spice/kohl_rail.spice
.param trst = 24.75u
Xdut vdd 0 inp out out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 full
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 kohl_rail
Vdd vdd 0 pwl(0 0 5u {vdd})
* FULL low: the single search at VDD/2
Vfull full 0 0
Vin inp_s 0 pwl(0 0 5u {vdd/2})
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 pwl(0 0 5u {vdd/2})
Vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
Rclk clk_s clk 1k

* release reset 20 us after VDD reaches 95%, as benches/trim.sp does
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrst rst_s rst_n 1k

.control
save v(vdd) v(out) v(rst_n) v(done) v(xdut.preset) v(xdut.compare) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
tran 10n 115u 0 20n
let vdd_v = v(vdd)
let out_v = v(out)
let rst_n_v = v(rst_n)
let preset_v = v(xdut.preset)
let compare_v = v(xdut.compare)
let done_v = v(done)
let c0_v = v(c0)
let c1_v = v(c1)
let c2_v = v(c2)
let c3_v = v(c3)
let c4_v = v(c4)
let c5_v = v(c5)
let c6_v = v(c6)

* write the waveforms
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata search.dat vdd_v out_v rst_n_v preset_v compare_v done_v c0_v c1_v c2_v c3_v c4_v c5_v c6_v

let vh = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_rst when v(rst_n)=$&vh rise=1
meas tran t_done when v(done)=$&vh rise=1
let search_us = (t_done - t_rst)*1e6
print search_us
.endc
.end
