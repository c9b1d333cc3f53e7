* codechg.sp  first pulse after a code change, 3 Mb/s all ones
* ------------------------------------------------------------------
* CODE moves 2 ns after the strobes of pulses 0, 2 and 4 (7 to 8, 8 to
* 7, 7 to 15). The logic applies each as that pulse ends, so pulses 1,
* 3 and 5 are the first at the new code, with only 167 ns between, and
* pulses 2, 4 and 6 are the settled ones they are held against.
.param m_div        = 2
.param code         = 7
.param pattern      = 0
.param t_pd_release = 160
.param t_rf_on      = 650
.include benches/logic.inc
.param code_b       = 8
.param t_code_b     = 836
.param code_c       = 7
.param t_code_c     = 1503
.param code_d       = 15
.param t_code_d     = 2170
.include benches/fixture.inc
.include spice/serpa_tx.spice

.save v(rfout)
.control
tran 20p 3.06u 0 20p
set wr_singlescale
set wr_vecnames
wrdata codechg.txt v(rfout)
.endc
.end
