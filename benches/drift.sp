* drift: trimmed offset of kohl_rail over temperature and common mode, searched in the control block by the RTL's rule
* Every operating point of this deck takes gmin stepping: the direct try is skipped
* (design-notes.md, D30).
.option noopiter
.param u1=0 u2=0 u3=0 u4=0 u5=0 u6=0 u7=1 trim=0 preset=0 compare=0

.include ../spice/kohl_rail.spice
.include normal_mode.spice
* the whole analog core of the IP, as a follower (INM tied to OUT); the ungated DAC's bit 0 is the
* compare's half step and follows COMPARE, as kohl_rail_logic makes it in a FULL-low search
Xdut vdd 0 inp out out compareb u1 u2 u3 u4 u5 u6 u7 compare ub1 ub2 ub3 ub4 ub5 ub6 ub7
+ n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4
+ pb5 pb6 hp hpb trim trimb preset presetb compare compareb dec taph tapl kohl_rail_core
* both slices held at 64 with their half units added, taps off; the ungated DAC and the phases
* come from the sources below
Xhold vdd 0 u0_held u1_held u2_held u3_held u4_held u5_held u6_held u7_held ub0_held ub1_held
+ ub2_held ub3_held ub4_held ub5_held ub6_held ub7_held n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5
+ nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim_held trimb_held
+ preset_held presetb_held compare_held compareb_held taph tapl normal_mode
* the decision output drives the kit flip-flop, as in the IP; wire loads of the logic lines
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Cw_dec dec 0 5f
Cw_trim trim 0 10f
Cw_preset preset 0 10f
Cw_compare compare 0 20f

* supply, input through 1 kOhm, load returned to the input
Vdd vdd 0 {vdd}
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
RL out inp_s 10k
CL out inp_s 10p

* mode lines and code bits: levels into kit cells (A VGND VNB VPB VPWR X/Y)
Vtrim trim_s 0 {trim*vdd}
Rtrim trim_s trim_a 1k
Xbuf_trim trim_a 0 0 vdd vdd trim sky130_fd_sc_hd__buf_2
Xinv_trim trim_a 0 0 vdd vdd trimb sky130_fd_sc_hd__inv_2
Vpreset preset_s 0 pwl(0 {preset*vdd} 5u {preset*vdd} 5.005u 0)
Rpreset preset_s preset_a 1k
Xbuf_preset preset_a 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xinv_preset preset_a 0 0 vdd vdd presetb sky130_fd_sc_hd__inv_2
Vcompare compare_s 0 pwl(0 0 5.005u 0 5.01u {compare*vdd})
Rcompare compare_s compare_a 1k
Xbuf_compare compare_a 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
Xinv_compare compare_a 0 0 vdd vdd compareb sky130_fd_sc_hd__inv_2
Vu1 u1_s 0 {u1*vdd}
Ru1 u1_s u1_a 1k
Xbuf_u1 u1_a 0 0 vdd vdd u1 sky130_fd_sc_hd__buf_2
Xinv_u1 u1_a 0 0 vdd vdd ub1 sky130_fd_sc_hd__inv_2
Vu2 u2_s 0 {u2*vdd}
Ru2 u2_s u2_a 1k
Xbuf_u2 u2_a 0 0 vdd vdd u2 sky130_fd_sc_hd__buf_2
Xinv_u2 u2_a 0 0 vdd vdd ub2 sky130_fd_sc_hd__inv_2
Vu3 u3_s 0 {u3*vdd}
Ru3 u3_s u3_a 1k
Xbuf_u3 u3_a 0 0 vdd vdd u3 sky130_fd_sc_hd__buf_2
Xinv_u3 u3_a 0 0 vdd vdd ub3 sky130_fd_sc_hd__inv_2
Vu4 u4_s 0 {u4*vdd}
Ru4 u4_s u4_a 1k
Xbuf_u4 u4_a 0 0 vdd vdd u4 sky130_fd_sc_hd__buf_2
Xinv_u4 u4_a 0 0 vdd vdd ub4 sky130_fd_sc_hd__inv_2
Vu5 u5_s 0 {u5*vdd}
Ru5 u5_s u5_a 1k
Xbuf_u5 u5_a 0 0 vdd vdd u5 sky130_fd_sc_hd__buf_2
Xinv_u5 u5_a 0 0 vdd vdd ub5 sky130_fd_sc_hd__inv_2
Vu6 u6_s 0 {u6*vdd}
Ru6 u6_s u6_a 1k
Xbuf_u6 u6_a 0 0 vdd vdd u6 sky130_fd_sc_hd__buf_2
Xinv_u6 u6_a 0 0 vdd vdd ub6 sky130_fd_sc_hd__inv_2
Vu7 u7_s 0 {u7*vdd}
Ru7 u7_s u7_a 1k
Xbuf_u7 u7_a 0 0 vdd vdd u7 sky130_fd_sc_hd__buf_2
Xinv_u7 u7_a 0 0 vdd vdd ub7 sky130_fd_sc_hd__inv_2

.control
save v(out) v(inp)
option temp=27

* search at 27 C as rtl/kohl_rail_trim.sv does with FULL low
* The 7-bit code sits on U7..U1, and U0 (the half step) is low in compare only. Each decision is
* one preset and one compare of 5 us, as at 100 kHz: OUT's move in compare from its preset value.
* A rise means that the code is too high, and the bit on trial is cleared. The eighth pass only
* puts the final code on the lines.
set code = 64
set weight = 64
repeat 8
  let q = $code
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam u1=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam u2=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam u3=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam u4=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam u5=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam u6=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam u7=$bit
  if $weight < 1
    break
  end

  * preset from 0 to 5 us, compare from 5 to 10 us
  alterparam trim=1
  alterparam preset=1
  alterparam compare=1
  reset
  option temp=27
  * a largest step of 200 ns between edges (design-notes.md, D28)
  tran 10n 10u 0 200n
  meas tran preset_level find v(out) at=5u
  meas tran compare_level find v(out) at=10u
  let rise = compare_level - preset_level
  echo "decision at code $code: OUT $&preset_level V after preset, $&compare_level V after compare"
  let kept = $code
  if rise > 0
    let kept = $code - $weight
  end
  let half = $weight/2
  if half >= 1
    let kept = kept + half
  end
  set code = "$&kept"
  set weight = "$&half"
end
echo "search ended at code $code"

* hold the code in normal mode
alterparam trim=0
alterparam preset=0
alterparam compare=0
reset
option temp=27
op
let offset = (v(out) - v(inp))*1000
set offset_room = "$&offset"

* sweep the temperature, code held
set worst_change = 0
foreach celsius -40 -20 0 20 40 60 85
  reset
  option temp=$celsius
  op
  let change = abs((v(out) - v(inp))*1000 - $offset_room)
  if change > $worst_change
    set worst_change = "$&change"
  end
end

* sweep the common mode at 27 C, code held
reset
option temp=27
op
let top = v(vdd) - 0.15
set top = "$&top"
dc vin 0.15 $top 0.025
let offset_cm = (v(out) - v(inp))*1000
wrdata offset_cm.txt offset_cm
let offset_cm_worst_mv = vecmax(abs(offset_cm))

let code = $code
let offset_trimmed_mv = $offset_room
let offset_drift_mv = $worst_change
print code offset_trimmed_mv offset_drift_mv offset_cm_worst_mv
.endc
.end
