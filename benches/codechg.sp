* codechg.sp  first pulse after a code change, 3 Mb/s, data 1010
* ------------------------------------------------------------------
* With data 1010 arm falls after each one, so every change is applied
* as arm falls and held two REF periods unarmed before the next burst.
* CODE moves 2 ns after the strobe of a one, the logic applies it as
* that one's pulse ends, and the next one carries the first pulse at
* the new code, the one after it the settled one it is held against.
* Ones from the first strobe at 834 ns, every second bit:
*   0 7, 2 8, 4 8, 6 7, 8 7, 10 15, 12 15, 14 0 (no pulse), 16 15,
*   18 15, 20 1, 22 14, 24 14, 26 1, 28 1
* The widest changes, 0 to 15, 1 to 14 and 14 to 1, switch nearly all
* the line capacitance at once.
.param m_div        = 2
.param code         = 7
.param pattern      = 1
.param t_pd_release = 160
.param t_rf_on      = 650
.include benches/logic.inc
.param code_b = 8   t_code_b = 836
.param code_c = 7   t_code_c = 2169.3
.param code_d = 15  t_code_d = 3502.7
.param code_e = 0   t_code_e = 4836
.param code_f = 15  t_code_f = 5502.7
.param code_g = 1   t_code_g = 6836
.param code_h = 14  t_code_h = 7502.7
.param code_i = 1   t_code_i = 8836
.include benches/fixture.inc
.include spice/serpa_tx.spice

.save v(rfout) v(bclk_pin)
.control
tran 20p 10.42u 0 20p
set wr_singlescale
set wr_vecnames
wrdata codechg.txt v(rfout) v(bclk_pin)
.endc
.end
