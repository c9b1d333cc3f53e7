* wake.sp  power-down release to a full pulse, M = 20, all ones
* ------------------------------------------------------------------
* PD is released just after a REF edge (5.5 ns), from the power-down
* state of the operating point, set again at 0.97 us, once the first
* pulse has settled, and released just before an edge (1162.13 ns). A
* second macro, with static code pins of its own at code 15 and arm held
* high, leaves power-down at 10 ns, loads its lines within 150 ns and
* sends one pulse at 1.8 us, which gives the settled amplitude.
.param m_div        = 20
.param code         = 15
.param pattern      = 0
.param t_pd_release = 5.5
.param t_rf_on      = 0
.include benches/logic.inc
.param t_pd_again    = 970
.param t_pd_release2 = 1162.13
.include benches/fixture.inc

* reference macro and its pins, through kit buffers
* Its carrier starts 500 ns ahead of its pulse, on a whole carrier cycle
* so that its phase at the pulse is that of a carrier running from 0. A
* buffer switching from time 0 held the step near 70 ps all through.
.param t_rfr_on = {1199 / 0.922}                      ; reference carrier on, ns
Vpdr  pdr_a   0      pwl(0 {vddd} 10n {vddd} 10.1n 0)
Venr  enr_a   0      pwl(0 0 1800n 0 1800.1n {vddd} 1966.67n {vddd} 1966.77n 0)
Varmr armr_a  0      dc {vddd}
Vcdr  cdr_a   0      dc {vddd}
Xbpdr pdr     pdr_a  vddd 0 sg13g2_buf_2
Xbenr enr     enr_a  vddd 0 sg13g2_buf_2
Xbarr armr    armr_a vddd 0 sg13g2_buf_2
Xb3r  b3r     cdr_a  vddd 0 sg13g2_buf_2
Xb2r  b2r     cdr_a  vddd 0 sg13g2_buf_2
Xb1r  b1r     cdr_a  vddd 0 sg13g2_buf_2
Xb0r  b0r     cdr_a  vddd 0 sg13g2_buf_2
Vrfr  rfr_src 0      dc 0 sin(0 {rf_peak(rfin_dbm)} 922e6 {t_rfr_on * 1n})
Rrfr  rfr_src rfinr  50
Xrfr  rfinr   0      cparasitic c=50f
Xtxr  rfinr   rfoutr drainr enr pdr armr b3r b2r b1r b0r vddd vdda 0 serpa_core
Xoffr vdda    drainr rfoutr offcore                      ; its coil and pads
Rlr   rfoutr  0      50

.save v(rfout) v(pd) v(rfoutr) v(pdr)
.control
tran 20p 2.025u 0 100p
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(rfout) v(pd) v(rfoutr) v(pdr)
.endc
.end
