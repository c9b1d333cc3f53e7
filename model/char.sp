* char.sp  model parameters: wake, floor, one pulse, code steps
* ------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.param t_rf_on = 0
.include benches/fixture.inc
.include spice/serpa_tx.spice

* PD falls at 10 ns, and the bias takes about 300 ns to settle; idle
* up to one code-15 enable at 460 ns, then enable held and codes 1 to
* 15, 90 ns each, from 770 ns
Ven   en_a  0     pwl(0 0 460n 0 460.1n {vddd} 626.67n {vddd} 626.77n 0 770n 0 770.1n {vddd})
Vpd   pd_a  0     pwl(0 {vddd} 10n {vddd} 10.1n 0)
Vb3   b3_a  0     pwl(0 {vddd} 770n {vddd} 770.1n 0 1400n 0 1400.1n {vddd})
Vb2   b2_a  0     pwl(0 {vddd} 770n {vddd} 770.1n 0 1040n 0 1040.1n {vddd} 1400n {vddd} 1400.1n 0
+ 1760n 0 1760.1n {vddd})
Vb1   b1_a  0     pwl(0 {vddd} 770n {vddd} 770.1n 0 860n 0 860.1n {vddd} 1040n {vddd} 1040.1n 0
+ 1220n 0 1220.1n {vddd} 1400n {vddd} 1400.1n 0 1580n 0 1580.1n {vddd} 1760n {vddd} 1760.1n 0 1940n
+ 0 1940.1n {vddd})
Vb0   b0_a  0     pwl(0 {vddd} 860n {vddd} 860.1n 0 950n 0 950.1n {vddd} 1040n {vddd} 1040.1n 0
+ 1130n 0 1130.1n {vddd} 1220n {vddd} 1220.1n 0 1310n 0 1310.1n {vddd} 1400n {vddd} 1400.1n 0 1490n
+ 0 1490.1n {vddd} 1580n {vddd} 1580.1n 0 1670n 0 1670.1n {vddd} 1760n {vddd} 1760.1n 0 1850n 0
+ 1850.1n {vddd} 1940n {vddd} 1940.1n 0 2030n 0 2030.1n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

.options reltol=2e-3

.save v(rfout) i(vdda) v(en) v(pd) v(b3) v(b2) v(b1) v(b0) v(xtx.xpa.line3)
.control
tran 5p 2.12u 0 25p

* waveforms for model/run.tcl
set wr_singlescale
set wr_vecnames
let i_supply = -i(vdda)
let line3    = v(xtx.xpa.line3)
wrdata char.txt v(rfout) i_supply v(en) v(pd) v(b3) v(b2) v(b1) v(b0) line3
.endc
.end
