* buf_loop.sp  buffer feedback loop gain and phase margin
* ------------------------------------------------------------------

.param vrf_pk = {2*sqrt(2*50*1e-4)}

* supplies
Vdda   vdda   0      {vdd}
Vddd   vddd   0      {vddd}

* carrier, 50 ohm source and pad
Vrf    src    0      dc 0 sin(0 {vrf_pk} 922e6)
Rs     src    rfin   50
Xpad   rfin   0      cparasitic c=50f

* pins through kit buffers, armed and enabled, and the level shifters
Vpd    pdin   0      0
Xbpd   pdpin  pdin   vddd  0     sg13g2_buf_2
Varm   armin  0      {vddd}
Xbarm  armpin armin  vddd  0     sg13g2_buf_2
Ven    enin   0      {vddd}
Xben   enpin  enin   vddd  0     sg13g2_buf_2
Xls    pdpin  armpin vddd  vdda  0     pdh   armh  armhb serpa_ls

* buffer with its loop opened at the feedback resistor
Xbuf   rfin   clk    armhb vdda  0     fb    in1   serpa_buf_core

* closed cell beside it, for its bias point
Xref   rfin   clkref armhb vdda  0     serpa_buf
Xwref  clkref 0      cparasitic c=5f

* Tian probe, bench instrumentation only
* Vi carries the loop's DC, so the bias point is the closed loop's.
Vi     fb     in1    dc 0  ac 1
Ii     0      fb     dc 0  ac 0

* next stage: pre-driver into the array, code 15, drain on the match and 50 ohm
Xpre   clk    enpin  pdh   g     vdda  0     serpa_predrv
Xwclk  clk    0      cparasitic c=10f                         ; clk route to the pre-driver
Vcode  cdin   0      {vddd}
Xbcd   code   cdin   vddd  0     sg13g2_buf_2
Xpa    drain  g      code  code  code  code  pdh   armh  vdda  0     serpa_pa
.include benches/offcore.inc
Xm     drain  rfout  0       serpa_match
Xoff  vdda   drain  rfout  offcore                              ; coil and pads
Rl     rfout  0      50

.control
* bias of the opened loop against the closed cell
op
let bias_diff_mv = 1e3*abs(v(in1) - v(xref.in1))
echo "bias_diff_mv = $&bias_diff_mv"

* voltage injection
ac dec 40 1e4 1e11
set vplot = $curplot
let vx = v(fb)
let ix = i(vi)

* current injection
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 40 1e4 1e11
let tloop = -1/(1 - 1/(2*({$vplot}.ix*v(fb) - {$vplot}.vx*i(vi)) + {$vplot}.vx + i(vi)))
let tmag = mag(tloop)
let tdeg = 180/pi*cph(tloop)

* phase margin at the first unity crossing
meas ac fu when tmag=1 fall=1
meas ac phu find tdeg at=fu
meas ac tdc find tmag at=1e4
let pm = 180 + phu
let fu_mhz = fu/1e6
let tdc_db = 20*log10(tdc)
echo "pm_deg = $&pm"
echo "fu_mhz = $&fu_mhz"
echo "tdc_db = $&tdc_db"
.endc
.end
