* openloop: loop gain of kohl_rail as a unity-gain follower, 10 kOhm || 10 pF to VDD/2, INP at VDD/2
* Normal mode (RST_N low, code 64). The loop is broken at INM for AC only: DC feedback through
* a large inductor, the AC test signal through a large capacitor; T = -v(out)/v(inm).
.include ../spice/kohl_rail.spice
Xdut vdd 0 inp inm out clk rst_n done sat c0 c1 c2 c3 c4 c5 c6 kohl_rail
Vdd vdd 0 {vdd}
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
Lfb out inm_x 1e9
Cfb inm_x 0 1
Vac inm inm_x dc 0 ac 1
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}
Vclk clk_s 0 0
Rclk clk_s clk 1k
Vrst rst_s 0 0
Rrst rst_s rst_n 1k
.control
ac dec 20 10 1g
let t = -v(out)/v(inm)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac gain_db find tdb at=10
meas ac ugf when tdb=0
meas ac ph_ugf find tph when tdb=0
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
print ugf_mhz pm_deg
.endc
.end
