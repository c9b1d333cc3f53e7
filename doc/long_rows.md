# Serpa: rows run outside CI

Five project rows are held in long/serpa_long.toml and run by `make long`, not by CI, to keep CI
within its CPU budget. They are the code-change rows, whose bench is a 10.4 us transient of the
whole macro at each corner, the 8-leg line's settling on the bias bench, and the two rows over ten
fixed-seed mismatch samples at the slow and fast corners.

The code-change bench sends data 1010 at M = 2 (3 Mb/s) with code 15 and changes the code between
ones: 7 to 8, 8 to 7, 7 to 15, 0 to 15, 1 to 14 and 14 to 1. Each change is presented after the
strobe of a one and applied as that one's burst ends, where arm falls, so the lines hold two REF
periods unarmed before the next one. The first pulse at the new code is compared with the next one
at the same code, two bits later.

## 1. Results

The figures below come from @long_cmd@, on the extracted array.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
@long_table@

@long_note@
