* startup: kohl_rail from a dead supply
.include ../spice/kohl_rail.spice
.param tramp = 1u
Xdut vdd 0 inp out out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 full
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 kohl_rail
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
* FULL low: the single search at VDD/2
Vfull full 0 0
Vin inp_s 0 pwl(0 0 {tramp} {vdd/3})
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 pwl(0 0 {tramp} {vdd/2})
Vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
Rclk clk_s clk 1k
Vrst rst_s 0 0
Rrst rst_s rst_n 1k
* |OUT - INP| in mV, a measuring node of the bench only
Berr err_mv 0 V=abs(v(out)-v(inp))*1000
.tran 10n {tramp+40u} 0 20n
.control
save v(err_mv) v(vdd)
run
let v95 = 0.95*v(vdd)[length(v(vdd))-1]
meas tran t95 when v(vdd)=$&v95 rise=1
meas tran tlast when v(err_mv)=5 cross=last
let settle_us = (tlast - t95)*1e6
if settle_us < 0
  let settle_us = 0
end
print settle_us
.endc
.end
