* sweep: follower error over the common mode with the codes of each search held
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
save v(out) v(inp) v(xdut.xsw.ref)

* declare the state before the first analysis
* Vectors made now live in the constants' plot and keep their values from one analysis to the
* next; a vector first made after an analysis is lost at the following one.
let top = @vdd[dc]
let searched_n = 64
let searched_p = 64
let searched_m = 64
let applied_n = 64
let applied_p = 64
let applied_u = 129
let half_n = 1
let half_p = 1
let code = 64
let weight = 64
let dump = 0
let q = 0
let level = 0
let start = top - 0.15
let code_n = 0
let code_p = 0
let code_m = 0
let code_u = 0
let code_single = 0
let sweep_error_mv = 0
let sweep_single_mv = 0

* enter preset
alter vtrim dc = $&top
alter vpreset dc = $&top

* search as the RTL does: DN, DP and DM with FULL high (stages 1 to 3), then FULL low's code
* Each decision is an operating point of the preset follower with the code on trial applied and
* its search's half step dumped: OUT - REF > 0 is the rise that the compare would integrate, so
* the bit on trial is cleared.
foreach stage 1 2 3 4
  set name = DM
  if $stage = 1
    set name = DN
  end
  if $stage = 2
    set name = DP
  end

  * select the high tap for DN, the low tap for DP
  let level = top*($stage eq 1)
  alter vtaph dc = $&level
  let level = top*($stage eq 2)
  alter vtapl dc = $&level

  * decide seven bits from 64, then apply the code kept
  let code = 64
  let weight = 64
  repeat 8
    let dump = weight ge 1
    if $stage = 1
      let searched_n = code
    end
    if $stage = 2
      let searched_p = code
    end
    if $stage > 2
      let searched_m = code
    end

    * map the codes onto the DACs' lines
    if $stage < 4
      let applied_n = max(0, min(127, searched_n + searched_m - 64))
      let applied_p = max(0, min(127, searched_p + searched_m - 64))
      let applied_u = 192 - searched_m
      let half_n = 1 - dump*(($stage eq 1) + ($stage eq 3))
      let half_p = 1 - dump*($stage eq 2)
    else
      let applied_n = 64
      let applied_p = 64
      let applied_u = 2*searched_m + 1 - dump
      let half_n = 1
      let half_p = 1
    end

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
    let level = top*half_n
    alter vhn dc = $&level
    let level = top*half_p
    alter vhp dc = $&level
    if weight < 1
      break
    end

    * decide the bit on trial
    op
    let rise_uv = (v(out) - v(xdut.xsw.ref))*1e6
    echo "$name at code $&code: OUT - REF $&rise_uv uV"
    if rise_uv > 0
      let code = code - weight
    end
    let weight = weight/2
    if weight ge 1
      let code = code + weight
    end
  end
  echo "$name: code $&code; applied N $&applied_n, P $&applied_p, U $&applied_u"

  * hold the codes in normal mode and sweep the input from the top down
  * FULL high's codes are swept in 20 mV steps, FULL low's in 100 mV steps.
  if $stage > 2
    alter vtrim dc = 0
    alter vpreset dc = 0
    if $stage = 3
      let code_n = applied_n
      let code_p = applied_p
      let code_m = searched_m
      let code_u = applied_u
      echo "sweeping the follower with DN $&searched_n, DP $&searched_p, DM $&searched_m"
      dc vin $&start 0.15 -0.02
      let error = abs(v(out) - v(inp))*1000
      let sweep_error_mv = vecmax(error)
      wrdata sweep_full.txt error
      alter vtrim dc = $&top
      alter vpreset dc = $&top
    else
      let code_single = searched_m
      echo "sweeping the follower with FULL low's code $&searched_m"
      dc vin $&start 0.15 -0.1
      let error = abs(v(out) - v(inp))*1000
      let sweep_single_mv = vecmax(error)
      wrdata sweep_single.txt error
    end
  end
end

print sweep_error_mv sweep_single_mv code_n code_p code_m code_u code_single
.endc
.end
