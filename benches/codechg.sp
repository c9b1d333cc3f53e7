* codechg.sp  first pulse after a code change, 3 Mb/s all ones
* ------------------------------------------------------------------
* CODE moves 2 ns after a bit strobe and the logic applies it as that
* bit's pulse ends, so the next bit carries the first pulse at the new
* code and the bit after it the settled one it is held against. Bits
* from the first strobe at 834 ns:
*   0 7, 1 8, 2 8, 3 7, 4 7, 5 15, 6 15, 7 0 (no pulse),
*   8 15, 9 15, 10 1, 11 14, 12 14, 13 1, 14 1
* The widest changes, 0 to 15, 1 to 14 and 14 to 1, switch nearly all
* the line capacitance at once.
.param m_div        = 2
.param code         = 7
.param pattern      = 0
.param t_pd_release = 160
.param t_rf_on      = 650
.include benches/logic.inc
.param code_b = 8   t_code_b = 836
.param code_c = 7   t_code_c = 1503
.param code_d = 15  t_code_d = 2170
.param code_e = 0   t_code_e = 2836
.param code_f = 15  t_code_f = 3170
.param code_g = 1   t_code_g = 3836
.param code_h = 14  t_code_h = 4170
.param code_i = 1   t_code_i = 4836
.include benches/fixture.inc
.include spice/serpa_tx.spice

.save v(rfout) v(bclk_pin)
.control
tran 20p 5.72u 0 20p
set wr_singlescale
set wr_vecnames
wrdata codechg.txt v(rfout) v(bclk_pin)
.endc
.end
