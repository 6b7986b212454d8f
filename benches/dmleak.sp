* dmleak: DM's pull on the follower at the taps against its pull at VDD/2
* Every operating point of this deck takes gmin stepping: the direct try is skipped
* (design-notes.md, D30).
.option noopiter
.include ../spice/kohl_rail.spice
.include code_lines.spice
Xdut vdd 0 inp out out u0 u1 u2 u3 u4 u5 u6 u7 ub0 ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim
+ trimb preset presetb compare compareb dec taph tapl kohl_rail_core
Xff 0 dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Vdd vdd 0 {vdd}

* input through 1 kOhm, rated load returned to VDD/2
Vin inp_s 0 {vdd/2}
Rin inp_s inp 1k
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

.control
save v(out) v(inp)

* declare the state before the first analysis
* Vectors made now live in the constants' plot and keep their values from one analysis to the
* next; a vector first made after an analysis is lost at the following one.
let top = @vdd[dc]
let mid = top/2
let high = top*11/12
let low = top/12
let applied_n = 64
let applied_p = 64
let applied_u = 128
let sign = 0
let q = 0
let level = 0
let change_mid = 0
let change_high = 0
let change_low = 0

* move DM by -32 and +32 with DN and DP at 64, half units added
* Each change is OUT - INP at DM = 96 less OUT - INP at DM = 32.
foreach move -32 32
  let sign = $move/32
  let applied_n = 64 + $move
  let applied_p = 64 + $move
  let applied_u = 128 - $move

  * drive the lines, bit 0 first
  foreach dac n p u
    let q = applied_$dac
    foreach bit 0 1 2 3 4 5 6
      let level = top*(q - 2*floor(q/2))
      alter v$dac$bit dc = $&level
      let q = floor(q/2)
    end
  end
  let level = top*q
  alter vu7 dc = $&level
  echo "DM moved by $move: N $&applied_n, P $&applied_p, U $&applied_u"

  * follow VDD/2, the high tap and the low tap
  alter vin dc = $&mid
  op
  let change_mid = change_mid + sign*(v(out) - v(inp))
  alter vin dc = $&high
  op
  let change_high = change_high + sign*(v(out) - v(inp))
  alter vin dc = $&low
  op
  let change_low = change_low + sign*(v(out) - v(inp))
end

* compare each tap's change with the change at VDD/2
let dm_change_mid_mv = change_mid*1000
let dm_change_high_mv = change_high*1000
let dm_change_low_mv = change_low*1000
let dmleak_high = abs(change_high)/abs(change_mid)
let dmleak_low = abs(change_low)/abs(change_mid)
let dmleak = max(dmleak_high, dmleak_low)
print dm_change_mid_mv dm_change_high_mv dm_change_low_mv
print dmleak_high dmleak_low dmleak
.endc
.end
