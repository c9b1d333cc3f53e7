* wake.sp  power-down release to a full pulse, M = 20, all ones
* ------------------------------------------------------------------
* PD is released just after a REF edge (172 ns), set again at 1.3 us,
* and released just before one (1995 ns). A second macro on the same
* pins, out of power-down from 10 ns, gives the settled amplitude with
* its pulse 2.67 us after its own release.
.param m_div        = 20
.param code         = 15
.param pattern      = 0
.param t_pd_release = 172
.param t_rf_on      = 0
.include benches/logic.inc
.param t_pd_again    = 1300
.param t_pd_release2 = 1995
.include benches/fixture.inc
.include spice/serpa_tx.spice

* reference macro
Vpdr  pdr_a   0      pwl(0 {vddd} 10n {vddd} 10.1n 0)
Xbpdr pdr     pdr_a  vddd 0 sg13g2_buf_2
Vrfr  rfr_src 0      dc 0 sin(0 0.2 922e6)
Rrfr  rfr_src rfinr  50
Xrfr  rfinr   0      cparasitic c=50f
Xtxr  rfinr   rfoutr en pdr b3 b2 b1 b0 vdda 0 serpa_tx
Rlr   rfoutr  0      50

.save v(rfout) v(pd) v(rfoutr) v(pdr)
.control
tran 20p 2.9u 0 20p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(rfout) v(pd) v(rfoutr) v(pdr)
.endc
.end
