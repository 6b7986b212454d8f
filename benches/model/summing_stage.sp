* summing_stage for the model: resistance and capacitance at NC and ND
Xdut vdd 0 vcp vcn fa fb ga gb na nb nc nd summing_stage
Xfloat 0 na nb nc nd vpab vnab vpf vnf floating_sources
Vdd vdd 0 {vdd}

* bias at the amplifier's operating point
Vcp vcp 0 {op_vcp}
Vcn vcn 0 {op_vcn}
Vpab vpab 0 {op_vpab}
Vnab vnab 0 {op_vnab}
Vpf vpf 0 {op_vpf}
Vnf vnf 0 {op_vnf}

* load the folding nodes with the pairs, the slices and the ungated DAC, as in the amplifier
* They set the nodes' currents, capacitance and conductance. The DACs hold the amplifier's codes
* (slices at 64 with their half units added, the ungated DAC at 129) and the pairs' gates sit at
* their operating points, so the pairs take up the codes' imbalance as the loop does.
Vbn vbn 0 {op_vbn}
Vbp vbp 0 {op_vbp}
Vidac idac 0 {op_idac}
Vgp gp 0 {op_gp}
Vgm gm 0 {op_gm}
Xpairs vdd 0 gp gm vbn vbp fa fb ga gb vcp dtn dtp input_pairs
Xdivn vdd 0 fb fa dtn 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 trim_div_n
Xdivp vdd 0 ga gb dtp 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 trim_div_p
Xdac vdd 0 fb fa idac vbp vdd 0 0 0 0 0 0 vdd 0 vdd vdd vdd vdd vdd vdd 0 trim_dac

* feed the pairs' signal: what they give for 1 V between GP and GM (gm of each pair, half a side)
.param ac_pairs=0 ac_node=1
Ifa fa 0 dc 0 ac {ac_pairs*pairs_gmn/2} 180
Ifb fb 0 dc 0 ac {ac_pairs*pairs_gmn/2}
Iga vdd ga dc 0 ac {ac_pairs*pairs_gmp/2}
Igb vdd gb dc 0 ac {ac_pairs*pairs_gmp/2} 180

* hold NC and ND at the operating point, moving together
Vt t 0 dc 0 ac {ac_node}
Vnc nc t {op_nc}
Vnd nd t {op_nd}

* start near the operating point
.nodeset v(na)={op_na} v(nb)={op_nb} v(fa)={op_fa} v(fb)={op_fb} v(ga)={op_ga} v(gb)={op_gb}

.control
* check the folding nodes against the whole amplifier
op
let sum_fa = v(fa)
let sum_na = v(na)
print sum_fa sum_na

* take the admittance at 10 kHz
ac lin 1 1e4 1e4
let y = -(i(vnc) + i(vnd))
let sum_g1 = real(y)
let sum_c1 = imag(y)/(2*pi*1e4)
print sum_g1 sum_c1

* feed the pairs' signal with NC and ND held: current gain to the output nodes
alterparam ac_pairs=1
alterparam ac_node=0
reset
ac lin 1 1e4 1e4
let y = -(i(vnc) + i(vnd))
let sum_gm_lo_re = real(y)
print sum_gm_lo_re
ac lin 1 1e7 1e7
let y = -(i(vnc) + i(vnd))
let sum_gm_hi_re = real(y)
let sum_gm_hi_im = imag(y)
print sum_gm_hi_re sum_gm_hi_im
.endc
.end
