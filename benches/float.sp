* float: the floating source's share and the output's quiescent current over the common mode
* Every operating point of this deck takes gmin stepping: the direct try is skipped
* (design-notes.md, D30).
.option noopiter
.include ../spice/kohl_rail.spice
.include normal_mode.spice
Xdut vdd 0 inp out out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
Xlog vdd 0 u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2
+ nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim trimb preset
+ presetb compare compareb taph tapl normal_mode
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}

* sweep the input from 0.15 V to VDD-0.15 V as vx runs from 0 to 1
Vx x 0 0
Bin inp_s 0 V=0.15 + v(x)*(v(vdd)-0.3)
Rin inp_s inp 1k

* return the load to the input, so the output devices carry only their quiescent current
RL out inp 10k
CL out inp 10p

.control
save v(out) v(inp)
+ @m.xdut.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xfloat.xmp15.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xfloat.xmn16.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xfloat.xmp17.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xdut.xfloat.xmn18.msky130_fd_pr__nfet_01v8_lvt[id]

* quiescent current over the input range
dc vx 0 1 0.01
let iq = @m.xdut.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let iq_min_ua = vecmin(iq)
let iq_max_ua = vecmax(iq)
let iq_cm_ratio = iq_max_ua/iq_min_ua
let iab = (abs(@m.xdut.xfloat.xmp17.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xfloat.xmn18.msky130_fd_pr__nfet_01v8_lvt[id]))*1e6
let iab_min_ua = vecmin(iab)
let iab_max_ua = vecmax(iab)
let ifl = (abs(@m.xdut.xfloat.xmp15.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xfloat.xmn16.msky130_fd_pr__nfet_01v8_lvt[id]))*1e6
let ifl_min_ua = vecmin(ifl)
let ifl_max_ua = vecmax(ifl)
print iq_cm_ratio iq_min_ua iq_max_ua iab_min_ua iab_max_ua ifl_min_ua ifl_max_ua

* share of the floating source's halves at VDD/2 (vx = 0.5)
alter vx dc = 0.5
op
let i15_ua = abs(@m.xdut.xfloat.xmp15.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let i16_ua = abs(@m.xdut.xfloat.xmn16.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let float_share = i15_ua/(i15_ua + i16_ua)
if i16_ua < i15_ua
  let float_share = i16_ua/(i15_ua + i16_ua)
end
let iq_mid_ua = @m.xdut.xout.xmno.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
print float_share iq_mid_ua i15_ua i16_ua
.endc
.end
