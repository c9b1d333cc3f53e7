* steps.sp  codes 1 to 15 under continuous enable, line ripple
* ------------------------------------------------------------------
.param t_rf_on = 0
.include benches/fixture.inc

* pins through kit buffers: enable and arm high, code 1 for 160 ns, then one up every 140 ns
Ven   en_a  0     dc {vddd}
Varm  arm_a 0     dc {vddd}
Vpd   pd_a  0     dc 0
Vb3   b3_a  0     pwl(0 0 1000n 0 1000.1n {vddd})
Vb2   b2_a  0     pwl(0 0 440n 0 440.1n {vddd} 1000n {vddd} 1000.1n 0 1560n 0 1560.1n {vddd})
Vb1   b1_a  0     pwl(0 0 160n 0 160.1n {vddd} 440n {vddd} 440.1n 0 720n 0 720.1n {vddd}
+ 1000n {vddd} 1000.1n 0 1280n 0 1280.1n {vddd} 1560n {vddd} 1560.1n 0 1840n 0 1840.1n {vddd})
Vb0   b0_a  0     pwl(0 {vddd} 160n {vddd} 160.1n 0 300n 0 300.1n {vddd} 440n {vddd} 440.1n 0
+ 580n 0 580.1n {vddd} 720n {vddd} 720.1n 0 860n 0 860.1n {vddd} 1000n {vddd} 1000.1n 0 1140n 0
+ 1140.1n {vddd} 1280n {vddd} 1280.1n 0 1420n 0 1420.1n {vddd} 1560n {vddd} 1560.1n 0 1700n 0
+ 1700.1n {vddd} 1840n {vddd} 1840.1n 0 1980n 0 1980.1n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbarm arm   arm_a vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

* Relax reltol to twice ngspice's default and let steps reach 25 ps to
* shorten the run. No step moves by more than 0.01 dB; ripple_mv reads
* about 1 mV lower on the sparser samples.
.options reltol=2e-3

.save v(rfout) v(b3) v(b2) v(b1) v(b0) v(xtx.xpa.line3)

.control
tran 5p 2.12u 0 25p

* waveforms for meas/steps.tcl
set wr_singlescale
set wr_vecnames
wrdata steps.txt v(rfout) v(b3) v(b2) v(b1) v(b0)

* 8-leg line ripple over the last five cycles of code 15
let window = (time gt 2114.58n) * (time lt 2120n)
let line   = v(xtx.xpa.line3)
let top    = vecmax(line * window)
let bottom = -vecmax(-line * window - 10 * (1 - window))
let ripple = 1e3 * (top - bottom)
echo "ripple_mv = $&ripple"
.endc
.end
