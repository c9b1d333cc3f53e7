* tx.sp  whole transmitter sends 1011 0010 after a lead-in one, 3 Mb/s
* ------------------------------------------------------------------
* Code 15, then 11 from the strobe at 2168 ns: the logic applies it as
* that bit's pulse ends, so the last one of the pattern goes at code 11.
.param m_div        = 2
.param code         = 15
.param pattern      = 2
.param t_pd_release = 160
.param t_rf_on      = 780.1518
.include benches/logic.inc
.param code_b       = 11
.param t_code_b     = 2170
.include benches/fixture.inc

.save v(rfout) v(bclk_pin)
.control
tran 20p 3.84u 0 100p
set wr_singlescale
set wr_vecnames
wrdata tx.txt v(rfout) v(bclk_pin)
.endc
.end
