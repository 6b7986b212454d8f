* input_pairs for the model: gm at VDD/2 and the current of a fully steered pair
Xdut vdd 0 gp gm vbn vbp fa fb ga gb input_pairs
Vdd vdd 0 {vdd}

* bias and folding nodes at the amplifier's operating point
Vbn vbn 0 {op_vbn}
Vbp vbp 0 {op_vbp}
Vfa fa 0 {op_fa}
Vfb fb 0 {op_fb}
Vga ga 0 {op_ga}
Vgb gb 0 {op_gb}

* drive the gates differentially about VDD/2
Vcm cm 0 {vdd/2}
Vdp gp cm dc 0 ac 0.5
Vdm gm cm dc 0 ac 0.5 180

.control
* read the drain currents at balance
op
let pairs_ifa = -i(vfa)
let pairs_ifb = -i(vfb)
let pairs_iga = i(vga)
let pairs_igb = i(vgb)
print pairs_ifa pairs_ifb pairs_iga pairs_igb

* take gm from a 1 V differential signal at 100 Hz
* A rise of GP draws more current from FB (NMOS) and sends less into GB (PMOS).
ac lin 1 100 100
let pairs_gmn = real(i(vfa) - i(vfb))
let pairs_gmp = real(i(vga) - i(vgb))
print pairs_gmn pairs_gmp

* steer both pairs fully, either way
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
.endc
.end
