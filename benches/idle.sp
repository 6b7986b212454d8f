* idle: supply current of kohl_rail with no signal
.include ../spice/kohl_rail.spice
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
Vrst rst_s 0 0
Rrst rst_s rst_n 1k
.control
save i(vdd)
tran 10n 60u 0 20n
meas tran idd_avg avg i(vdd) from=40u to=60u
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
