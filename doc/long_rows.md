# Serpa: rows run outside CI

Two project rows are held in long/serpa_long.toml and run by `make long`, not by CI: the
code-change rows. Their bench costs 2500 to 3450 CPU-seconds over the three corners (two runs a
corner), which CI's budget of 200 CPU-minutes has no room for (README.md, section 2).

The code-change bench sends data 1010 at M = 2 (3 Mb/s) and changes the code between ones: 7 to 8,
8 to 7 and 7 to 15 in part 1, 0 to 15, 1 to 14 and 14 to 1 in part 2, which opens with a burst at
code 15 so that 0 to 15 meets the lines as code 15 left them. Each change is presented after the
strobe of a one and applied as that one's burst ends, where arm falls, so the lines hold two REF
periods unarmed before the next one. The first pulse at the new code is compared with the next one
at the same code, two bits later.

## 1. Results

From `make long` on commit 84a9504 (2026-12-24, six runs, 11.5 minutes of wall time and 57.3
CPU-minutes on 8 cores), which read every figure as `make long` on faac1e6 did (8.4 minutes and
41.7 CPU-minutes there, on the same machine earlier in the day). Error is the first pulse's power less the next pulse's; width is the first
pulse's envelope width.

| Change | tt error, width | slow_cold error, width | fast_hot error, width |
|---|---|---|---|
| 7 to 8 | +0.0052 dB, 167.46 ns | -0.0038 dB, 167.23 ns | +0.0027 dB, 167.59 ns |
| 8 to 7 | +0.0005 dB, 166.99 ns | +0.0038 dB, 166.24 ns | +0.0042 dB, 167.26 ns |
| 7 to 15 | +0.0005 dB, 168.09 ns | -0.0035 dB, 167.27 ns | -0.0034 dB, 167.76 ns |
| 0 to 15 | -0.0018 dB, 168.09 ns | -0.0094 dB, 167.26 ns | -0.0069 dB, 167.76 ns |
| 1 to 14 | +0.0008 dB, 167.94 ns | -0.0073 dB, 167.27 ns | -0.0078 dB, 167.78 ns |
| 14 to 1 | +0.0024 dB, 167.45 ns | +0.0103 dB, 167.24 ns | -0.0010 dB, 167.66 ns |

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| code_change_power | <= 0.1 dB | 0.0103 dB (slow_cold, 14 to 1) | met |
| code_change_width | 158.3 to 175.0 ns | 168.09 ns (tt, 0 to 15) | met |

Before the bench was split, its one 10.42 us run at a 20 ps step ceiling read the same changes
within 0.0098 dB and 0.09 ns at tt and slow_cold (design runs codechg_tt_long and
codechg_slow_cold_long, doc/failures.md, section 5).
