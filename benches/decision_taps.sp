* decision_taps: the trim decision path for small residuals at both taps of the divider
* Every operating point of this deck takes gmin stepping: the direct try is skipped
* (design-notes.md, D30).
.option noopiter

.include normal_mode.spice

* the analog leaves, wired as in kohl_rail_core, with Vres0 + Vresid in the GP line
Xbias vdd 0 vbn vbp vcn vcp vnab vpab vpf vnf idac bias
Xpairs vdd 0 gp gm vbn vbp fa fb ga gb vcp dtn dtp input_pairs
Xsum vdd 0 vcp vcn fa fb ga gb na nb nc nd summing_stage
Xfloat 0 na nb nc nd vpab vnab vpf vnf floating_sources
Xout vdd 0 nc nd out output_stage
* the ungated DAC's bit 0 is the compare's half step: it follows COMPARE, as in a FULL-low search
Xdac vdd 0 fb fa idac vbp compareb u1 u2 u3 u4 u5 u6 u7 compare ub1 ub2 ub3 ub4 ub5 ub6 ub7 trim_dac
Xdivn vdd 0 fb fa dtn n0 n1 n2 n3 n4 n5 n6 nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb trim_div_n
Xdivp vdd 0 ga gb dtp p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb trim_div_p
Xsw vdd 0 inp out out gp_sw gm trim trimb preset presetb compare compareb dec taph tapl trim_switches
* the ungated DAC at 129 (bit 0 aside), both slices at 64 with their half units added; the phases
* and the taps come from the sources below
Xhold vdd 0 u0_held u1 u2 u3 u4 u5 u6 u7 ub0_held ub1 ub2 ub3 ub4 ub5 ub6 ub7 n0 n1 n2 n3 n4 n5 n6
+ nb0 nb1 nb2 nb3 nb4 nb5 nb6 hn hnb p0 p1 p2 p3 p4 p5 p6 pb0 pb1 pb2 pb3 pb4 pb5 pb6 hp hpb
+ trim_held trimb_held preset_held presetb_held compare_held compareb_held taph_held tapl_held
+ normal_mode
* the taps, each on for one transient (kit cells A VGND VNB VPB VPWR X)
Vtaph taph_s 0 0
Rtaph taph_s taph_a 1k
Xbuf_taph taph_a 0 0 vdd vdd taph sky130_fd_sc_hd__buf_2
Vtapl tapl_s 0 0
Rtapl tapl_s tapl_a 1k
Xbuf_tapl tapl_a 0 0 vdd vdd tapl sky130_fd_sc_hd__buf_2
Vres0 gp_r gp_sw dc 0
* residual: 0 at t = 0 (the dc sweep), then case by case, in volts
Vresid gp gp_r pwl(0 0 0.5u 0 0.505u 1e-4 14.5u 1e-4 14.505u 1e-4 28.5u 1e-4 28.505u -1e-4
+ 42.5u -1e-4 42.505u -1e-4 56.5u -1e-4 56.505u 5e-5 70.5u 5e-5 70.505u 5e-5
+ 84.5u 5e-5 84.505u -5e-5 98.5u -5e-5 98.505u -5e-5)
* wire loads between the blocks, as in the top cell
Cw_gp gp 0 20f
Cw_gm gm 0 20f
Cw_dec dec 0 5f
Cw_trim trim 0 10f
Cw_preset preset 0 10f
Cw_compare compare 0 20f
Cw_bias_n vbn 0 20f
Cw_bias_p vbp 0 20f
Cw_idac idac 0 10f

* supply and load
Vdd vdd 0 {vdd}
RL out vl 10k
CL out vl 10p
Vl vl 0 {vdd/2}

* INP: 0.15 V in even cases, VDD-0.15 V in odd ones, changing at each case start
Vin inp_s 0 pwl(0 0.15 14u 0.15 14.005u {vdd-0.15} 28u {vdd-0.15} 28.005u 0.15
+ 42u 0.15 42.005u {vdd-0.15} 56u {vdd-0.15} 56.005u 0.15 70u 0.15 70.005u {vdd-0.15}
+ 84u {vdd-0.15} 84.005u 0.15 98u 0.15 98.005u {vdd-0.15})
Rin inp_s inp 1k

* mode lines (kit cells A VGND VNB VPB VPWR X/Y). Each source is a case-period pulse; the series
* source V*dc is vdd for the dc balance (TRIM = COMPARE = 1) and is set to 0 before the transient.
* TRIM: high from 3 us into a case to its end
Vtrim trim_p 0 pulse(0 {vdd} 3u 5n 5n 10.985u 14u)
Vtrimdc trim_s trim_p dc {vdd}
Rtrim trim_s trim_a 1k
Xbuf_trim trim_a 0 0 vdd vdd trim sky130_fd_sc_hd__buf_2
Xinv_trim trim_a 0 0 vdd vdd trimb sky130_fd_sc_hd__inv_2
* PRESET: 3 us to 8 us (a decision's preset, half a clock period), and from CLK rising (13 us) to the
* case end
Vpreset preset_p preset_m pulse(0 {vdd} 3u 5n 5n 4.995u 14u)
Vpresetclk preset_m 0 pulse(0 {vdd} 13u 5n 5n 0.99u 14u)
Rpreset preset_p preset_a 1k
Xbuf_preset preset_a 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xinv_preset preset_a 0 0 vdd vdd presetb sky130_fd_sc_hd__inv_2
* COMPARE: from PRESET falling (8 us) to CLK rising (13 us)
Vcompare compare_p 0 pulse(0 {vdd} 8u 5n 5n 4.995u 14u)
Vcomparedc compare_s compare_p dc {vdd}
Rcompare compare_s compare_a 1k
Xbuf_compare compare_a 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
Xinv_compare compare_a 0 0 vdd vdd compareb sky130_fd_sc_hd__inv_2

* decision flip-flop, as in the logic wrapper: DEC sampled on CLK rising (13 us into each case),
* the clock through the kit clock buffer (A VGND VNB VPB VPWR X)
Vclk clk_s 0 pulse(0 {vdd} 13u 5n 5n 0.995u 14u)
Rclk clk_s clk 1k
Xclkbuf clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkbuf_2
Xdec clk_b dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
save v(out) v(gm) v(q) v(vdd)
* the supply and the running totals, kept in variables because plots change with each analysis
op
let vd = v(vdd)
set vdd_v = $&vd
set bad = 0
set wrong_total = 0
set move_least = 1000

* at each tap (1: high, 2: low) the balance first, as the decision bench finds it at VDD/2
* (compare configuration held static, Vres0 swept by dc in four stages down to 3 uV steps),
* then the 8 cases with the phase lines 2 ns apart
foreach tap 1 2
  if $tap eq 1
    alter vtaph dc = $vdd_v
    alter vtapl dc = 0
  else
    alter vtaph dc = 0
    alter vtapl dc = $vdd_v
  end
  alter vtrimdc dc = $vdd_v
  alter vcomparedc dc = $vdd_v
  set xc = 0
  set span = 30e-3
  repeat 4
    let lo = $xc - $span
    let hi = $xc + $span
    let stp = $span/10
    dc vres0 $&lo $&hi $&stp
    let dv = v(out) - v(gm)
    let npt = length(dv)
    let jx = floor(npt - mean(dv gt 0)*npt + 0.5)
    if jx lt 1
      set bad = 1
      let jx = 1
    end
    if jx gt npt - 1
      set bad = 1
      let jx = npt - 1
    end
    let xa = $xc - $span + (jx - 1)*$span/10
    let xb = xa - dv[jx-1]/(dv[jx] - dv[jx-1])*$span/10
    set xc = $&xb
    let sp = $span/10
    set span = $&sp
  end
  alter vres0 dc = $xc
  alter vtrimdc dc = 0
  alter vcomparedc dc = 0
  alter @vpreset[pulse] = [ 0 $vdd_v 3e-6 5e-9 5e-9 4.995e-6 14e-6 ]
  alter @vcompare[pulse] = [ 0 $vdd_v 8.002e-6 5e-9 5e-9 4.993e-6 14e-6 ]
  alter @vpresetclk[pulse] = [ 0 $vdd_v 13.002e-6 5e-9 5e-9 0.988e-6 14e-6 ]
  * a largest step of 200 ns, as the fullrange bench takes: at the default 10 ns a run at ss_cold
  * took more than an hour; the edges take their own short steps (design-notes.md, D28)
  tran 10n 112u 0 200n
  linearize v(out) v(q) v(vdd)
  let vh = 0.5*v(vdd)[length(v(vdd))-1]
  let vout = v(out)
  let vq = v(q)
  let wrong_tap = 0
  let move_min = $move_least
  let k = 0
  repeat 8
    let o0 = vout[k*1400 + 800]
    let o1 = vout[k*1400 + 1300]
    let qh = vq[k*1400 + 1390] gt vh
    let mv = (o1 - o0)*1000
    let qexp = (k - 4*floor(k/4)) lt 2
    if qh ne qexp
      let wrong_tap = wrong_tap + 1
    end
    if abs(mv) lt move_min
      let move_min = abs(mv)
    end
    let kk = k + 1
    echo "tap $tap, case $&kk: residual positive $&qexp, OUT from $&o0 V, move $&mv mV, Q $&qh"
    let k = k + 1
  end
  echo "tap $tap: $&wrong_tap wrong of 8"
  let total = $wrong_total + wrong_tap
  set wrong_total = $&total
  set move_least = $&move_min
end

* report in a plot of its own
setplot new
let wrong = $wrong_total
let move_min_mv = $move_least
if $bad eq 0
  print wrong move_min_mv
else
  echo "no balance found within +-30 mV at a tap: no figures"
end
.endc
.end
