* dac_units for the model: the unit of each trim DAC at its own common mode
Xpairs vdd 0 cm cm vbn vbp fa fb ga gb vcp dtn dtp input_pairs
Xdivn vdd 0 fb fa dtn non non non non non non non noff noff noff noff noff noff noff vdd 0 trim_div_n
Xdivp vdd 0 ga gb dtp pon pon pon pon pon pon pon poff poff poff poff poff poff poff vdd 0 trim_div_p
Xdac vdd 0 fb fa idac vbp uon uon uon uon uon uon uon uon uoff uoff uoff uoff uoff uoff uoff uoff trim_dac
Vdd vdd 0 {vdd}

* bias and folding nodes at the amplifier's operating point
Vbn vbn 0 {op_vbn}
Vbp vbp 0 {op_vbp}
Vcp vcp 0 {op_vcp}
Vidac idac 0 {op_idac}
Vfa fa 0 {op_fa}
Vfb fb 0 {op_fb}
Vga ga 0 {op_ga}
Vgb gb 0 {op_gb}

* both gates at one common mode
Vcm cm 0 {vdd/2}

* code lines: every DAC at code 0, half units added
* Each DAC is stepped to full scale at once, and its unit is the change over 2 x 127 units (a
* slice) or 2 x 255 (the ungated DAC). Taken over the whole range, the unit holds for every code;
* a step at mid-scale carries the major carry's error (7% at tt for the N slice).
Vnon non 0 0
Vnoff noff 0 {vdd}
Vpon pon 0 0
Vpoff poff 0 {vdd}
Vuon uon 0 0
Vuoff uoff 0 {vdd}

.control
* declare the state before the first analysis
* Vectors made now live in the constants' plot and keep their values from one analysis to the
* next; a vector first made after an analysis is lost at the following one.
let top = @vdd[dc]
let level = 0
let below = 0

* step the N slice at the high tap: sink from FB less sink from FA
let level = top*11/12
alter vcm dc = $&level
op
let below = i(vfa) - i(vfb)
alter vnon dc = $&top
alter vnoff dc = 0
op
let units_iun = (i(vfa) - i(vfb) - below)/254
print units_iun

* step the P slice at the low tap: source into GA less source into GB
let level = top/12
alter vcm dc = $&level
op
let below = i(vga) - i(vgb)
alter vpon dc = $&top
alter vpoff dc = 0
op
let units_iup = (i(vga) - i(vgb) - below)/254
print units_iup

* step the ungated DAC at VDD/2
let level = top/2
alter vcm dc = $&level
op
let below = i(vfa) - i(vfb)
alter vuon dc = $&top
alter vuoff dc = 0
op
let units_iuu = (i(vfa) - i(vfb) - below)/510
print units_iuu
.endc
.end
