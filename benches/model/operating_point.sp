* operating point: kohl_rail as a follower at VDD/2, the bias of the block benches
.include ../../spice/kohl_rail.spice
.include ../normal_mode.spice
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl kohl_rail_core
Xlog vdd 0 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb compare compareb normal_mode
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm hmb taph tapl full_off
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
let op_vbnd = v(xdut.vbnd)
let op_vbnm = v(xdut.vbnm)
let op_gp = v(xdut.gp)
let op_gm = v(xdut.gm)
let op_fa = v(xdut.fa)
let op_fb = v(xdut.fb)
let op_ga = v(xdut.ga)
let op_gb = v(xdut.gb)
let op_na = v(xdut.na)
let op_nb = v(xdut.nb)
let op_nc = v(xdut.nc)
let op_nd = v(xdut.nd)
let op_out = v(out)
let op_idd_ua = -i(vdd)*1e6
print op_vbn op_vbp op_vcn op_vcp op_vnab op_vpab op_vpf op_vnf op_vbnd op_vbnm
print op_gp op_gm op_fa op_fb op_ga op_gb op_na op_nb op_nc op_nd op_out op_idd_ua
.endc
.end
