* pdown.sp  power-down supply current, carrier running
* ----------------------------------------------------------------------
.include spice/serpa_tx.spice

* supplies
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}

* carrier, -10 dBm available from 50 ohm
Vrf   src  0    dc 0 sin(0 0.2 922e6)
Rs    src  rfin 50
Xpad  rfin 0    cparasitic c=50f

* pins through kit buffers: pd high, en toggling at the bit rate, code 15
Vpd   pd_a 0    dc {vddd}
Ven   en_a 0    pulse(0 {vddd} 100n 100p 100p 166.67n 333.33n)
Vcode cd_a 0    dc {vddd}
Xbpd  pd   pd_a vddd 0 sg13g2_buf_2
Xben  en   en_a vddd 0 sg13g2_buf_2
Xb3   b3   cd_a vddd 0 sg13g2_buf_2
Xb2   b2   cd_a vddd 0 sg13g2_buf_2
Xb1   b1   cd_a vddd 0 sg13g2_buf_2
Xb0   b0   cd_a vddd 0 sg13g2_buf_2

Xtx   rfin rfout en pd b3 b2 b1 b0 vdda 0 serpa_tx
Rl    rfout 0 50

.save i(vdda)
.control
tran 50p 1.5u 0 50p
meas tran i_vdda avg i(vdda) from=1u to=1.5u
let i_pd = -1e6 * i_vdda
echo "i_pd_ua = $&i_pd"
.endc
.end
