* input_pairs gm: both pairs' transconductance at VDD/2 common mode
Xdut vdd 0 gp gm vbn vbp fa fb ga gb vcp dtn dtp input_pairs
Vdd vdd 0 {vdd}

* bias the tails
* Ideal 2 uA into diodes of the bias cell's sizes (MB1 nfet W/L 2/2, MB3 pfet W/L 12/2) stands in
* for the bias cell, which this configuration does not list: each tail mirrors about 12 uA.
Ibn vdd vbn 2u
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Ibp vbp 0 2u
XMBP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.024 nrs=0.024

* bias the current switch
* Ideal 1 uA from a diode of the bias cell's size (MC2 lvt pfet W/L 1.4/3) stands in for the bias
* cell's VCP, on MPSW's gate.
Icp vcp 0 1u
XMCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=3 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 nrd=0.207 nrs=0.207

* hold the folding nodes (each source reads a pair device's drain current)
Vfa fa 0 {vdd-0.25}
Vfb fb 0 {vdd-0.25}
Vga ga 0 0.25
Vgb gb 0 0.25

* hold the slices' tied drains where the dividers hold them (about 1.2 V and 0.5 V at tt)
Vdtn dtn 0 {vdd-0.6}
Vdtp dtp 0 0.5

* drive the gates differentially about VDD/2
Vcm cm 0 {vdd/2}
Vdp gps cm dc 0 ac 0.5
Vdm gms cm dc 0 ac 0.5 180
Rgp gps gp 1k
Rgm gms gm 1k

.control
* report the drain currents
op
let id_mn1_ua = -i(vfb)*1e6
let id_mn2_ua = -i(vfa)*1e6
let id_mp1_ua = i(vgb)*1e6
let id_mp2_ua = i(vga)*1e6
let id_slice_n_ua = -i(vdtn)*1e6
let id_slice_p_ua = i(vdtp)*1e6
let id_mnt_ua = id_mn1_ua + id_mn2_ua + id_slice_n_ua
let id_mpt_ua = id_mp1_ua + id_mp2_ua + id_slice_p_ua
let share_n = id_slice_n_ua/id_mnt_ua
let share_p = id_slice_p_ua/id_mpt_ua
print id_mn1_ua id_mn2_ua id_mnt_ua id_mp1_ua id_mp2_ua id_mpt_ua id_slice_n_ua id_slice_p_ua share_n share_p

* take gm from a 1 V differential signal at 100 Hz
* A rise of GP draws more current from FB (NMOS) and sends less into GB (PMOS).
ac lin 1 100 100
let gm_n_us = real(i(vfa) - i(vfb))*1e6
let gm_p_us = real(i(vga) - i(vgb))*1e6
let gm_sum_us = gm_n_us + gm_p_us
print gm_n_us gm_p_us gm_sum_us
.endc
.end
