* trim_dac_m for the model: DM's differential current against code
.param c0=1 c1=1 c2=1 c3=1 c4=1 c5=1 c6=0 h=1
Xdut vdd 0 ia ib gp vbn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 hi hib trim_dac_m
Vdd vdd 0 {vdd}

* outputs on the folding nodes (IA is FB, IB is FA), gating and tail copies at the operating point
Via ia 0 {op_fb}
Vib ib 0 {op_fa}
Vgp gp 0 {op_gp}
Vbn vbn 0 {op_vbnm}

* code lines and the half-step line (H high outside compare)
Vd0 d0 0 {c0*vdd}
Vd1 d1 0 {c1*vdd}
Vd2 d2 0 {c2*vdd}
Vd3 d3 0 {c3*vdd}
Vd4 d4 0 {c4*vdd}
Vd5 d5 0 {c5*vdd}
Vd6 d6 0 {c6*vdd}
Vdb0 db0 0 {(1-c0)*vdd}
Vdb1 db1 0 {(1-c1)*vdd}
Vdb2 db2 0 {(1-c2)*vdd}
Vdb3 db3 0 {(1-c3)*vdd}
Vdb4 db4 0 {(1-c4)*vdd}
Vdb5 db5 0 {(1-c5)*vdd}
Vdb6 db6 0 {(1-c6)*vdd}
Vh hi 0 {h*vdd}
Vhb hib 0 {(1-h)*vdd}

.control
* code 63
op
let dac_i63 = i(vib) - i(via)
print dac_i63

* code 64, outside compare and in compare
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=0
alterparam c6=1
reset
op
let dac_i64 = i(vib) - i(via)
print dac_i64
alterparam h=0
reset
op
let dac_i64_compare = i(vib) - i(via)
print dac_i64_compare

* code 65
alterparam h=1
alterparam c0=1
reset
op
let dac_i65 = i(vib) - i(via)
print dac_i65
.endc
.end
