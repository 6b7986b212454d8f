* operating point: kohl_rail as a follower at VDD/2, the bias of the block benches
.include ../../spice/kohl_rail.spice
.include ../normal_mode.spice
Xdut vdd 0 inp out out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
Xlog vdd 0 u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2
+ nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim trimb preset
+ presetb compare compareb taph tapl normal_mode
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}
Vin inp 0 {vdd/2}
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
* read the nodes between the blocks
op
let op_vbn = v(xdut.vbn)
let op_vbp = v(xdut.vbp)
let op_vcn = v(xdut.vcn)
let op_vcp = v(xdut.vcp)
let op_vnab = v(xdut.vnab)
let op_vpab = v(xdut.vpab)
let op_vpf = v(xdut.vpf)
let op_vnf = v(xdut.vnf)
let op_idac = v(xdut.idac)
let op_gp = v(xdut.gp)
let op_gm = v(xdut.gm)
let op_fa = v(xdut.fa)
let op_fb = v(xdut.fb)
let op_ga = v(xdut.ga)
let op_gb = v(xdut.gb)
let op_dtn = v(xdut.dtn)
let op_dtp = v(xdut.dtp)
let op_na = v(xdut.na)
let op_nb = v(xdut.nb)
let op_nc = v(xdut.nc)
let op_nd = v(xdut.nd)
let op_out = v(out)
let op_idd_ua = -i(vdd)*1e6
print op_vbn op_vbp op_vcn op_vcp op_vnab op_vpab op_vpf op_vnf op_idac
print op_gp op_gm op_fa op_fb op_ga op_gb op_dtn op_dtp op_na op_nb op_nc op_nd op_out op_idd_ua
.endc
.end
