* char.sp  model parameters: wake, floor, one pulse, code steps
* ------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.param wake_run = 1                                   ; first run only
.param t_rf_on  = {1e4 * wake_run}
.include benches/fixture.inc
.include spice/serpa_tx.spice

* Two runs. The first releases PD at 10 ns with the carrier and enable
* off and follows the bias, which takes about 300 ns to settle. The
* second starts settled with PD low and the carrier on, idles up to one
* code-15 enable at 140 ns, then holds enable from 420 ns with the codes
* 15 14 12 13 9 8 10 11 3 2 6 4 5 7 1, 70 ns each. A group line that
* turns on from 0 settles slowly at slow_cold (0.4 dB short 50 ns after
* code 8, 0.3 dB at code 1), so the 8-leg line is never turned on, code
* 1 is reached by turning lines off, and codes 10, 6 and 7, which turn
* on the 2- and 4-leg lines, hold 200, 200 and 150 ns.
Ven   en_a  0     pwl(0 0 140n 0 140.1n {vddd * (1 - wake_run)} 306.67n {vddd * (1 - wake_run)}
+ 306.77n 0 420n 0 420.1n {vddd * (1 - wake_run)})
Vpd   pd_a  0     pwl(0 {vddd * wake_run} 10n {vddd * wake_run} 10.1n 0)
Vb3   b3_a  0     pwl(0 {vddd} 1110n {vddd} 1110.1n 0)
Vb2   b2_a  0     pwl(0 {vddd} 700n {vddd} 700.1n 0 1250n 0 1250.1n {vddd} 1740n {vddd} 1740.1n 0)
Vb1   b1_a  0     pwl(0 {vddd} 560n {vddd} 560.1n 0 840n 0 840.1n {vddd} 1450n {vddd} 1450.1n 0
+ 1590n 0 1590.1n {vddd} 1740n {vddd} 1740.1n 0)
Vb0   b0_a  0     pwl(0 {vddd} 490n {vddd} 490.1n 0 630n 0 630.1n {vddd} 770n {vddd} 770.1n 0 1040n
+ 0 1040.1n {vddd} 1180n {vddd} 1180.1n 0 1520n 0 1520.1n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

* Relax reltol to twice ngspice's default and let steps reach 30 ps to
* keep the bench within its CPU share. Against 25 ps no pulse power
* moves by more than 0.03 dB (fast_hot).
.options reltol=2e-3

.save v(rfout) i(vdda) v(en) v(pd) v(b3) v(b2) v(b1) v(b0) v(xtx.xpa.line3)
.control
set wr_singlescale
set wr_vecnames

* wake-up, no carrier
tran 100p 400n
let line3 = v(xtx.xpa.line3)
wrdata wake.txt v(pd) line3

* settled macro, carrier on
alterparam wake_run = 0
reset
tran 5p 1.81u 0 30p
let i_supply = -i(vdda)
wrdata char.txt v(rfout) i_supply v(en) v(b3) v(b2) v(b1) v(b0)
.endc
.end
