* swing.sp  code-15 drain swing under continuous enable
* ------------------------------------------------------------------

* supplies
Vdda  vdda   0     {vdd}
Vddd  vddd   0     {vddd}

* carrier, -10 dBm available from 50 ohm
Vrf   rf_src 0     dc 0 sin(0 0.2 922e6)
Rrf   rf_src rfin  50
Xrf   rfin   0     cparasitic c=50f                      ; pad and route

* transmitter, as wired in serpa_tx, and antenna load
Xbuf  rfin   clk   armb  vdda  0                          serpa_buf
Xdrv  clk    en    pd    g     vdda  0                    serpa_predrv
Xwclk clk    0     cparasitic c=10f                         ; clk route to the pre-driver
Xpa   drain  g     b3    b2    b1    b0    pd  arm vdda 0 serpa_pa
.include benches/offcore.inc
Xm    drain  rfout 0                                  serpa_match
Xoff  vdda   drain  rfout  offcore                              ; coil and pads
Rl    rfout  0     50

* pins through kit buffers: code 15 throughout, enable from 40 ns,
* armed; PD and arm at VDDA level
Ven   en_a   0     pwl(0 0 40n 0 40.1n {vddd})
Vlo   lo_a   0     dc 0
Vhi   hi_a   0     dc {vdd}
Vcode cd_a   0     dc {vddd}
Xben  en     en_a  vddd 0 sg13g2_buf_2
Xbpd  pd     lo_a  vdda 0 sg13g2_buf_2
Xbarm arm    hi_a  vdda 0 sg13g2_buf_2
Xbab  armb   lo_a  vdda 0 sg13g2_buf_2
Xb3   b3     cd_a  vddd 0 sg13g2_buf_2
Xb2   b2     cd_a  vddd 0 sg13g2_buf_2
Xb1   b1     cd_a  vddd 0 sg13g2_buf_2
Xb0   b0     cd_a  vddd 0 sg13g2_buf_2

.save v(drain) v(vdda)

.control
tran 5p 150n 0 20p

* largest excursion of the drain from VDDA, settled cycles
* The drain settles within 60 ns of the enable: read 50 ns later it is
* 0.9 mV higher at slow_cold and the same at fast_hot (runs sw_sc, sw_fh).
let window = (time gt 100n) * (time lt 150n)
let swing  = vecmax(abs(v(drain) - v(vdda)) * window)
echo "swing_v = $&swing"
.endc
.end
