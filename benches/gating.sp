* gating: each correction's current against its input pair's tail current over the common mode
.include ../spice/kohl_rail.spice
.include normal_mode.spice
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl kohl_rail_core
Xlog vdd 0 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb normal_mode
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl full_off
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}

* follower over the whole input range, load returned to VDD/2: vx from 1 down to 0 takes the
* input from VDD - 0.05 V to 0.05 V
Vx x 0 0
Bin inp_s 0 V=0.05 + v(x)*(v(vdd)-0.1)
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
save v(inp) v(vdd) @m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xpairs.xmpsw.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacn.xmt0_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgp0.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmt0_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacn.xmt1_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgp1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmt1_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacn.xmt2_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgp2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmt2_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacn.xmt3_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgp3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmt3_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacn.xmt4_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgp4.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmt4_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacn.xmt5_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgp5.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmt5_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacn.xmt6_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgp6.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmt6_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacn.xmtH_2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xdacp.xmgpH.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdacm.xmtH_2.msky130_fd_pr__nfet_01v8[id]

* sweep the input from the top down: the operating point converges there at every corner
dc vx 1 0 -0.0125

* conduction of each pair against its value at VDD/2
let mid = length(v(inp))/2
let tn = @m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id]
let tp = -@m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xpairs.xmpsw.msky130_fd_pr__pfet_01v8_lvt[id]
let rn = tn/tn[mid]
let rp = tp/tp[mid]

* each correction's whole current against its value at VDD/2: DN's and DM's tail copies, DP's
* gating devices (DP's tail copies also feed its current-switch copies)
let in = @m.xdut.xdacn.xmt0_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacn.xmt1_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacn.xmt2_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacn.xmt3_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacn.xmt4_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacn.xmt5_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacn.xmt6_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacn.xmtH_2.msky130_fd_pr__nfet_01v8[id]
let ip = -(@m.xdut.xdacp.xmgp0.msky130_fd_pr__pfet_01v8_lvt[id] +
+ @m.xdut.xdacp.xmgp1.msky130_fd_pr__pfet_01v8_lvt[id] +
+ @m.xdut.xdacp.xmgp2.msky130_fd_pr__pfet_01v8_lvt[id] +
+ @m.xdut.xdacp.xmgp3.msky130_fd_pr__pfet_01v8_lvt[id] +
+ @m.xdut.xdacp.xmgp4.msky130_fd_pr__pfet_01v8_lvt[id] +
+ @m.xdut.xdacp.xmgp5.msky130_fd_pr__pfet_01v8_lvt[id] +
+ @m.xdut.xdacp.xmgp6.msky130_fd_pr__pfet_01v8_lvt[id] +
+ @m.xdut.xdacp.xmgpH.msky130_fd_pr__pfet_01v8_lvt[id])
let im = @m.xdut.xdacm.xmt0_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacm.xmt1_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacm.xmt2_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacm.xmt3_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacm.xmt4_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacm.xmt5_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacm.xmt6_2.msky130_fd_pr__nfet_01v8[id] +
+ @m.xdut.xdacm.xmtH_2.msky130_fd_pr__nfet_01v8[id]
let gn = in/in[mid]
let gp = ip/ip[mid]
let gm = im/im[mid]

* largest gap between a correction and its pair over the sweep
let track_n = vecmax(abs(gn - rn))
let track_p = vecmax(abs(gp - rp))
let track_m = vecmax(abs(gm - rn*rp))
let unit_n_na = in[mid]*1e9/128
let unit_p_na = ip[mid]*1e9/128
let unit_m_na = im[mid]*1e9/128

* what each correction keeps where its pair is off: at the taps
let tap_lo = 0.15
let tap_hi = v(vdd)[0] - 0.15
meas dc gn_at_low find gn when v(inp)=$&tap_lo
meas dc gp_at_high find gp when v(inp)=$&tap_hi
meas dc gm_at_low find gm when v(inp)=$&tap_lo
meas dc gm_at_high find gm when v(inp)=$&tap_hi
meas dc rn_at_low find rn when v(inp)=$&tap_lo
meas dc rp_at_high find rp when v(inp)=$&tap_hi
let gm_rails = max(abs(gm_at_low), abs(gm_at_high))
print track_n track_p track_m gm_rails unit_n_na unit_p_na unit_m_na
wrdata gating.dat rn gn rp gp gm
.endc
.end
