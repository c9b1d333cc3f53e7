* pdown.sp  power-down supply current, carrier running
* ------------------------------------------------------------------
.param t_rf_on = 0
.include benches/fixture.inc
.include spice/serpa_tx.spice

* pins through kit buffers: pd high, en low as the logic holds it in
* power-down, code 15
Vpd   pd_a 0    dc {vddd}
Ven   en_a 0    dc 0
Vcode cd_a 0    dc {vddd}
Xbpd  pd   pd_a vddd 0 sg13g2_buf_2
Xben  en   en_a vddd 0 sg13g2_buf_2
Xb3   b3   cd_a vddd 0 sg13g2_buf_2
Xb2   b2   cd_a vddd 0 sg13g2_buf_2
Xb1   b1   cd_a vddd 0 sg13g2_buf_2
Xb0   b0   cd_a vddd 0 sg13g2_buf_2

* leakage is nanoamperes under a carrier that moves microamperes through
* device capacitances: tight tolerances keep the mean's error below 1 nA
.options reltol=1e-5 abstol=1e-14

.save i(vdda)
.control
tran 50p 1.5u 0 50p
meas tran i_vdda avg i(vdda) from=1u to=1.5u
let i_pd = -1e6 * i_vdda
echo "i_pd_ua = $&i_pd"
.endc
.end
