# kohl_rail: review table

The design review's findings R1 to R9 (the review of the plan), each with the bench or run that
covers it in this project and its status. Figures from `signoff run signoff/kohl_rail.toml` on
2026-12-24, on the schematic (no layout yet).

| # | finding | covered by | status |
|---|---|---|---|
| R1 | Miller plates must never sit on a dead VMID | no switch anywhere in output_stage's Miller branches (CC1/RZ1, CC2/RZ2 tie NC/ND to OUT); the system bench runs the follower and a 0.5 V step after the search with TRIM low | met: system error 0.25 to 0.33 mV at the three corners after the search; openloop phase margin 57.1 deg worst (tt) |
| R2 | a sign comparator makes the SAR truncate | the half-step unit is dumped in compare (DAC H = COMPAREB), so each compare tests code - 1/2 (design-notes D5); trim bench, 16 samples at each corner | met: trimmed offset 0.27 mV worst of 48 (ff_hot); the logic bench over sub-step offsets is not built yet |
| R3 | the flip-flop's trip point biases every decision | auto-zeroed kit inverter and second kit inverter in trim_switches; decision bench: +/-0.1 and +/-0.05 mV from each rail | met: 0 wrong of 8 at each corner; smallest move 14 mV (ss_cold). Not covered: the gap between PRESET falling and COMPARE rising is the bridges' 0.5 to 1 ns here; a scratch run with a 5 ns gap lost most of the move at ff_hot, so a gate-level gap needs a bench of its own |
| R4 | phase margin budget counted one pole | openloop bench at every corner | met on the schematic: 57.1 deg (tt) and 57.2 (ff_hot), 65.8 (ss_cold); ugf 9.07 MHz at ss_cold. The margin over 55 deg is small, and the extracted layout is not done |
| R5 | stacks and PMOS pair lack headroom at ss_cold | lvt PMOS pair, output PMOS and P stack with bodies on sources; openloop and follower benches at ss_cold | met: gain 82.4 dB and follower error 1.20 mV at ss_cold. Both pairs' gm are not printed by a bench yet |
| R6 | switches near VDD/2 barely conduct at ss_cold | lvt transmission gates (trim_switches); openloop bench through the whole core, switches included | met: ugf 9.07 MHz through the switches at ss_cold; the leaf's worst pole is 252 MHz at mid-rail, ss_cold (a leaf deck run while designing, not a sign-off bench) |
| R7 | trim step and range built on the wrong gm | DAC reference from the bias's PMOS unit (tracks the tails); dac bench at every corner; SAT printed by the trim and system benches | range met (23.4 mV worst, ss_cold); step **missed** at ff_hot: 0.508 mV against 0.48 (0.434 tt, 0.366 ss_cold); listed in signoff/pending |
| R8 | nothing orders power-up, bias and search | system bench releases RST_N 20 us after VDD reaches 95%; startup bench at 1 us and 100 us ramps with RST_N low | met: search 80.3 us, start-up 0.07 us worst; the 20 us rule is to go in the datasheet, which is not written yet |
| R9 | CI time of the mismatch searches | unit sources repeated, one steering pair a bit; only needed nodes saved | the 48 search runs and all other benches took 321 s of the spec check on 8 cores; one search run takes about 40 s with 8 running at once, over the 30 s budget (Gear integration with reltol 1e-4, design-notes D6) |
