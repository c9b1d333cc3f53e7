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

From `make long` on commit 82801cf (2026-12-25, six runs, 10.4 minutes of wall time and 52.7
CPU-minutes on 8 cores), with every block simulated extracted. Error is the first pulse's power
less the next pulse's; width is the first pulse's envelope width.

| Change | tt error, width | slow_cold error, width | fast_hot error, width |
|---|---|---|---|
| 7 to 8 | +0.0057 dB, 167.47 ns | -0.0022 dB, 167.44 ns | -0.0055 dB, 167.71 ns |
| 8 to 7 | -0.0065 dB, 166.83 ns | -0.0000 dB, 167.18 ns | +0.0025 dB, 167.25 ns |
| 7 to 15 | -0.0046 dB, 168.04 ns | -0.0029 dB, 166.56 ns | -0.0000 dB, 167.78 ns |
| 0 to 15 | -0.0075 dB, 167.92 ns | -0.0050 dB, 166.56 ns | -0.0052 dB, 167.82 ns |
| 1 to 14 | -0.0055 dB, 168.05 ns | -0.0034 dB, 166.52 ns | -0.0042 dB, 167.76 ns |
| 14 to 1 | +0.0047 dB, 167.63 ns | -0.0024 dB, 167.43 ns | +0.0132 dB, 167.79 ns |

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| code_change_power | <= 0.1 dB | 0.0132 dB (fast_hot, 14 to 1) | met |
| code_change_width | 158.3 to 175.0 ns | 168.05 ns (tt, 1 to 14); 166.52 to 168.05 ns | met |

Before the bench was split, its one 10.42 us run at a 20 ps step ceiling read the same changes
within 0.0098 dB and 0.09 ns at tt and slow_cold (design runs codechg_tt_long and
codechg_slow_cold_long, doc/failures.md, section 5).
