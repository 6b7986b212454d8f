* trim_dac_p for the model: DP's unit current at the low tap and its gating over GP
.param c0=1 c1=1 c2=1 c3=1 c4=1 c5=1 c6=0 h=1
Xdut vdd 0 ia ib gp vbp vcp d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 hi hib trim_dac_p
Vdd vdd 0 {vdd}

* outputs on the folding nodes (IA is GA, IB is GB), gating, tail copies and current switch copies
* at the operating point
Via ia 0 {op_ga}
Vib ib 0 {op_gb}
Vgp gp 0 {op_gp}
Vbp vbp 0 {op_vbp}
Vcp vcp 0 {op_vcp}

* code lines and the half-step line (H high: the half step added, as outside the search)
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
* sweep GP rail to rail: the whole current
let top = @vdd[dc]
let stride = top/120
* End half a step past VDD: with the end at VDD, the rounded step stopped one point short at 1.7 V.
let end = top + stride/2
dc vgp 0 $&end $&stride
let dp_total = i(via) + i(vib)
set wr_singlescale
set wr_vecnames
wrdata dp_sweep.dat dp_total

* code 63 at the low tap
let tap = @vdd[dc]/12
alter vgp dc = $&tap
op
let dp_i63 = i(via) - i(vib)
print dp_i63

* code 65 at the low tap
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=0
alterparam c5=0
alterparam c6=1
reset
let tap = @vdd[dc]/12
alter vgp dc = $&tap
op
let dp_i65 = i(via) - i(vib)
print dp_i65
.endc
.end
