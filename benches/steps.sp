* steps.sp  codes 1 to 15 under continuous enable, line ripple
* ------------------------------------------------------------------
.param t_rf_on = 0
.include benches/fixture.inc
.include spice/serpa_tx.spice

* pins through kit buffers: enable high, code 1 for 140 ns, then one up every 120 ns
Ven   en_a  0     dc {vddd}
Vpd   pd_a  0     dc 0
Vb3   b3_a  0     pwl(0 0 860n 0 860.1n {vddd})
Vb2   b2_a  0     pwl(0 0 380n 0 380.1n {vddd} 860n {vddd} 860.1n 0 1340n 0 1340.1n {vddd})
Vb1   b1_a  0     pwl(0 0 140n 0 140.1n {vddd} 380n {vddd} 380.1n 0 620n 0 620.1n {vddd}
+ 860n {vddd} 860.1n 0 1100n 0 1100.1n {vddd} 1340n {vddd} 1340.1n 0 1580n 0 1580.1n {vddd})
Vb0   b0_a  0     pwl(0 {vddd} 140n {vddd} 140.1n 0 260n 0 260.1n {vddd} 380n {vddd} 380.1n 0
+ 500n 0 500.1n {vddd} 620n {vddd} 620.1n 0 740n 0 740.1n {vddd} 860n {vddd} 860.1n 0
+ 980n 0 980.1n {vddd} 1100n {vddd} 1100.1n 0 1220n 0 1220.1n {vddd} 1340n {vddd} 1340.1n 0
+ 1460n 0 1460.1n {vddd} 1580n {vddd} 1580.1n 0 1700n 0 1700.1n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

* Relax reltol to twice ngspice's default to shorten the run. The
* figures move by far less than their margins.
.options reltol=2e-3

.save v(rfout) v(b3) v(b2) v(b1) v(b0) v(xtx.xpa.line3)

.control
tran 5p 1820n 0 20p

* waveforms for meas/steps.tcl
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(rfout) v(b3) v(b2) v(b1) v(b0)

* 8-leg line ripple over the last five cycles of code 15
let window = (time gt 1814.58n) * (time lt 1820n)
let line   = v(xtx.xpa.line3)
let top    = vecmax(line * window)
let bottom = -vecmax(-line * window - 10 * (1 - window))
let ripple = 1e3 * (top - bottom)
echo "ripple_mv = $&ripple"
.endc
.end
