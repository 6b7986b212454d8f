* gain2: kohl_rail at a non-inverting gain of 2 after the search and after a reset in a preset
.include ../spice/kohl_rail.spice
.param trst = 24.75u
Xdut vdd 0 inp inm out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 full
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cu0 cu1 cu2 cu3 cu4 cu5 cu6 cu7 kohl_rail

* supply, reference and load
Vdd vdd 0 pwl(0 0 5u {vdd})
* FULL low: the single search at VDD/2
Vfull full 0 0
Vl vl 0 pwl(0 0 5u {vdd/2})
RL out vl 10k
CL out vl 10p

* gain of 2 about VDD/2
Rf out inm 10k
Rg inm vl 10k

* input at VDD/2 through the search, then 0.2 V above it
Vin inp_s vl pwl(0 0 120u 0 120.005u 0.2)
Rin inp_s inp 1k
Berr err_mv 0 V=abs((v(out)-v(vl)) - 2*(v(inp)-v(vl)))*1000

* clock, and a reset line: search, hold, reset, a second search cut by a reset during its entry preset
Vclk clk_s 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
Rclk clk_s clk 1k
Vrst rst_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd} 145u {vdd} 145.005u 0 150u 0 150.005u {vdd}
+ 162u {vdd} 162.005u 0)
Rrst rst_s rst_n 1k

.control
save v(err_mv) v(out) v(inp) v(vdd) v(done) v(xdut.preset) v(xdut.trim)
+ v(xdut.xcore.xsw.loop) v(xdut.xcore.xsw.midon)
* a largest step of 200 ns between edges (design-notes.md, D28)
tran 10n 185u 0 200n
let vh = 0.5*v(vdd)[length(v(vdd))-1]

* error after DONE, and after the reset that fell in a preset
meas tran e_done find v(err_mv) at=140u
meas tran e_reset find v(err_mv) at=184u
meas tran t_done when v(done)=$&vh rise=1
meas tran preset_cut find v(xdut.preset) at=161.9u
meas tran trim_after find v(xdut.trim) at=184u
* make before break at the first change from preset to compare
meas tran t_midon when v(xdut.xcore.xsw.midon)=$&vh rise=1
meas tran t_loop_off when v(xdut.xcore.xsw.loop)=$&vh fall=1
let overlap_ns = (t_loop_off - t_midon)*1e9

let error_mv = max(e_done, e_reset)
let done_us = t_done*1e6
let in_preset = preset_cut gt vh
let trim_left = trim_after gt vh
print error_mv e_done e_reset done_us in_preset trim_left overlap_ns
.endc
.end
