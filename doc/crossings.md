# kohl_rail at the crossing corners

Run: `make crossings` (signoff run signoff/crossings/kohl_rail_crossings.toml) on 2026-12-25,
commit e6a3f9c, schematic netlists. Corners: sf and fs at 1.8 V, 27 C;
ss at 85 C, 1.7 V; ff at -40 C, 1.9 V; ff at 85 C, 1.7 V; ss at -40 C, 1.7 V with res and cap low;
ff at 85 C, 1.9 V with res and cap high. Each value by corner is in doc/crossings.csv.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain, full load, VDD/2 | at least 70 | 69.726 | dB | ff_hot_1v7 | 69.726 | 78.674 | missed on the schematic |
| unity-gain frequency of the loop gain | at least 8 | 10.508 | MHz | ff_hot_rc_high | 10.508 | 15.129 | met on the schematic |
| F2: phase margin on the schematic at every crossing | at least 60 | 63.991 | deg | ss_cold_rc_low | 63.991 | 79.173 | met on the schematic |
| largest \|OUT - IN\| of the follower, IN from 0.15 V to VDD - 0.15 V | at most 5 | 1.135 | mV | ss_hot_1v7 | 0.64961 | 1.135 | met on the schematic |
| trim step referred to the input at mid-scale | at most 0.48 | 0.48971 | mV | ss_hot_1v7 | 0.31612 | 0.48971 | missed on the schematic |
| the smaller end of the trim range referred to the input | at least 20 | 22.396 | mV | ff_cold_1v9 | 22.396 | 29.762 | met on the schematic |
| output quiescent current over the input range, largest over smallest | at most 1.25 | 1.2263 |  | ff_hot_rc_high | 1.1391 | 1.2263 | met on the schematic |
| the smaller of M15 and M16 over their sum at VDD/2 | at least 0.25 | 0.32073 |  | ss_cold_rc_low | 0.32073 | 0.48785 | met on the schematic |
| \|input offset\| at VDD/2 after the on-chip search, every mismatch sample | at most 0.6 | 0.2207 | mV | sf sample 7 | 0.0015056 | 0.2207 | met on the schematic |
