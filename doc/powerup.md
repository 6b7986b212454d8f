# kohl_rail: the trim after a power-up, at each ramp and clock phase

Run: `make powerup` (signoff run signoff/powerup/kohl_rail_powerup.toml) on 2026-12-26,
commit fbdc8f4, input_pairs, summing_stage and floating_sources extracted,
the other blocks from their schematics, 8 samples a corner. tramp is VDD's ramp from 0, lead the
time from RST_N's rise to the next CLK fall. Each value by run is in doc/powerup.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| \|input offset\| at VDD/2 after the search that follows a power-up: VDD from 0 in tramp, RST_N 20 us after VDD reaches 95% and lead before a CLK fall (4.998 us: 2 ns after a CLK rise) | at most 0.6 | 0.22727 | mV | ff_hot lead=200n tramp=1u sample 7 | 0.0083344 | 0.22727 | met on the schematic |
| \|NG at the first compare - NG at the end of the search\|, NG being the ungated DAC's reference | at most 0.1 | 0.0039 | mV | ss_cold lead=200n tramp=1u sample 1 | 0 | 0.0039 | met on the schematic |
