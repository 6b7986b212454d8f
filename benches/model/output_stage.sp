* output_stage for the model: transconductance, Miller branch, output node and drive
.param ac_in=1 ac_out=0
Xdut vdd 0 nc nd out output_stage
Vdd vdd 0 {vdd}

* gates at the operating point, moving together; OUT held at VDD/2
Vt t 0 dc 0 ac {ac_in}
Vnc nc t {op_nc}
Vnd nd t {op_nd}
Vo out 0 dc {op_out} ac {ac_out}

* the gates as far as the first stage takes them: ND at VSS, or NC at VDD
* Both gates shift together, as the floating class-AB control holds them apart.
Xhigh vdd 0 nch ndh outh output_stage
Vnch nch 0 {op_nc - op_nd}
Vndh ndh 0 0
Xlow vdd 0 ncl ndl outl output_stage
Vncl ncl 0 {vdd}
Vndl ndl 0 {op_nd + vdd - op_nc}
Vl vl 0 {vdd/2}
RLh outh vl 10k
RLl outl vl 10k
Xsrc vdd 0 nch ndh outs output_stage
Vos outs 0 {vdd/2}
Xsnk vdd 0 ncl ndl outk output_stage
Vok outk 0 {vdd/2}

.control
* read the swing and the drive at VDD/2
op
let out_voh = v(outh)
let out_vol = v(outl)
let out_isource = i(vos)
let out_isink = -i(vok)
print out_voh out_vol out_isource out_isink

* drive the gates: transconductance and input admittance at 10 kHz
ac lin 1 1e4 1e4
let out_y11_lo_im = imag(-(i(vnc) + i(vnd)))
let out_y21_lo_re = real(i(vo))
print out_y11_lo_im out_y21_lo_re

* drive OUT: Miller branch and output admittance at 10 kHz and 10 MHz
alterparam ac_in=0
alterparam ac_out=1
reset
ac lin 1 1e4 1e4
let out_y12_lo_im = imag(i(vnc) + i(vnd))
let out_y22_lo_re = real(-i(vo))
let out_y22_lo_im = imag(-i(vo))
print out_y12_lo_im out_y22_lo_re out_y22_lo_im
ac lin 1 1e7 1e7
let out_y12_hi_re = real(i(vnc) + i(vnd))
let out_y12_hi_im = imag(i(vnc) + i(vnd))
print out_y12_hi_re out_y12_hi_im
.endc
.end
