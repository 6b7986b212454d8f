# kohl_rail design notes

Each design failure met while building the first whole circuit, with its cause and its fix.
Figures are from ngspice runs on the schematic (no layout exists yet); the run is named with each.
D1 to D3 were met in a hand sizing deck of the amplifier (first with ideal bias currents, then with
the bias cell), which is not kept in the project; the sign-off benches give the figures in README.md.

## D1. First cut latched: the input pairs drove the wrong side of the summing stage
- Seen: the first operating point (hand sizing deck, tt) put the output at a rail with the output
  NMOS off; the follower loop was positive.
- Cause: the GP devices of both pairs drained into the left branch (FA, GA). A rise of GP then
  raised the output gates NC/ND and pulled OUT down: GP was the inverting input.
- Fix: the GP devices drain into the right-hand (output-side) folding nodes FB and GB
  (input_pairs.sch). Loop gain then 76 dB, 9 MHz, 80 deg at tt in the same deck.

## D2. Floating current source with one half off
- Seen: MP15 carried no current and NA sat at 0.6 V instead of about 1.25 V (tt); MN16 was in
  triode and carried the whole left-branch current.
- Cause: NB, the mirror gate, sat 0.1 V below ND because the mirror MN9/MN10 (W/L 10/1) ran at a
  lower current density than the output NMOS; MN16's V_GS was then larger than MN18's.
- Fix: MN9/MN10 at W/L 4/1, a higher density than the output NMOS, so NB sits at or above ND;
  both halves conduct (3.7 and 4.3 uA at tt).

## D3. Gain below 70 dB at ff, 85 C: summing-stage cascodes out of saturation
- Seen: 67 dB at ff_hot against 84 dB at tt; the upper cascode MP7 had V_DS 0.12 V under a
  V_DSAT of 0.18 V.
- Cause: the headroom below VDD for the upper source and cascode is the output PMOS's V_SG, only
  0.37 V at ff, 85 C.
- Fix: cascodes MP7/MP8 twice as wide (W/L 40/1), summing and tail PMOS units 1.5 times as wide
  (lower V_DSAT), output PMOS narrower (W 45, more V_SG), and the VCP diode sized (lvt W/L 2/3)
  to leave the sources about 0.17 V. Result 74 to 80 dB over the three corners (sizing deck);
  the gain at ff_hot is the thinnest margin of the open-loop rows.

## D4. Benches with a DC operating point saw the trim code at 0, not 64
- Seen: the follower's DC sweep through the whole IP gave 31 to 91 mV of error; CODE6 read 0.
- Cause: ngspice's d_cosim takes part in one transient analysis only: in an operating point its
  outputs stay at 0, and a second analysis in the same run reports mismatched port counts.
- Fix: the top is split into kohl_rail_core (all analog blocks, switches, decision inverters) and
  kohl_rail_logic. Benches that need an operating point (openloop, follower, psrr, dac,
  decision's balance search) hold the core's logic inputs in normal mode with kit cells
  (benches/normal_mode.spice, or the bench's own kit cells); every bench that runs the search
  (system, trim, idle, startup) is one transient of the whole IP.

## D5. The search left about half a step of offset
- Seen: trimmed offsets of 0.41 to 0.58 mV on the samples that converged (trim bench, tt).
- Cause: the half-step unit was steered onto the output side during compare, so each compare
  tested code + 1/2 while a rising OUT clears the bit: the search settled at the code below
  balance, a residual between -1.5 and -0.5 steps.
- Fix: the half-step unit sinks from FB in normal mode and preset and is dumped in compare (the
  DAC's H takes COMPAREB): each compare tests code - 1/2 and the search rounds to nearest. With
  D6 the 16 samples at tt end within 0.013 to 0.18 mV.

## D6. The decision flip-flop lost its state at clock edges in simulation
- Seen: on 6 of 16 mismatch samples the search ran away (codes 0 to 127, offsets up to 35 mV);
  the flip-flop's output followed its D input at the clock's fall.
- Cause: the flip-flop's latch settled into the wrong state within one long time step
  (1.7 ns, with ngspice's default trapezoidal rule, reltol 1e-3 and a 20 ns step limit) while
  the clock was moving. The same deck with a 2 ns step limit or with reltol 1e-4 decided right.
- Fix: sign-off simulation uses Gear integration and reltol 1e-4 ([spice] options in
  signoff/kohl_rail.toml). The logic also buffers the bench clock with a kit clkbuf_2 before the
  flip-flop, since the bench's 5 ns edges are slower than the cell's characterised clock
  transitions; that buffer alone did not cure the runs.

## D7. Trim step over its budget at ff, 85 C
- Seen: 0.57 mV a step at ff_hot, 0.49 at tt (dac bench), against 0.48 mV.
- Cause: the DAC unit current (from the bias's PMOS unit) rose faster than the pairs' gm toward
  the fast, hot corner, and Iref was 0.8 uA.
- Fix: MDAC narrowed from W 4.8 to 4 um (0.67 uA into 16 reference units).

## D8. xschem exited 10 on five leaves, and make hid it at first
- Seen: on a clean clone `make netlists` stopped at bias.spice with xschem's exit code 10 and an
  empty log, although the netlist was written.
- Cause: the leaves' symbols declared every pin inout while the schematics have ipin and opin
  ports; xschem reports the mismatch only through its exit code.
- Fix: the symbols carry the schematics' pin directions; all seven leaves netlist with exit 0.

## D9. The floating source did not set the summing stage's bias
- Seen: float bench on the first circuit: the output's quiescent current ran from 71 to 117 uA
  over the input range at tt, and at VDD/2 M15 carried 0.02% of the floating source's current
  (M16 the rest).
- Cause: the upper sources MP5/MP6 had a fixed gate bias, so the left branch's current was
  whatever the NMOS pair left over; the floating source's PMOS half had no loop of its own.
- Fix: MP5/MP6 became a cascoded mirror fed from the left branch (gate at NA), and each half of
  the floating source got its own stack in the bias cell (MFP1/MFP2, MFN1/MFN2). Ratio 1.18 /
  1.12 / 1.22 and share 0.48 / 0.44 / 0.49 at tt / ss_cold / ff_hot (float bench, schematic).

## D10. The upper mirror and its cascode shared too little headroom
- Seen: with MP5/MP6 at L = 2 um, the gain fell to 73.7 dB at ss_cold and 73.8 dB at ff_hot
  (openloop, schematic). At ss_cold MP5 sat at V_SD 0.125 V against V_DSAT 0.100 V; at ff_hot
  MP8 sat at 0.12 V against 0.108 V.
- Cause: the stack MP6 + MP8 must fit in the output PMOS's V_SG, 0.45 V at ff_hot; the VCP diode
  (lvt W/L 2/3) left MP5 0.125 V at ss_cold and 0.23 V at ff_hot, too little at one end and too
  much at the other, while MPO (W/L 96/0.8) left little V_SG.
- Fix: the VCP diode at W/L 1.4/3 (MP5 keeps 0.15 to 0.28 V), and the output PMOS at a lower
  W/L with a longer channel (112/1.2, see D11), which raises its V_SG to 0.49 V at ff_hot.
  Gain 81.5 / 77.8 / 77.6 dB.

## D11. The quiescent current fell at the top of the input range
- Seen: at ff_hot the quiescent current ran 84 to 108 uA over the input range (ratio 1.28), the
  drop in the last 0.2 V below VDD - 0.15 V, while the class-AB branch current held within 8%
  (float bench by signoff sim, schematic, with MPO at 64/0.8).
- Cause: the split between MP17 and MN18 followed the output voltage, because the output
  devices at L = 0.8 um lose current with their V_DS (channel-length modulation), and MPO enters
  triode near VDD. Scaling the stack replicas (less Iq) did not change the ratio.
- Fix: output devices at L = 1.2 um (MPO 112/1.2, MNO 76.8/1.2, replicas MSP1, MSN1 at the same
  length): ratio 1.22 at ff_hot, and 3.8 dB more gain from the longer channels.

## D12. The phase margin fell under 60 degrees after the repairs
- Seen: 57.2 deg at ff_hot with the F1 circuit and Rz of 1 x 8 um (openloop, schematic).
- Cause: Rz (about 3.5 kOhm) put the zero far above the output pole, and the longer output
  devices added gate capacitance at NC and ND.
- Fix: Rz of 1 x 24 um (about 10 kOhm) brings the left-half-plane zero near the output pole:
  72.5 / 79.3 / 63.9 deg, and the zero lifts the ss_cold unity-gain frequency to 10.1 MHz
  (signoff run with input_pairs extracted and the other blocks on the schematic). With all
  three core blocks extracted the figures are 71.0 / 77.6 / 62.8 deg and 9.91 MHz.

## D13. The skewed decision bench reported nothing after its first transient
- Seen: the decision bench, rewritten to run one transient for each phase skew, printed "RHS
  invalid" and read OUT as constant in every case after the first skew.
- Cause: ngspice starts a new plot with each analysis, so vectors made after the DC sweep (the
  supply value, the running totals) were not visible after the next transient, and the altered
  pulse sources got no amplitude.
- Fix: values that cross analyses are kept in control variables (set) and the figures are
  printed from a plot of their own.

## D14. The first model ran 25% fast
- Seen: the first fit took GM1 as the pairs' gm and gave the first stage no pole of its own: the
  model's unity-gain frequency was 16.4 MHz at tt against the transistors' 13.2 MHz (a linear
  solution of the fitted equations, while the model bench was being written).
- Cause: the summing stage passes 0.96 of the pairs' signal current to NC and ND at 10 kHz and
  lags it by 11 deg at 10 MHz (its folding nodes and mirrors), which the pairs' own gm does not
  see.
- Fix: the summing stage's bench feeds the pairs' signal currents into the folding nodes and reads
  the current into NC and ND at 10 kHz and 10 MHz, which gives GM1 and FP1. The model bench then
  gives 10.5 / 8.5 / 12.1% (model run of the sign-off, extracted). The rest comes from NC and ND
  not moving together at the crossover (0.73 and 0.45 of OUT's swing at 13 MHz, tt, in a
  variant of the openloop deck that reads NC and ND, extracted, not kept), which a model with
  one node at the summing stage's output cannot show.

## D15. The drift bench measured the last code on trial
- Seen: the first drift bench reported trimmed offsets up to 0.58 mV at 27 C, where the trim
  bench gave at most 0.20 mV for the same samples and the same codes.
- Cause: the control block set the code lines at the start of each decision, so after the last
  decision the lines still held the code on trial; when bit 0 was cleared, the held code was one
  step high.
- Fix: an eighth pass puts the final code on the lines before the code is held. The offsets then
  equal the trim bench's (0.180 mV in both for sample 12).

## D16. The model at its own time step was too slow for the logic bench
- Seen: at 0.1 ns the model costs about 8.7 us of Icarus time a step, so one search of 100 us
  took 9 s and the logic bench's 285 searches over 40 minutes.
- Cause: Icarus interprets every real operation of the model's step; inlining the model's
  functions did not make it faster.
- Fix: the logic bench runs the model at a 2 ns step, below the explicit step's stability limit
  (the follower's fastest time constant is 2.4 ns), and runs two boundary cases at the model's
  own 0.1 ns beside it, comparing OUT at every clock edge within 1 mV (0.23 mV worst). The model
  keeps 0.1 ns for its own figures. Its own step is now 0.2 ns, still under a tenth of the fastest
  time constant at every corner (2.46 ns at ff_hot): the model bench takes about a third less CPU
  time and the logic bench a sixth less (0.20 mV worst between the two steps).

## D17. The PMOS pair still conducted at the high tap at ff_hot
- Seen: a common-mode sweep of the follower at ff, 1.9 V, 85 C (schematic, operating points)
  left the PMOS tail with 43% of its current at VDD - 0.15 V and 13% at VDD - 0.05 V, where the
  full-range search needs the NMOS pair alone. At tt it was 1.5%.
- Cause: the lvt PMOS input devices need only about 0.12 V of V_SG at ff, 85 C, and the wide tail
  keeps passing current in triode with 35 mV across it, so the pair turns off only at the rail.
- Fix: the current switch MPSW (input_pairs, lvt W/L 44/1, gate on VCP) takes the tail's current
  once TP reaches VCP plus its V_SG, about FA's level. The PMOS pair then carries 0.2% at the
  high tap at ff_hot (gating bench). DP copies the switch in each bit (MW), and DM's PMOS gating
  device has its source on FA, the same level. The switch also takes a fifth of the PMOS tail at
  VDD/2 at ss_cold, where the clamp sits 0.14 V above VDD/2.

## D18. One switch size for every bit made DM's mid-scale step non-monotonic at ss_cold
- Seen: dac bench at ss_cold: 0.97 mV at code 63 and 0.29 mV at code 64 (step_mid 0.68 mV).
- Cause: every bit's steering switch was W/L 0.42/0.35, so bit 6 (64 units, 2.8 uA) dropped about
  40 mV more than bit 0. That lowered the source of bit 6's PMOS gating device, which at ss_cold
  sits near its turn-off at VDD/2, and bit 6 lost part of its current.
- Fix: DM's PMOS gating is one device a side above small switches (one finger a bit), with its
  source on FA or FB, so no bit's switch drop reaches it. A first fix, switches with the bit's
  2^k fingers, gave 0.37 / 0.88 / 1.28 mV at codes 63 / 64 / 65 but loaded the folding nodes with
  53 um of switch on each and took the phase margin at ff_hot to 54.1 deg (D22).

## D19. DN's tail copies of minimum width had no operating point at ss, -40 C
- Seen: the DN block alone (nfet_01v8 W 0.42 L 20 in threes) gave NaN node voltages at ss,
  -40 C, and every operating point of the amplifier failed there.
- Cause: the kit's model of that size at that corner is not usable (a negative Pclm is reported
  for W 0.42 L 20 devices at ss).
- Fix: W 0.5 a unit (which also sets DN's step, 0.23 mV at the high tap); every corner converges.

## D20. A correction turning off kicked VBN by 48 mV
- Seen: fullrange bench at tt, 8 samples: the follower's error 2 us after a step from VDD/2 to
  0.15 V reached 0.77 mV and decayed over about 5 us. VBN fell from 0.676 to 0.629 V after the
  step and recovered as slowly.
- Cause: DN's and DM's tail copies (three long devices in series, 30 to 90 pF of gate) sat on VBN.
  When a correction turns off, its tail copies leave saturation and their channels pass charge to
  the gate line, which the bias cell's 2 uA unit recharges only in microseconds. Every tail and
  mirror on VBN moved with it.
- Fix: DN's and DM's tail copies take their gates from lines of their own, VBND and VBNM, each a
  diode of MB1's current density on 10 uA. The same bench then gave at most 0.21 mV 2 us after
  any step at tt.

## D21. The half steps' lvt switches leaked at ff_hot
- Seen: with its pair off, DN's whole current read -4% of its value at VDD/2 at ff_hot (first
  gating sweep, a scratch deck): current flowed the wrong way. After that was mended, the
  fullrange bench at ff_hot still ended 0.21 to 0.63 mV off at VDD/2 and 0.35 to 0.71 mV off at
  VDD - 0.15 V (8 samples), while the decision bench made no wrong decision there.
- Cause: the off half-step switch to VDD (pfet_01v8_lvt W/L 0.42/0.35) leaked about 0.1 uA at
  ff, 85 C into the bit's node, and through the on switch into FB. Then, in each compare, the
  dumped half step's node sits at VDD and the off lvt switch to IA leaked the same 0.1 uA into FB:
  the compare's half step was about three units instead of one (the model fit read 1.48 steps
  at ff_hot), so every decision of DN and DM was biased by about a step.
- Fix: both half-step switches are standard-Vt devices of L 0.5 (pfet_01v8 for DN and DM,
  nfet_01v8 for DP). The gating bench reads 0.17% of DN's current at the low tap at ff_hot, and
  the fullrange bench at ff_hot gives at most 0.18 mV at the three levels.

## D22. Switches scaled with their bits took the phase margin under the limit
- Seen: the characteristics run (signoff run, three core blocks extracted) gave a phase margin
  of 54.1 deg at ff_hot, against 62.8 deg before the three DACs and the 55 deg limit.
- Cause: with 2^k fingers on each bit's switches (D18's first fix), each folding node carried 53
  um of switch from each DAC, which lowered the folding nodes' pole.
- Fix: one finger a switch again, and DM's PMOS gating one device a side (D18): 58.3 deg at
  ff_hot (openloop, signoff sim, extracted blocks). The margin row at 58 deg holds, with little
  to spare.

## D23. KLU made the decision bench crawl at ss_cold
- Seen: the decision bench at ss_cold had not finished one 208 us transient in 15 minutes, where
  tt and ff_hot finished all four in a few minutes; the clean-clone run timed out on it.
- Cause: ngspice's KLU solver, set for the whole configuration to save time: 26 us of the same
  deck at ss_cold took 7.7 s of CPU with the default solver and more than 150 s with KLU.
- Fix: the default solver again. The trim and fullrange runs take about a quarter longer.

## D24. Tails with unlike finger widths tracked each other badly over the corners
- Seen: with the slices in place (first sizes), the NMOS tail over the PMOS tail read 1.19 at tt,
  1.30 at ss_cold and 1.10 at ff_hot (operating points of the follower at VDD/2, schematic), so no
  single unit of the ungated DAC could match both slices' units at every corner.
- Cause: MNT had fingers of 7 um and MPT of 22.4 um against their bias diodes' 2 um (MB1) and
  12 um (MB3); each corner moved the narrow and the wide devices' thresholds differently.
- Fix: each tail is whole fingers of its bias diode (MNT 8 x 2 um, MPT 8 x 12 um): 1.03 / 1.04 /
  1.01. The ungated DAC's reference MDAC is one such 12 um finger made long (W/L 12/12): its
  current goes 0.74 and 1.36 of tt at ss_cold and ff_hot, as the tails do, where the first W/L
  0.9/2 went 0.86 and 1.23.

## D25. The PMOS divider fell into triode at ff, 85 C and shorted GA to GB
- Seen: openloop at ff_hot, schematic: 68.3 dB and 57.0 deg with the PMOS divider at W/L 1/8 a
  unit (69.7 dB and 48.2 deg at W/L 1/4), against 77.7 dB and 58.3 deg of the first build.
- Cause: with its gates on VSS and its bodies on their sources, the divider's DTP sits one lvt
  V_SG above VSS: 0.40 V at ff_hot, only 0.07 V above GA and GB. In triode the divider's bits
  tie GA and GB together through their switches, which costs the folding nodes' differential
  impedance.
- Fix: units at W/L 1/32 (W 0.5, L 16), eight times the current density: DTP 0.19 V above GA at
  the low tap at ff_hot; 70.6 dB and 61.0 deg there. The price is the PMOS slice's own V_SD at
  the low end of the input range (D27).
- Still short at the crossing corner ff, 85 C, 1.7 V: 69.76 dB (openloop of the crossing
  configuration, schematic, commit bdaac10). Tried, not landed: the divider's gates 50 and 100 mV
  above VSS (a source in the netlist, scratch runs): 70.13 and 70.33 dB there, but with 100 mV
  gating_p went to 0.59 / 0.71 and dm_leak to 0.69 / 1.32 at tt / ss_cold (against 0.30 / 0.38
  and 0.24 / 0.77), since DTP rises into the PMOS slice's V_SD. Listed in signoff/pending
  (crossings).

## D26. The grown tails moved the output's quiescent current over the input range
- Seen: iq_cm_ratio 1.294 at ff_hot (float bench, schematic) with the tails grown for the slices,
  against 1.217 before and the 1.25 row.
- Cause: each tail reaches the folding nodes only where its pair conducts, and the tails grew by
  a fifth (P4).
- Fix: the floating-source stacks at 1.3 times their current (MFPS W 5.2, MFNS W 31.2; the block's
  devices unchanged): 1.163 / 1.117 / 1.241. The floating_sources configuration's window follows
  the new budget (10.4 uA at tt).

## D27. The PMOS slice's share falls at the low end of the input range
- Seen: gating bench, schematic: the PMOS slice takes 0.14 of its tail at 0.05 V and 0.20 at VDD/2
  at tt (0.11 to 0.17 at ss_cold), so its code step tracks the pair's conduction within 0.30 only
  (row gating_p, 0.12); its unit at the low tap is 0.85 of the ungated DAC's at tt and 0.65 at
  ss_cold, and DM's leak at the low tap (dmleak bench) is 0.21 / 0.84 / 0.03 of its effect at
  VDD/2.
- Cause: the slice's drains sit at DTP, one lvt V_SG above VSS (0.49 to 0.72 V), while the pair's
  drains sit at GA and GB (0.21 to 0.33 V): near 0.15 V at the input the slice has 0.14 V across
  it against the pair's 0.5 V, and drain-induced barrier lowering in L 0.5 devices in weak
  inversion makes the share follow that difference, most at -40 C.
- Tried: the divider at W/L 1/4 and 1/8 (DTP lower: gating_p 0.10 and 0.12 at tt, 0.22 at
  ss_cold, but D25 at ff_hot); the slices at L 2 (W scaled): the share went to 0.03 for PMOS and
  0.28 to 0.40 for NMOS, because the lvt threshold depends strongly on length, and followed the
  corners, so the slices keep the pairs' length. Listed in signoff/pending with the full-range
  rows that follow from it.

## D28. A looser truncation tolerance lost the flip-flop's state again
- Seen: ngspice cuts the truncation tolerance to 1 whenever XSPICE devices are in the deck (the
  search logic's d_cosim and bridges), so every whole-IP transient took about 150 time points at
  each 5 us clock or phase edge. With `set xtrtol=7` (the analog default) and a 200 ns step limit,
  the trim bench ended at code 0 with 29 to 35 mV left on 4 of 48 runs (tt sample 3, ff_hot
  samples 2, 3 and 16) and the fullrange bench at 14.4 mV on tt sample 3, the runaway of D6; the
  decision and decision_taps benches still read 0 wrong decisions at every corner.
- Cause: as in D6, the kit flip-flop's latches settle within one time step of a clock edge; a
  looser truncation tolerance gives them longer steps there. tt sample 3 rerun alone: code 0 with
  xtrtol 7 at either step limit (50 or 200 ns); the right code with xtrtol 1 or 3.
- Fix: `set xtrtol=3` ([spice] init in signoff/kohl_rail.toml) and a 200 ns step limit on the
  transients that read codes or settled errors (trim, fullrange, decision, decision_taps, system,
  gain2). Against the earlier settings, on the same seeds: the 48 trim runs at tt, ss_cold and
  ff_hot end on the same codes (every figure within 0.2 uV), the 8 fullrange runs at tt within
  1.5 uV, decision and decision_taps 0 wrong at every corner. One trim run at ss_cold takes 25 s of
  CPU against 34 s, one fullrange run at tt 71 s against 95 s (the runs' own decks, drawn blocks
  extracted). A solver
  change is proven on the trim and fullrange benches at every corner, not on the decision benches
  alone, which did not see this one.

## D29. The trim step over its limit at ss, 85 C, 1.7 V
- Seen: the crossing corners on the second design (doc/crossings.md, commit e6a3f9c, schematic):
  dac_step 0.490 mV at ss, 85 C, 1.7 V against the 0.48 mV row; 0.404 / 0.382 / 0.442 mV at tt,
  ss_cold and ff_hot.
- Cause: the ungated DAC's unit grew to 24 nA at tt (P1, the range at ss_cold), and its step at
  the input rises where gm falls: hot, slow and at the lowest supply.
- Fix: MDAC at W/L 12/12.5 (the finger width kept, so the unit still follows the tails): 23.2 nA
  at tt, 16.9 nA at ss_cold and 31.7 nA at ff_hot (MDAC's current over 11, gating bench in the
  clean-clone run of bc5e194, schematic). dac bench, drawn blocks extracted, `signoff sim` and the
  clean-clone run alike: step 0.388 / 0.367 / 0.424 mV and
  range 25.0 / 21.8 / 29.2 mV at tt, ss_cold and ff_hot; 0.471 mV at ss, 85 C, 1.7 V and a range
  of 21.5 mV at ff, -40 C, 1.9 V (the crossing configuration's dac bench at those two corners,
  schematic).

## D30. Every operating point of the whole IP takes gmin stepping
- Seen: in every DC deck of the whole IP (sweep, gating, drift, dmleak, float, follower and the
  decision benches' balances), each `op` and each point of each DC sweep fails ngspice's direct
  Newton iteration and is found by dynamic gmin stepping: about 430 iterations a point, 120 such
  solves (49,700 iterations, 93 s) in one sweep run at tt. Direct Newton fails even from the
  previous sweep point 10 uV away, and with reltol 1e-2 and vntol 1 mV, 500 iterations, KLU,
  other pivot tolerances, bypass off, rshunt 1 GOhm or gmin 1e-10; started from the solution itself
  (every node set by .nodeset) it converges in 35 iterations.
- Cause: not found. Cut-down decks (schematic or extracted cells alike) converge point to point
  with the bias cell alone, with the pairs into fixed folding-node voltages, and with the summing
  stage, floating sources and output stage fed from fixed sources; they fail as soon as the PMOS
  pair's drains feed GA and GB of the summing stage (the NMOS pair alone into FA and FB
  converges). The solutions themselves are smooth from point to point.
- Done: `.option noopiter` in those decks, so that each solve goes to gmin stepping without the
  failed direct try: the sweep deck at tt without mismatch (`signoff sim ... sweep --samples 0`,
  its deck rerun both ways) took 54 s of CPU against 72 s with the same codes and figures to
  1e-8, and drift's tt sample 2 34 s against 40 s with the same figures. On the same seeds, the
  tt runs of sweep, drift, dmleak, follower, decision, decision_taps, gating and float gave the
  same figures to 3e-8 with it as without (drawn blocks extracted; gating and float on the
  schematic). The failed first try of
  each DC-sweep point (100 iterations) stays, since ngspice has no option to skip it.

## D31. The search after a power-up ended on wrong codes at ss_cold
- Seen: the trim bench run after a power-up (VDD from 0 in 1 us, RST_N 20 us after VDD reaches
  95% and 200 ns before a CLK fall, FULL low, rated load) ended 5 of 16 samples at ss_cold on
  codes 31 and 96 with 5.22 to 8.35 mV left, SAT low; tt and ff_hot held at 0.194 and 0.218 mV
  (`signoff sim signoff/kohl_rail.toml trim`, drawn blocks extracted, on the circuit of c9d6560).
  The trim bench had started from the operating point with the supply on, and the system bench,
  which powers up, has no mismatch, so neither saw it.
- Cause: the ungated DAC's reference node NG carries the gates of its 255 units and of MR, about
  5,300 um2 of gate or 25 pF, and only IREF (185 / 255 / 349 nA at ss_cold / tt / ff_hot) charges
  it: 40 to 90 us. At the first compare (30 us after VDD reached 95%) NG was 114 to 163 mV
  below its final level at ss_cold, 44 to 82 mV at tt and 10 to 24 mV at ff_hot (figure
  ref_settle_mv of the same runs), so the second decision, the first that the DAC's scale moves,
  saw a DAC of a fraction of its weight, and a successive-approximation search cannot undo a
  wrong decision.
- Fix: a start-up circuit for NG in trim_dac, and a reference twice as strong. MKR, a copy of
  MDAC, is compared with MKS, 14 units on NG: while NG carries less than 11/14 of its final
  current, KX is high and MKN passes MKP's current (about 1 uA, from VBP) into NG. Past that
  level MKS pulls KX to about 60 mV and MKN turns off. The trip is the ratio of two mirrors alike,
  so it stays below the final current at every corner and with mismatch: 0.81 to 0.86 of it, KX
  at 53 to 73 mV and MKN under 6 aA over 12 samples a corner (a scratch deck of the bias cell
  and trim_dac alone, not kept). A second reference of 11 units (MR2, with its cascode MCR2) fed
  by a second MDAC (MDAC2) doubles the reference current, so NG's small-signal time constant, its
  capacitance over the reference's gm, fell from about 6 us to 3 us at ss_cold with the unit
  unchanged. Repeated devices, not MDAC and MR with twice the fingers: the kit's model gives a
  finger of a 2-finger pfet 0.12% less current and one of a 22-finger nfet 0.27% less than alone,
  which moved the unit by about 0.15% and DM's leak at ff_hot from 0.052 to 0.056 (the clean-clone
  run of d795593). Attempts, in that scratch deck (1 us ramp unless said), read
  as the DAC's current error from 35 us after VDD reached 95% on:
  1. A kick of about 4 uA (MKP W/L 24/2, MKN W/L 1/0.5) tripping at 0.79 of the final current
     (MKR W 6 L 12.5 against 7 units): NG overshot by 84 / 137 / 311% of its current at ss_cold /
     tt / ff_hot and was still 0.38% high at ss_cold. Not landed.
  2. MKP at W/L 6/2 (about 1 uA), MKR a whole MDAC against 14 units, MKN at W/L 0.42/0.5:
     overshoot under 9%, error at most 0.04% with a 1 us ramp and 0.08% with 100 us. On the
     whole IP (`signoff sim signoff/kohl_rail.toml trim` with the ramps and clock phases of
     `make powerup`, 8 samples a corner) every search held, but NG was still 0.07 to 0.13 mV
     off at the first compare after a 100 us ramp at ss_cold: the bias's VBP lags the supply
     during a slow ramp, and NG kept the lag with a 6 us time constant. Not landed.
  3. Attempt 2 with the reference doubled: 0.012% at the first compare after a 100 us ramp at
     ss_cold in the scratch deck. Landed.
- Result: `make powerup` (signoff/powerup/kohl_rail_powerup.toml, doc/powerup.md: ramps of 1, 10
  and 100 us, RST_N 200 ns before a CLK fall or 2 ns after a CLK rise, 8 samples a corner, drawn
  blocks extracted) ends every sample on the same code at every ramp and phase, at most 0.227 mV,
  with NG within 0.004 mV of its final level at the first compare.
- The bench: with CLK driven through a kit clkbuf_2 ahead of the IP's own, 2 of 48 runs (tt
  sample 9, ff_hot sample 16) lost the decision flip-flop's state at a CLK fall, the artifact of
  D6 and D28, and ended on codes 8 and 0; they decided right with xtrtol 1 or without that
  buffer, so the trim bench drives CLK through 1 kOhm as the other whole-IP benches do. In attempt
  2's matrix at xtrtol 3, 4 of 144 runs (all with the 10 us ramp) lost the state in the same way
  and decided right at xtrtol 1 (three of them rerun), so signoff/powerup runs at xtrtol 1. In
  each case the flip-flop's D input, the decision inverter's output, sits near mid-rail through
  the preset while the master latch opens at the CLK fall; CI keeps xtrtol 3 for its cost (D28),
  with every trim run at its own ramp and phase deciding right.

## Margins read from the operating points
Each block's operating point was read at tt, ss_cold and ff_hot with a device-by-device dump of
the follower at VDD/2 (a scratch deck, not kept). Every device of the signal path and the bias
carries microamps; the start-up devices MS1 (off, 0.1 fA to 4 pA) and MS2 (in triode, holding SU
low) are as designed. Two margins are thin:
- At ss_cold, VPF sits about 0.10 V above VSS, so the stack's sink MFPS has 0.10 V across it
  against a V_DSAT of 0.09 V, and the stack carries about 5% less than its two units. The float
  rows hold (share 0.44).
- At ff_hot, NC sits about 0.2 V below FB, so the cascode MP8 has little more than its V_DSAT
  (0.11 V). This is why the summing stage's output resistance is lowest at ff_hot (2.7 MOhm
  against 5.3 at tt).

The slices, their dividers, the ungated DAC and the current switch were read at tt, ss_cold and
ff_hot by a device-by-device operating point of the follower at VDD/2 with the mid-scale codes (a
scratch deck on the schematic of the final sizes, not kept) and over the whole common mode by the
gating bench. Each divider bit carries its 2^k units: the NMOS divider 22 / 14 / 33 nA a unit and
the PMOS divider 24 / 13 / 39 nA a unit at VDD/2 (tt / ss_cold / ff_hot), each half unit half of
that; the slice devices carry 1.4 / 0.92 / 2.0 uA (NMOS) and 1.6 / 0.91 / 2.4 uA (PMOS) each, the
pairs' devices 6.1 / 4.4 / 8.3 uA. Every unit of the ungated DAC, its cascode and its on switch
carry the same current (24 / 16 / 35 nA a unit, 3.1 / 2.3 / 4.2 uA for bit 7); the off switches
carry fA to 50 pA, as they should. MPSW carries 21 nA at VDD/2 at tt and 0.56 uA at ss_cold (the
PMOS tail loses a few % there, D17). Two margins are thin: the PMOS slice's V_SD at the low tap
(0.14 V, D27) and the PMOS divider's at ff_hot (0.19 V at the low tap, D25).

The ungated DAC's reference and its start-up circuit were read at tt, ss_cold and ff_hot by an
operating point of the follower at VDD/2 with the mid-scale codes (a scratch deck on the
amplifier with the three drawn blocks extracted, not kept). MR carries 510 / 371 / 697 nA
(23 / 17 / 32 nA a unit) and MKR 267 / 199 / 361 nA, all of which MKS sinks with KX at 62 / 56 /
71 mV. MKN's gate sits 0.52 / 0.57 / 0.48 V below its source NG, so it carries under 3 aA, and
MKP, whose drain KS then sits at VDD, carries about 2 pA: both are start-up devices and off in
use, as designed. MR's gm over its current is 19 / 23 / 16 per volt, so 1 mV on NG moves the
DAC's current by 1.9 / 2.3 / 1.6%.
