* sweep: follower error over the common mode with the codes of a full-range search held

.include ../spice/kohl_rail.spice

* a logic level into a kit buffer and a kit inverter, as kohl_rail_logic drives every line
.subckt level VDD VSS S X XB
R1 S a 1k
X1 a VSS VSS VDD VDD X sky130_fd_sc_hd__buf_2
X2 a VSS VSS VDD VDD XB sky130_fd_sc_hd__inv_2
.ends level

* the whole analog core of the IP as a follower (INM tied to OUT by the deck), rated load
Xdut vdd 0 inp out out m0 m1 m2 m3 m4 m5 m6 mb0 mb1 mb2 mb3 mb4 mb5 mb6 trim trimb trim trimb compare compareb dec
+ n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6
+ hn hnb hp hpb hm hmb taph tapl kohl_rail_core
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

* the lines: three codes, three half steps, TRIM with PRESET (preset, COMPARE low), the taps
* Each source is altered between operating points, which then start from the last solution.
Vn0 s_n0 0 0
Xn0 vdd 0 s_n0 n0 nb0 level
Vn1 s_n1 0 0
Xn1 vdd 0 s_n1 n1 nb1 level
Vn2 s_n2 0 0
Xn2 vdd 0 s_n2 n2 nb2 level
Vn3 s_n3 0 0
Xn3 vdd 0 s_n3 n3 nb3 level
Vn4 s_n4 0 0
Xn4 vdd 0 s_n4 n4 nb4 level
Vn5 s_n5 0 0
Xn5 vdd 0 s_n5 n5 nb5 level
Vn6 s_n6 0 {vdd}
Xn6 vdd 0 s_n6 n6 nb6 level
Vp0 s_p0 0 0
Xp0 vdd 0 s_p0 p0 pb0 level
Vp1 s_p1 0 0
Xp1 vdd 0 s_p1 p1 pb1 level
Vp2 s_p2 0 0
Xp2 vdd 0 s_p2 p2 pb2 level
Vp3 s_p3 0 0
Xp3 vdd 0 s_p3 p3 pb3 level
Vp4 s_p4 0 0
Xp4 vdd 0 s_p4 p4 pb4 level
Vp5 s_p5 0 0
Xp5 vdd 0 s_p5 p5 pb5 level
Vp6 s_p6 0 {vdd}
Xp6 vdd 0 s_p6 p6 pb6 level
Vm0 s_m0 0 0
Xm0 vdd 0 s_m0 m0 mb0 level
Vm1 s_m1 0 0
Xm1 vdd 0 s_m1 m1 mb1 level
Vm2 s_m2 0 0
Xm2 vdd 0 s_m2 m2 mb2 level
Vm3 s_m3 0 0
Xm3 vdd 0 s_m3 m3 mb3 level
Vm4 s_m4 0 0
Xm4 vdd 0 s_m4 m4 mb4 level
Vm5 s_m5 0 0
Xm5 vdd 0 s_m5 m5 mb5 level
Vm6 s_m6 0 {vdd}
Xm6 vdd 0 s_m6 m6 mb6 level
Vhn s_hn 0 {vdd}
Xhn vdd 0 s_hn hn hnb level
Vhp s_hp 0 {vdd}
Xhp vdd 0 s_hp hp hpb level
Vhm s_hm 0 {vdd}
Xhm vdd 0 s_hm hm hmb level
Vtrim s_trim 0 0
Xtrim vdd 0 s_trim trim trimb level
Vcmp s_cmp 0 0
Xcompare vdd 0 s_cmp compare compareb level
Vtaph s_taph 0 0
Xtaph vdd 0 s_taph taph taphb level
Vtapl s_tapl 0 0
Xtapl vdd 0 s_tapl tapl taplb level

.control
save v(out) v(inp) v(vdd) v(xdut.xsw.ref)

* the supply, for the line levels
op
let supply = v(vdd)
set vdd_v = "$&supply"

* full-range search: DN at the high tap, DP at the low tap, DM at VDD/2
alter vtrim dc = $vdd_v
alter vtaph dc = $vdd_v
set dac = n

* search the code of DAC $dac by the RTL's rule (seven decisions, the eighth pass puts it on)
* Each decision is the sign of OUT - REF in preset, an operating point, with the DAC's compare
* half step dumped: the sign that the open-loop compare integrates. A rise means that the code
* is too high, and the bit on trial is cleared.
set code = 64
set weight = 64
repeat 8
  let q = $code
  foreach k 0 1 2 3 4 5 6
    let b = q - 2*floor(q/2)
    set bit = "$&b"
    let level = $bit*$vdd_v
    alter v$dac$k dc = $&level
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alter vh$dac dc = 0
  op
  let rise = v(out) - v(xdut.xsw.ref)
  let rise_uv = rise*1e6
  echo "DAC $dac at code $code: OUT - REF $&rise_uv uV"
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
alter vh$dac dc = $vdd_v
echo "DAC $dac: code $code"
set code_n = $code
alter vtaph dc = 0
alter vtapl dc = $vdd_v
set dac = p

* search the code of DAC $dac by the RTL's rule (seven decisions, the eighth pass puts it on)
* Each decision is the sign of OUT - REF in preset, an operating point, with the DAC's compare
* half step dumped: the sign that the open-loop compare integrates. A rise means that the code
* is too high, and the bit on trial is cleared.
set code = 64
set weight = 64
repeat 8
  let q = $code
  foreach k 0 1 2 3 4 5 6
    let b = q - 2*floor(q/2)
    set bit = "$&b"
    let level = $bit*$vdd_v
    alter v$dac$k dc = $&level
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alter vh$dac dc = 0
  op
  let rise = v(out) - v(xdut.xsw.ref)
  let rise_uv = rise*1e6
  echo "DAC $dac at code $code: OUT - REF $&rise_uv uV"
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
alter vh$dac dc = $vdd_v
echo "DAC $dac: code $code"
set code_p = $code
alter vtapl dc = 0
set dac = m

* search the code of DAC $dac by the RTL's rule (seven decisions, the eighth pass puts it on)
* Each decision is the sign of OUT - REF in preset, an operating point, with the DAC's compare
* half step dumped: the sign that the open-loop compare integrates. A rise means that the code
* is too high, and the bit on trial is cleared.
set code = 64
set weight = 64
repeat 8
  let q = $code
  foreach k 0 1 2 3 4 5 6
    let b = q - 2*floor(q/2)
    set bit = "$&b"
    let level = $bit*$vdd_v
    alter v$dac$k dc = $&level
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alter vh$dac dc = 0
  op
  let rise = v(out) - v(xdut.xsw.ref)
  let rise_uv = rise*1e6
  echo "DAC $dac at code $code: OUT - REF $&rise_uv uV"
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
alter vh$dac dc = $vdd_v
echo "DAC $dac: code $code"
set code_m = $code

* hold the codes in normal mode and sweep the input, from the top down (20 mV steps after the
* full-range search, 100 mV after the single one, which is printed only)
alter vtrim dc = 0
alter vtaph dc = 0
alter vtapl dc = 0
op
let top = v(vdd) - 0.15
set top = "$&top"
dc vin $top 0.15 -0.02
let error = abs(v(out) - v(inp))*1000
let worst = vecmax(error)
set sweep_full = "$&worst"
wrdata sweep_full.txt error

* the single search at VDD/2 (FULL low): DN and DP back at 64, DM searched again
foreach name n0 n1 n2 n3 n4 n5 p0 p1 p2 p3 p4 p5
  alter v$name dc = 0
end
alter vn6 dc = $vdd_v
alter vp6 dc = $vdd_v
alter vtrim dc = $vdd_v
set dac = m

* search the code of DAC $dac by the RTL's rule (seven decisions, the eighth pass puts it on)
* Each decision is the sign of OUT - REF in preset, an operating point, with the DAC's compare
* half step dumped: the sign that the open-loop compare integrates. A rise means that the code
* is too high, and the bit on trial is cleared.
set code = 64
set weight = 64
repeat 8
  let q = $code
  foreach k 0 1 2 3 4 5 6
    let b = q - 2*floor(q/2)
    set bit = "$&b"
    let level = $bit*$vdd_v
    alter v$dac$k dc = $&level
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alter vh$dac dc = 0
  op
  let rise = v(out) - v(xdut.xsw.ref)
  let rise_uv = rise*1e6
  echo "DAC $dac at code $code: OUT - REF $&rise_uv uV"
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
alter vh$dac dc = $vdd_v
echo "DAC $dac: code $code"
set code_single = $code

* hold the codes in normal mode and sweep the input, from the top down
alter vtrim dc = 0
alter vtaph dc = 0
alter vtapl dc = 0
op
let top = v(vdd) - 0.15
set top = "$&top"
dc vin $top 0.15 -0.1
let error = abs(v(out) - v(inp))*1000
let worst = vecmax(error)
set sweep_single = "$&worst"
wrdata sweep_single.txt error

let sweep_error_mv = $sweep_full
let sweep_single_mv = $sweep_single
let code_n = $code_n
let code_p = $code_p
let code_m = $code_m
let code_single = $code_single
print sweep_error_mv sweep_single_mv code_n code_p code_m code_single
.endc
.end
