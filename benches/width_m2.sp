* width_m2.sp  RF envelope pulse width, first three pulses of 3 Mb/s all ones
* ------------------------------------------------------------------
.param m_div        = 2
.param code         = 15
.param pattern      = 0
.param t_pd_release = 160
.param t_rf_on      = 780.1518
.include benches/logic.inc
.include benches/fixture.inc

.save v(rfout)
.control
tran 20p 1.69u 0 100p
set wr_singlescale
set wr_vecnames
wrdata width.txt v(rfout)
.endc
.end
