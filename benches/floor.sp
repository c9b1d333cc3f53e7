* floor.sp  idle and armed analog supply power, enable low, code 15
* ------------------------------------------------------------------
* Each block has a VDDA source of its own so that the floor can be
* split, and the match's coil has one too: with g low its current is
* the array's leakage. Vclk meters the pre-driver's gate load on clk.
* The macro idles with PD and arm low from its operating point, then
* arm rises at 130 ns for one REF period with the enable low, as in the
* period before a burst. meas/floor.tcl reads whole carrier cycles of
* each part.
.param t_rf_on = 0

* supplies
Vls   vls    0     {vdd}
Vbuf  vbuf   0     {vdd}
Vpre  vpre   0     {vdd}
Vpa   vpa    0     {vdd}
Vcoil vcoil  0     {vdd}
Vddd  vddd   0     {vddd}

* carrier
.include benches/carrier.inc

* transmitter, as wired in serpa_tx, and antenna load
Xls   low    arm   vddd  vls   0     pdh   armh  armhb    serpa_ls
Xbuf  rfin   clk   armhb vbuf  0                          serpa_buf
Vclk  clk    clkp  dc 0
Xdrv  clkp   low   pdh   g     vpre  0                    serpa_predrv
Xwclk clk    0     cparasitic c=10f                         ; clk route to the pre-driver
Xpa   drain  g     code  code  code  code  pdh armh vpa 0 serpa_pa
.include benches/offcore.inc
Xm    drain  rfout 0                                 serpa_match
Xoff  vcoil  drain  rfout  offcore                              ; coil and pads
Rl    rfout  0     50

* pins through kit buffers: arm for one REF period, PD and enable low from
* one buffer and code 15 from another, as those pins never switch
Vlow  lo_a  0     dc 0
Varm  arm_a 0     pwl(0 0 130n 0 130.1n {vddd} 296.67n {vddd} 296.77n 0)
Vcode cd_a  0     dc {vddd}
Xblow low   lo_a  vddd 0 sg13g2_buf_2
Xbarm arm   arm_a vddd 0 sg13g2_buf_2
Xbcd  code  cd_a  vddd 0 sg13g2_buf_2

.save i(vls) i(vbuf) i(vpre) i(vpa) i(vcoil) i(vclk) v(clk)
.control
tran 5p 296.7n 0 20p
set wr_singlescale
set wr_vecnames
let i_ls   = -i(vls)
let i_buf  = -i(vbuf)
let i_pre  = -i(vpre)
let i_pa   = -i(vpa)
let i_coil = -i(vcoil)
let i_clk  = i(vclk)
wrdata floor.txt i_ls i_buf i_pre i_pa i_coil i_clk v(clk)
.endc
.end
