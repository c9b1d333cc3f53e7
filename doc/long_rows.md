# Serpa: rows run outside CI

The code-change rows need a 5.7 us transient of the whole macro at each corner, about 25
CPU-minutes each, so they are held in long/serpa_long.toml and run by `make long`, not by CI. The
bench sends code 15 data at M = 2 (3 Mb/s) and changes the code between pulses: 7 to 8, 8 to 7,
7 to 15, 0 to 15, 1 to 14 and 14 to 1. The first pulse after each change is compared with the next
pulse at the same code.

## 1. Results

The figures below come from `signoff run long/serpa_long.toml --only spec -j 3` at commit b7ae1bf
(2026-12-23), on the extracted array. In that run the measurement stopped at slow_cold, where the
RF envelope of one pulse rose before the bit strobe crossed at its pin and the pulse was counted in
the bit before (doc/failures.md, M5). The slow_cold figures are from the same run's waveform,
measured again with the corrected meas/codechg.tcl.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| code_change_power, worst of the six changes | <= 0.1 dB | 0.0004 dB | 0.0058 dB (1 to 14) | 0.0001 dB | met |
| code_change_width, farthest from 166.67 ns | 158.3 to 175.0 ns | 167.99 ns | 167.83 ns | 167.40 ns | met |

Since that run, codechg takes the settings that CI's logic benches share (twice ngspice's reltol in
benches/logic.inc, and trtol kept at 7 in long/serpa_long.toml); it has not been run again with them.

Before the replica was rescaled (design review R10), its 50 uA refilled the group lines too slowly
after 0 to 15 and 1 to 14, and the row read 0.128 dB at slow_cold on the schematic.
