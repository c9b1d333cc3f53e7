* width_m20.sp  RF envelope pulse width, first pulse of 0.3 Mb/s all ones
* ------------------------------------------------------------------
.param m_div        = 20
.param code         = 15
.param pattern      = 0
.param t_pd_release = 160
.param t_rf_on      = 780.1518
.include benches/logic.inc
.include benches/fixture.inc

.save v(rfout)
.control
tran 20p 1.02u 0 100p
set wr_singlescale
set wr_vecnames
wrdata width.txt v(rfout)
.endc
.end
