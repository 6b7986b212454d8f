* gating: each slice's code step against its input pair's conduction over the common mode
* Every operating point of this deck takes gmin stepping: the direct try is skipped
* (design-notes.md, D30).
.option noopiter
.include ../spice/kohl_rail.spice
.include code_lines.spice
Xdut vdd 0 inp out out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}

* follower over the whole input range, rated load: vx from 0 to 1 takes the input from 0.05 V to
* VDD - 0.05 V
Vx x 0 0
Bin inp_s 0 V=0.05 + v(x)*(v(vdd)-0.1)
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
save v(inp) v(vdd) v(xdut.dtn) v(xdut.dtp) v(xdut.xpairs.tn) v(xdut.xpairs.tp) v(xdut.fa) v(xdut.fb) v(xdut.ga) v(xdut.gb) @m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8[id] @m.xdut.xpairs.xmpsw.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmd0.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmd1.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmd2.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmd3.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmd4.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmd5.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmd6.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivn.xmdh.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmd0.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmd1.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmd3.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmd4.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmd5.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmd6.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xdivp.xmdh.msky130_fd_pr__pfet_01v8_lvt[id]
let top = @vdd[dc]
let vth = top*11/12
let vtl = top/12

* both slices at code 64
dc vx 0 1 0.005
let in = v(inp)
let itn = abs(@m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id])
let ipp = abs(@m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xpairs.xmpsw.msky130_fd_pr__pfet_01v8_lvt[id])
let sn = abs(@m.xdut.xdivn.xmd0.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd3.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd4.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd5.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd6.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmdh.msky130_fd_pr__nfet_01v8_lvt[id])
let sp = abs(@m.xdut.xdivp.xmd0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmdh.msky130_fd_pr__pfet_01v8_lvt[id])
let an64 = abs(@m.xdut.xdivn.xmd6.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmdh.msky130_fd_pr__nfet_01v8_lvt[id])
let ap64 = abs(@m.xdut.xdivp.xmd6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmdh.msky130_fd_pr__pfet_01v8_lvt[id])
let dn64 = 2*an64 - sn
let dp64 = 2*ap64 - sp
let kn = sn/(itn + 1e-12)
let kp = sp/(abs(@m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8[id]) + 1e-12)

* both slices at code 80 (bit 4 moved from IB to IA)
alter vn4 dc = $&top
alter vp4 dc = $&top
dc vx 0 1 0.005
let an80 = abs(@m.xdut.xdivn.xmd4.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd6.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmdh.msky130_fd_pr__nfet_01v8_lvt[id])
let ap80 = abs(@m.xdut.xdivp.xmd4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmdh.msky130_fd_pr__pfet_01v8_lvt[id])
let sn80 = abs(@m.xdut.xdivn.xmd0.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd3.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd4.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd5.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd6.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmdh.msky130_fd_pr__nfet_01v8_lvt[id])
let sp80 = abs(@m.xdut.xdivp.xmd0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmdh.msky130_fd_pr__pfet_01v8_lvt[id])
let stepn = 2*an80 - sn80 - dc1.dn64
let stepp = 2*ap80 - sp80 - dc1.dp64

* each step and each pair's conduction over their values at VDD/2 (vx = 0.5, point 100)
let rn = dc1.itn/dc1.itn[100]
let rp = dc1.ipp/dc1.ipp[100]
let gn = stepn/(stepn[100] + 1e-12)
let gp = stepp/(stepp[100] + 1e-12)
let track_n = vecmax(abs(gn - rn))
let track_p = vecmax(abs(gp - rp))
let unit_step_n_na = stepn[100]/32*1e9
let unit_step_p_na = stepp[100]/32*1e9
print track_n track_p unit_step_n_na unit_step_p_na

* each slice's share of its pair's tail where the pair conducts fully
let kn = dc1.kn
let kp = dc1.kp
let kn_on = kn*(rn gt 0.9) + kn[100]*(rn le 0.9)
let kp_on = kp*(rp gt 0.9) + kp[100]*(rp le 0.9)
let share_n_min = vecmin(kn_on)
let share_n_max = vecmax(kn_on)
let share_p_min = vecmin(kp_on)
let share_p_max = vecmax(kp_on)
print share_n_min share_n_max share_p_min share_p_max
set wr_singlescale
set wr_vecnames
let in = dc1.in
wrdata gating.dat in rn rp gn gp kn kp

* back to code 64, then the taps: margins, the other pair's share and the units
alter vn4 dc = 0
alter vp4 dc = 0
alter vx dc = 0.5
op
let itn_mid = abs(@m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id])
let ipp_mid = abs(@m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xpairs.xmpsw.msky130_fd_pr__pfet_01v8_lvt[id])
let ug_na = abs(@m.xdut.xbias.xmdac.msky130_fd_pr__pfet_01v8[id])/11*1e9
set ipp_mid = $&ipp_mid
set itn_mid = $&itn_mid
set ug_na = $&ug_na
alter vx dc = (vth - 0.05)/(top - 0.1)
op
let p_share_high = (abs(@m.xdut.xpairs.xmpt.msky130_fd_pr__pfet_01v8[id]) - abs(@m.xdut.xpairs.xmpsw.msky130_fd_pr__pfet_01v8_lvt[id]))/$ipp_mid
let n_slice_vds_high = v(xdut.dtn) - v(xdut.xpairs.tn)
let n_divider_vds_high = min(v(xdut.fa), v(xdut.fb)) - v(xdut.dtn)
let un_na = (abs(@m.xdut.xdivn.xmd0.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd3.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd4.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd5.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmd6.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xdivn.xmdh.msky130_fd_pr__nfet_01v8_lvt[id]))/127.5*1e9
print p_share_high n_slice_vds_high n_divider_vds_high
set un_na = $&un_na
alter vx dc = (vtl - 0.05)/(top - 0.1)
op
let n_share_low = abs(@m.xdut.xpairs.xmnt.msky130_fd_pr__nfet_01v8[id])/$itn_mid
let p_slice_vds_low = v(xdut.xpairs.tp) - v(xdut.dtp)
let p_divider_vds_low = v(xdut.dtp) - max(v(xdut.ga), v(xdut.gb))
let up_na = (abs(@m.xdut.xdivp.xmd0.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd1.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd2.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd3.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd4.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd5.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmd6.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xdivp.xmdh.msky130_fd_pr__pfet_01v8_lvt[id]))/127.5*1e9
let un_na = $un_na
let ug_na = $ug_na
let unit_spread = max(max(un_na, up_na), ug_na)/min(min(un_na, up_na), ug_na)
print n_share_low p_slice_vds_low p_divider_vds_low
print un_na up_na ug_na unit_spread
.endc
.end
