* decision: the trim decision path of kohl_rail for small residuals, starting from either rail
*
* What it does: wires the analog leaves as spice/kohl_rail.spice does (DAC IA on FB, IB on FA,
* H = COMPAREB and HB = COMPARE, the same Cw_* wire loads) with one bench source pair
* (Vres0 + Vresid) in series between trim_switches' GP output (gp_sw) and the input pairs' GP gate
* (gp), so that a residual can be set at the input during trim, when GP and GM both sit on VMID.
* The decision path is the IP's own: the auto-zeroed kit inverter and the second kit inverter
* inside trim_switches (DEC), then the kit flip-flop sky130_fd_sc_hd__dfxtp_1 sampling DEC on CLK
* rising, clocked through the kit clock buffer sky130_fd_sc_hd__clkbuf_2, as in the logic wrapper.
* The DAC holds code 64 (D6 = 1, others 0). Every gate drive of the switches and the DAC comes
* from a kit cell at transistor level (true lines through sky130_fd_sc_hd__buf_2, complements
* through sky130_fd_sc_hd__inv_2, each pair fed from one node), itself fed from a bench source
* through 1 kOhm with 5 ns edges; CLK reaches the clock buffer through 1 kOhm. Load
* 10 kOhm || 10 pF to VDD/2.
* 1. Balance (dc): compare configuration held static (TRIM = COMPARE = 1, PRESET = 0: GP and GM
*    on VMID, the half-step unit dumped as in compare, the loop open). Vres0 is swept with dc in
*    4 stages of 21 points, +-30 mV in 3 mV steps, then each stage +-1 step of the one before
*    about its crossing, down to 3 uV steps; vres0_mv is where OUT crosses GM, which the compare
*    switch holds at VMID (no DC current flows into GM).
* 2. Decisions (one transient, 8 cases of 26 us): 10 us normal mode as a follower (INM tied to
*    OUT) with INP through 1 kOhm at 0.15 V or VDD-0.15 V, so that OUT sits near that rail; 10 us
*    preset (the entry period); 5 us compare; then CLK rises (the flip-flop samples DEC) while
*    COMPARE falls and PRESET rises, as the logic does at CLK rising; 1 us later the next case
*    starts in normal mode. At each change between PRESET and COMPARE the rising line starts
*    0.5 ns after the falling one: with 5 ns edges the kit cells' inputs cross mid-supply 0.5 ns
*    apart, break before make, the gap that the logic wrapper's bridges give (1 ns fall, 2 ns
*    rise). The decision depends on that gap, in which GM floats (see the note below). The
*    residual Vresid is +0.1, -0.1, +0.05, -0.05 mV, each from the low rail then the high rail,
*    applied 0.5 us into each case; Vres = Vres0 + Vresid. A positive residual must give Q = 1
*    (OUT rose).
* Prints: vres0_mv, the balance (the input-referred net imbalance in compare at code 64, sign
* reversed); wrong, the number of wrong decisions of the 8; move_min_mv, the smallest |OUT move|
* over the 5 us compare (OUT at CLK rising minus OUT at the start of compare). Each case's move
* and Q are echoed to the log for information.
* What it does not do: no mismatch unless the run is given samples; no other code than 64 (the
* residual stands in for the DAC's and the offset's share); no device noise (transient); the
* balance is a DC one: charge that the switches inject at the preset-to-compare edge is not in
* it, and adds to the residual that the decision sees; the search logic is not run (the bench
* drives the mode lines itself), and metastability of the flip-flop is not probed.
* Note on the break-before-make gap (a one-case variant of this deck, run at ff_hot only, residual
* +0.05 mV from the low rail): with the rising line 5 ns after the falling one (the cells' inputs
* 5 ns apart), OUT stepped down 21 mV in the first 100 ns of compare and moved +4.6 mV over the
* 5 us; with 0.5 ns (this deck), 0.4 mV down and +24.3 mV (method=gear, default reltol). A
* longer gap in the logic than the bridges' costs decision margin; gaps between these two were
* not run.

* the analog leaves, wired as in kohl_rail_core, with Vres0 + Vresid in the GP line
Xbias vdd 0 vbn vbp vcn vcp vnab vpab vpf vnf idac bias
Xpairs vdd 0 gp gm vbn vbp fa fb ga gb input_pairs
Xsum vdd 0 vcp vcn fa fb ga gb na nb nc nd summing_stage
Xfloat 0 na nb nc nd vpab vnab vpf vnf floating_sources
Xout vdd 0 nc nd out output_stage
Xdac vdd 0 fb fa idac d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 compareb compare trim_dac
Xsw vdd 0 inp out out gp_sw gm trim trimb preset presetb compare compareb dec trim_switches
Vres0 gp_r gp_sw dc 0
* residual: 0 at t = 0 (the dc sweep), then case by case, in volts
Vresid gp gp_r pwl(0 0 0.5u 0 0.505u 1e-4 26.5u 1e-4 26.505u 1e-4 52.5u 1e-4 52.505u -1e-4
+ 78.5u -1e-4 78.505u -1e-4 104.5u -1e-4 104.505u 5e-5 130.5u 5e-5 130.505u 5e-5
+ 156.5u 5e-5 156.505u -5e-5 182.5u -5e-5 182.505u -5e-5)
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
Vin inp_s 0 pwl(0 0.15 26u 0.15 26.005u {vdd-0.15} 52u {vdd-0.15} 52.005u 0.15
+ 78u 0.15 78.005u {vdd-0.15} 104u {vdd-0.15} 104.005u 0.15 130u 0.15 130.005u {vdd-0.15}
+ 156u {vdd-0.15} 156.005u 0.15 182u 0.15 182.005u {vdd-0.15})
Rin inp_s inp 1k

* mode lines (kit cells A VGND VNB VPB VPWR X/Y). Each source is a case-period pulse; the series
* source V*dc is vdd for the dc balance (TRIM = COMPARE = 1) and is set to 0 before the transient.
* TRIM: high from 10 us into a case to its end
Vtrim trim_p 0 pulse(0 {vdd} 10u 5n 5n 15.985u 26u)
Vtrimdc trim_s trim_p dc {vdd}
Rtrim trim_s trim_a 1k
Xbuf_trim trim_a 0 0 vdd vdd trim sky130_fd_sc_hd__buf_2
Xinv_trim trim_a 0 0 vdd vdd trimb sky130_fd_sc_hd__inv_2
* PRESET: 10 us to 20 us (entry period), and from CLK rising (25 us, 0.5 ns later) to the case end
Vpreset preset_p preset_m pulse(0 {vdd} 10u 5n 5n 9.995u 26u)
Vpresetclk preset_m 0 pulse(0 {vdd} 25.0005u 5n 5n 0.9895u 26u)
Rpreset preset_p preset_a 1k
Xbuf_preset preset_a 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2
Xinv_preset preset_a 0 0 vdd vdd presetb sky130_fd_sc_hd__inv_2
* COMPARE: from 0.5 ns after PRESET starts to fall (20 us) to CLK rising (25 us)
Vcompare compare_p 0 pulse(0 {vdd} 20.0005u 5n 5n 4.9945u 26u)
Vcomparedc compare_s compare_p dc {vdd}
Rcompare compare_s compare_a 1k
Xbuf_compare compare_a 0 0 vdd vdd compare sky130_fd_sc_hd__buf_2
Xinv_compare compare_a 0 0 vdd vdd compareb sky130_fd_sc_hd__inv_2

* code 64: D6 high, D0..D5 low, each bit through its own kit buffer and inverter
Vhi hi_s 0 {vdd}
Rhi hi_s hi_a 1k
Vlo lo_s 0 0
Rlo lo_s lo_a 1k
Xbuf_d0 lo_a 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
Xbuf_d1 lo_a 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
Xbuf_d2 lo_a 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
Xbuf_d3 lo_a 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
Xbuf_d4 lo_a 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
Xbuf_d5 lo_a 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
Xbuf_d6 hi_a 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
Xinv_d0 lo_a 0 0 vdd vdd db0 sky130_fd_sc_hd__inv_2
Xinv_d1 lo_a 0 0 vdd vdd db1 sky130_fd_sc_hd__inv_2
Xinv_d2 lo_a 0 0 vdd vdd db2 sky130_fd_sc_hd__inv_2
Xinv_d3 lo_a 0 0 vdd vdd db3 sky130_fd_sc_hd__inv_2
Xinv_d4 lo_a 0 0 vdd vdd db4 sky130_fd_sc_hd__inv_2
Xinv_d5 lo_a 0 0 vdd vdd db5 sky130_fd_sc_hd__inv_2
Xinv_d6 hi_a 0 0 vdd vdd db6 sky130_fd_sc_hd__inv_2

* decision flip-flop, as in the logic wrapper: DEC sampled on CLK rising (25 us into each case),
* the clock through the kit clock buffer (A VGND VNB VPB VPWR X)
Vclk clk_s 0 pulse(0 {vdd} 25u 5n 5n 0.995u 26u)
Rclk clk_s clk 1k
Xclkbuf clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkbuf_2
Xdec clk_b dec 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1

.control
save v(out) v(gm) v(q) v(vdd)
* 1. balance: compare configuration held static; dc sweeps of Vres0 in 4 stages of 21 points,
*    each centred on the previous stage's crossing and 10 times finer (steps 3 mV to 3 uV).
*    OUT rises with Vres0, so the first point with OUT above GM is the count of points below;
*    the crossing is interpolated between it and the point before. No crossing: bad = 1.
set xc = 0
set span = 30e-3
set bad = 0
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
* 2. decisions: normal mode at t = 0, Vres0 at the balance
alter vres0 dc = $xc
alter vtrimdc dc = 0
alter vcomparedc dc = 0
tran 10n 208u
* read OUT and Q on the 10 ns grid (index = time/10 ns)
linearize v(out) v(q) v(vdd)
let vh = 0.5*v(vdd)[length(v(vdd))-1]
let vout = v(out)
let vq = v(q)
let vres0_mv = $xc*1000
let wrong = 0
let move_min_mv = 1e3
let k = 0
repeat 8
  let o0 = vout[k*2600 + 2000]
  let o1 = vout[k*2600 + 2500]
  let qh = vq[k*2600 + 2590] gt vh
  let mv = (o1 - o0)*1000
  let qexp = (k - 4*floor(k/4)) lt 2
  if qh ne qexp
    let wrong = wrong + 1
  end
  if abs(mv) lt move_min_mv
    let move_min_mv = abs(mv)
  end
  let kk = k + 1
  echo "case $&kk: residual positive $&qexp, OUT from $&o0 V, move $&mv mV, Q $&qh"
  let k = k + 1
end
if $bad eq 0
  print vres0_mv wrong move_min_mv
else
  echo "no balance found within +-30 mV: no figures"
end
.endc
.end
