* sweep: follower error over the common mode with the codes of a full-range search held
.param n0=0 n1=0 n2=0 n3=0 n4=0 n5=0 n6=1 p0=0 p1=0 p2=0 p3=0 p4=0 p5=0 p6=1
.param m0=0 m1=0 m2=0 m3=0 m4=0 m5=0 m6=1 hn=1 hp=1 hm=1 trim=0 taph=0 tapl=0

.include ../spice/kohl_rail.spice

* a logic level into a kit buffer and a kit inverter, as kohl_rail_logic drives every line
.subckt level VDD VSS X XB high=0
V1 s VSS {high*vdd}
R1 s a 1k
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
Xn0 vdd 0 n0 nb0 level high={n0}
Xn1 vdd 0 n1 nb1 level high={n1}
Xn2 vdd 0 n2 nb2 level high={n2}
Xn3 vdd 0 n3 nb3 level high={n3}
Xn4 vdd 0 n4 nb4 level high={n4}
Xn5 vdd 0 n5 nb5 level high={n5}
Xn6 vdd 0 n6 nb6 level high={n6}
Xp0 vdd 0 p0 pb0 level high={p0}
Xp1 vdd 0 p1 pb1 level high={p1}
Xp2 vdd 0 p2 pb2 level high={p2}
Xp3 vdd 0 p3 pb3 level high={p3}
Xp4 vdd 0 p4 pb4 level high={p4}
Xp5 vdd 0 p5 pb5 level high={p5}
Xp6 vdd 0 p6 pb6 level high={p6}
Xm0 vdd 0 m0 mb0 level high={m0}
Xm1 vdd 0 m1 mb1 level high={m1}
Xm2 vdd 0 m2 mb2 level high={m2}
Xm3 vdd 0 m3 mb3 level high={m3}
Xm4 vdd 0 m4 mb4 level high={m4}
Xm5 vdd 0 m5 mb5 level high={m5}
Xm6 vdd 0 m6 mb6 level high={m6}
Xhn vdd 0 hn hnb level high={hn}
Xhp vdd 0 hp hpb level high={hp}
Xhm vdd 0 hm hmb level high={hm}
Xtrim vdd 0 trim trimb level high={trim}
Xcompare vdd 0 compare compareb level high=0
Xtaph vdd 0 taph taphb level high={taph}
Xtapl vdd 0 tapl taplb level high={tapl}

.control
save v(out) v(inp) v(vdd) v(xdut.xsw.ref)

* full-range search: DN at the high tap, DP at the low tap, DM at VDD/2
alterparam trim=1
alterparam taph=1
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
    alterparam $dac$k=$bit
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alterparam h$dac=0
  reset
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
alterparam h$dac=1
echo "DAC $dac: code $code"
set code_n = $code
alterparam taph=0
alterparam tapl=1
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
    alterparam $dac$k=$bit
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alterparam h$dac=0
  reset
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
alterparam h$dac=1
echo "DAC $dac: code $code"
set code_p = $code
alterparam tapl=0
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
    alterparam $dac$k=$bit
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alterparam h$dac=0
  reset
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
alterparam h$dac=1
echo "DAC $dac: code $code"
set code_m = $code

* hold the codes in normal mode and sweep the input, from the top down (20 mV steps after the
* full-range search, 50 mV after the single one, which is printed only)
alterparam trim=0
alterparam taph=0
alterparam tapl=0
reset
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
  alterparam $name=0
end
alterparam n6=1
alterparam p6=1
alterparam trim=1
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
    alterparam $dac$k=$bit
    let q = floor(q/2)
  end
  if $weight < 1
    break
  end
  alterparam h$dac=0
  reset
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
alterparam h$dac=1
echo "DAC $dac: code $code"
set code_single = $code

* hold the codes in normal mode and sweep the input, from the top down
alterparam trim=0
alterparam taph=0
alterparam tapl=0
reset
op
let top = v(vdd) - 0.15
set top = "$&top"
dc vin $top 0.15 -0.05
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
