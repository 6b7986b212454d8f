* input_pairs for the model: gm, steering current and conduction over the common mode
Xdut vdd 0 gp gm vbn vbp fa fb ga gb vcp dtn dtp input_pairs
Vdd vdd 0 {vdd}

* bias, current switch and folding nodes at the amplifier's operating point
Vbn vbn 0 {op_vbn}
Vbp vbp 0 {op_vbp}
Vcp vcp 0 {op_vcp}
Vfa fa 0 {op_fa}
Vfb fb 0 {op_fb}
Vga ga 0 {op_ga}
Vgb gb 0 {op_gb}
* the slices' drains held at the folding nodes' levels: they return there through their dividers,
* and a drain held at DTN's VDD/2 level would starve the slice above the input range's top
Vdtn dtn 0 {op_fa}
Vdtp dtp 0 {op_ga}

* drive the gates differentially about VDD/2
Vcm cm 0 {vdd/2}
Vdp gp cm dc 0 ac 0.5
Vdm gm cm dc 0 ac 0.5 180

.control
* take gm from a 1 V differential signal at 100 Hz
* A rise of GP draws more current from FB (NMOS) and sends less into GB (PMOS).
ac lin 1 100 100
let pairs_gmn = real(i(vfa) - i(vfb))
let pairs_gmp = real(i(vga) - i(vgb))
print pairs_gmn pairs_gmp

* take each pair's own gm at the tap where it conducts alone
let tap = @vdd[dc]*11/12
alter vcm dc = $&tap
ac lin 1 100 100
let pairs_gmn_tap = real(i(vfa) - i(vfb))
print pairs_gmn_tap
let tap = @vdd[dc]/12
alter vcm dc = $&tap
ac lin 1 100 100
let pairs_gmp_tap = real(i(vga) - i(vgb))
print pairs_gmp_tap

* steer both pairs fully, either way
let mid = @vdd[dc]/2
alter vcm dc = $&mid
alter vdp dc = 0.25
alter vdm dc = -0.25
op
let pairs_isteer_pos = (i(vfa) - i(vfb)) + (i(vga) - i(vgb))
print pairs_isteer_pos
alter vdp dc = -0.25
alter vdm dc = 0.25
op
let pairs_isteer_neg = (i(vfa) - i(vfb)) + (i(vga) - i(vgb))
print pairs_isteer_neg

* sweep the common mode rail to rail: each pair's whole current, its slice's included
alter vdp dc = 0
alter vdm dc = 0
let top = @vdd[dc]
let stride = top/120
* End half a step past VDD: with the end at VDD, the rounded step stopped one point short at 1.7 V.
let end = top + stride/2
dc vcm 0 $&end $&stride
let pairs_in = -(i(vfa) + i(vfb) + i(vdtn))
let pairs_ip = i(vga) + i(vgb) + i(vdtp)
set wr_singlescale
set wr_vecnames
wrdata pairs_sweep.dat pairs_in pairs_ip
.endc
.end
