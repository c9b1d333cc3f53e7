* bias.sp  bias current, V_D, line settling
* ------------------------------------------------------------------
* The blocks are wired as in serpa_tx, but the array's VDDA pin has
* its own source so that the bias current can be read alone.

* supplies
Vdda  vdda  0     {vdd}
Vpa   vpa   0     {vdd}
Vddd  vddd  0     {vddd}

* carrier, -10 dBm available from 50 ohm
Vrf   src   0     dc 0 sin(0 0.2 922e6)
Rs    src   rfin  50

* pins through kit buffers: code 7, then 15 at 30 ns, enable low,
* armed; PD and arm at VDDA level
Ven   en_a  0     dc 0
Vb3   b3_a  0     pwl(0 0 30n 0 30.1n {vddd})
Vlo   lo_a  0     dc 0
Vhi   hi_a  0     dc {vdd}
Vcode cd_a  0     dc {vddd}
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbpd  pd    lo_a  vdda 0 sg13g2_buf_2
Xbarm arm   hi_a  vdda 0 sg13g2_buf_2
Xbab  armb  lo_a  vdda 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    cd_a  vddd 0 sg13g2_buf_2
Xb1   b1    cd_a  vddd 0 sg13g2_buf_2
Xb0   b0    cd_a  vddd 0 sg13g2_buf_2

* transmitter
Xbuf  rfin  clk   armb  vdda  0                           serpa_buf
Xdrv  clk   en    pd    g     vdda  0                     serpa_predrv
Xwclk clk   0     cparasitic c=10f                        ; clk route to the pre-driver
Xpa   drain g     b3    b2    b1    b0   pd   arm  vpa  0  serpa_pa
.include benches/offcore.inc
Xm    drain rfout 0                                   serpa_match
Xoff  vdda   drain  rfout  offcore                              ; coil and pads
Rl    rfout 0     50

* The unit current, switches on and drain held at VDDA, is bench
* weights' i_leg_ma, from an operating point. A DC copy of the
* extracted array here, for the same current over 15 legs, took three
* quarters of this bench's time and moved none of its other figures.

.save v(vddd) v(b3) v(xpa.line3) v(xpa.vd) i(vpa)

.control
tran 5p 290n 0 20p

* bias current from the array's VDDA pin, enable low, code 15
meas tran i_pa avg i(vpa) from=200n to=290n
let i_bias = -1e6 * i_pa
echo "i_bias_ua = $&i_bias"

* reference diode voltage, V_D
meas tran v_d avg v(xpa.vd) from=200n to=290n
echo "v_d_v = $&v_d"

* 8-leg line from code 7 to 15, last time outside 1% of its final value
let half = 0.5 * vecmax(v(vddd))
meas tran t_code when v(b3)=$&half rise=1
meas tran v_final avg v(xpa.line3) from=280n to=290n
let outside = abs(v(xpa.line3) - v_final) gt 0.01 * v_final
let t_out   = vecmax(time * outside * (time lt 290n))
let settle  = 1e9 * (t_out - t_code)
echo "settle_ns = $&settle"
.endc
.end
