# kohl_rail at the crossing corners

Run: `make crossings` (signoff run signoff/crossings/kohl_rail_crossings.toml) on 2026-12-25,
commit 4434e5d, schematic netlists. Corners: sf and fs at 1.8 V, 27 C;
ss at 85 C, 1.7 V; ff at -40 C, 1.9 V; ff at 85 C, 1.7 V; ss at -40 C, 1.7 V with res and cap low;
ff at 85 C, 1.9 V with res and cap high. Each value by corner is in doc/crossings.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, full load, VDD/2 | at least 70 | 76.369 | dB | ff_hot_1v7 | 76.369 | 82.206 | met on the schematic |
| unity-gain frequency of the loop gain | at least 8 | 11.087 | MHz | ff_hot_rc_high | 11.087 | 16.661 | met on the schematic |
| F2: phase margin on the schematic at every crossing | at least 60 | 65.279 | deg | ss_cold_rc_low | 65.279 | 82.438 | met on the schematic |
| largest \|OUT - IN\| of the follower, IN from 0.15 V to VDD - 0.15 V | at most 5 | 0.98286 | mV | ss_hot_1v7 | 0.86571 | 0.98286 | met on the schematic |
| trim step referred to the input at mid-scale | at most 0.48 | 0.45762 | mV | ff_hot_1v7 | 0.35069 | 0.45762 | met on the schematic |
| the smaller end of the trim range referred to the input | at least 20 | 22.438 | mV | ss_cold_rc_low | 22.438 | 29.383 | met on the schematic |
| output quiescent current over the input range, largest over smallest | at most 1.25 | 1.1961 |  | ss_hot_1v7 | 1.1386 | 1.1961 | met on the schematic |
| the smaller of M15 and M16 over their sum at VDD/2 | at least 0.25 | 0.36372 |  | ss_cold_rc_low | 0.36372 | 0.49337 | met on the schematic |
| \|input offset\| at VDD/2 after the on-chip search, every mismatch sample | at most 0.6 | 0.22316 | mV | sf sample 16 | 0.010691 | 0.22316 | met on the schematic |
