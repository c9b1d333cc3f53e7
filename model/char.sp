* char.sp  model parameters: wake, floor, one pulse, code steps
* ------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.param wake_run = 1                                   ; first run only
.param t_rf_on  = {1e4 * wake_run}
.include benches/fixture.inc

* Two runs. The first releases PD at 10 ns with the carrier and enable
* off, raises arm one REF period later as the logic does at the
* earliest, and follows the bias, which settled about 300 ns after
* release on the first plan. The second starts settled and armed with
* PD low and the carrier on. arm falls at 5 ns for the floor, rises at
* 90 ns, one REF period before a single code-15 enable, and falls with
* it. arm rises again at 453.33 ns, and enable is held from 620 ns with
* the codes 15 14 12 13 9 8 10 11 3 2 6 4 5 7 1, 70 ns each. A group
* line that turns on from 0 settles slowly at slow_cold (0.4 dB short
* 50 ns after code 8, 0.3 dB at code 1), so the 8-leg line is never
* turned on, code 1 is reached by turning lines off, and codes 10, 6
* and 7, which turn on the 2- and 4-leg lines, hold 130, 150 and 120 ns.
.param t_arm1 = {wake_run ? 176.67 : 90}              ; arm rises, ns
Ven   en_a  0     pwl(0 0 256.67n 0 256.77n {vddd * (1 - wake_run)} 423.33n {vddd * (1 - wake_run)}
+ 423.43n 0 620n 0 620.1n {vddd * (1 - wake_run)})
Varm  arm_a 0     pwl(0 {vddd * (1 - wake_run)} 5n {vddd * (1 - wake_run)} 5.1n 0
+ {t_arm1 * 1n} 0 {t_arm1 * 1n + 0.1n} {vddd} 423.33n {vddd} 423.43n {vddd * wake_run}
+ 453.33n {vddd * wake_run} 453.43n {vddd})
Vpd   pd_a  0     pwl(0 {vddd * wake_run} 10n {vddd * wake_run} 10.1n 0)
Vb3   b3_a  0     pwl(0 {vddd} 1240n {vddd} 1240.1n 0)
Vb2   b2_a  0     pwl(0 {vddd} 900n {vddd} 900.1n 0 1380n 0 1380.1n {vddd} 1790n {vddd} 1790.1n 0)
Vb1   b1_a  0     pwl(0 {vddd} 760n {vddd} 760.1n 0 1040n 0 1040.1n {vddd} 1530n {vddd} 1530.1n 0
+ 1670n 0 1670.1n {vddd} 1790n {vddd} 1790.1n 0)
* b0's first edge waits past the wake-up run, whose last 20 ns give the
* settled line that t_settle is read against
Vb0   b0_a  0     pwl(0 {vddd} {(690 + 20 * wake_run) * 1n} {vddd} {(690.1 + 20 * wake_run) * 1n} 0
+ 830n 0 830.1n {vddd} 970n {vddd} 970.1n 0 1170n 0 1170.1n {vddd} 1310n {vddd} 1310.1n 0
+ 1600n 0 1600.1n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbarm arm   arm_a vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

* Relax reltol to twice ngspice's default and let steps reach 30 ps to
* keep the bench within its CPU share. Against 25 ps no pulse power
* moves by more than 0.03 dB (fast_hot).
.options reltol=2e-3

.save v(rfout) i(vdda) v(en) v(arm) v(pd) v(b3) v(b2) v(b1) v(b0) v(xtx.xpa.line3)
.control
set wr_singlescale
set wr_vecnames

* wake-up, no carrier
tran 200p 700n
let line3 = v(xtx.xpa.line3)
wrdata wake.txt v(pd) v(arm) line3

* settled macro, carrier on
alterparam wake_run = 0
reset
tran 5p 1.86u 0 30p
let i_supply = -i(vdda)
wrdata char.txt v(rfout) i_supply v(en) v(arm) v(b3) v(b2) v(b1) v(b0)
.endc
.end
