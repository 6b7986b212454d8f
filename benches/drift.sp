* drift: trimmed offset of kohl_rail over temperature and common mode, searched in the control block by the RTL's rule
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=1 trim=0 preset=0 compare=0

.include ../spice/kohl_rail.spice
.include normal_mode.spice
* the whole analog core of the IP, as a follower (INM tied to OUT)
Xdut vdd 0 inp out out d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 trim trimb preset presetb
+ compare compareb dec
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb compareb compare taph tapl kohl_rail_core
* full-range lines held off (DN, DP at 64, their half steps added, taps off); DM's half step
* follows COMPARE as kohl_rail_logic makes it in a search
Xfull vdd 0 cn0 cn1 cn2 cn3 cn4 cn5 cn6 cnb0 cnb1 cnb2 cnb3 cnb4 cnb5 cnb6 cp0 cp1 cp2 cp3 cp4 cp5 cp6 cpb0 cpb1 cpb2 cpb3 cpb4 cpb5 cpb6 hn hnb hp hpb hm_held hmb_held taph tapl full_off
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
Vd0 d0_s 0 {c0*vdd}
Rd0 d0_s d0_a 1k
Xbuf_d0 d0_a 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xinv_d0 d0_a 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
Vd1 d1_s 0 {c1*vdd}
Rd1 d1_s d1_a 1k
Xbuf_d1 d1_a 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xinv_d1 d1_a 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
Vd2 d2_s 0 {c2*vdd}
Rd2 d2_s d2_a 1k
Xbuf_d2 d2_a 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xinv_d2 d2_a 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
Vd3 d3_s 0 {c3*vdd}
Rd3 d3_s d3_a 1k
Xbuf_d3 d3_a 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xinv_d3 d3_a 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
Vd4 d4_s 0 {c4*vdd}
Rd4 d4_s d4_a 1k
Xbuf_d4 d4_a 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xinv_d4 d4_a 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
Vd5 d5_s 0 {c5*vdd}
Rd5 d5_s d5_a 1k
Xbuf_d5 d5_a 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xinv_d5 d5_a 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
Vd6 d6_s 0 {c6*vdd}
Rd6 d6_s d6_a 1k
Xbuf_d6 d6_a 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xinv_d6 d6_a 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2

.control
save v(out) v(inp)
option temp=27

* search at 27 C as rtl/kohl_rail_trim.sv does
* The eighth pass only puts the final code on the lines. Each decision is one preset and one compare of 5 us, as at 100 kHz: OUT's move in compare
* from its preset value, with the compare's half step on. A rise means that the code is too
* high, and the bit on trial is cleared.
set code = 64
set weight = 64
repeat 8
  let q = $code
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam c0=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam c1=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam c2=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam c3=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam c4=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam c5=$bit
  let q = floor(q/2)
  let b = q - 2*floor(q/2)
  set bit = "$&b"
  alterparam c6=$bit
  if $weight < 1
    break
  end

  * preset from 0 to 5 us, compare from 5 to 10 us
  alterparam trim=1
  alterparam preset=1
  alterparam compare=1
  reset
  option temp=27
  tran 10n 10u 0 20n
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
