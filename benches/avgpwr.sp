* avgpwr.sp  average analog supply power, 3 Mb/s, data 1010, code 15
* ------------------------------------------------------------------
* The pattern repeats every 1.33 us from the first sample at 834 ns;
* the mean runs over the second repeat, up to the strobe at 3.5 us.
* The first repeat goes out without the carrier. The carrier comes in
* 54 ns ahead of the second repeat's first sample, 1229 whole cycles
* after the 780.1518 ns of the other benches, so that its phase
* against the pulses is kept.
.param m_div        = 2
.param code         = 15
.param pattern      = 1
.param t_pd_release = 160
.param t_rf_on      = 2113.1236
.include benches/logic.inc
.include benches/fixture.inc

.save i(vdda) v(bclk_pin)
.control
tran 20p 3.51u 0 100p
set wr_singlescale
set wr_vecnames
let i_supply = -i(vdda)
wrdata avgpwr.txt i_supply v(bclk_pin)
.endc
.end
