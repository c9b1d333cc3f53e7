# Serpa: rows run outside CI

Seven project rows are held in long/serpa_long.toml and run by `make long`, not by CI, to keep CI
within its CPU budget. They are the code-change rows, whose bench is a 10.4 us transient of the
whole macro at each corner, the first pulse after the longest idle (two rows), the 8-leg line's
settling on the bias bench, and the two rows over ten fixed-seed mismatch samples at the slow and
fast corners.

The code-change bench sends data 1010 at M = 2 (3 Mb/s) with code 15 and changes the code between
ones: 7 to 8, 8 to 7, 7 to 15, 0 to 15, 1 to 14 and 14 to 1. Each change is presented after the
strobe of a one and applied as that one's burst ends, where arm falls, so the lines hold two REF
periods unarmed before the next one. The first pulse at the new code is compared with the next one
at the same code, two bits later.

## 1. Results

`make long` has not been run on these rows since they moved here. Each of the five that have a
figure was met while it still stood in signoff/serpa.toml, on the extracted array: the first-pulse
rows in the clean-clone CI run of commit 9b9fa9c, and the bias and mismatch rows in
`signoff run signoff/serpa.toml` at commit bd8ff7e. Both commits have this design's circuits, and
the first, pulse, swing and bias benches of commit 9b50991.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| first_pulse_error, worst of the two rails | <= 0.1 dB | 0.0056 dB | 0.0147 dB | 0.0035 dB | met |
| first_pulse_swing | <= 0.87 V | | | 0.851 V | met |
| group_line_settle | <= 150 ns | 56.3 ns | 12.2 ns | 43.7 ns | met |
| pout_code15_mismatch_slow, worst of ten samples | >= -2 dBm | | -1.37 dBm (-20 C), -1.33 dBm (85 C) | | met |
| swing_mismatch_fast_hot, worst of ten samples | <= 0.87 V | | | 0.863 V | met |
| code_change_power | <= 0.1 dB | | | | not run with data 1010 |
| code_change_width | 158.3 to 175.0 ns | | | | not run with data 1010 |

With data 1010 the code-change rows have not been run yet, and signoff/pending lists them. The last
run of the bench, with all ones at M = 2 before arming (make long at commit b7ae1bf), met both rows:
0.0058 dB at worst and widths of 167.40 to 167.99 ns.
