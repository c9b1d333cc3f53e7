* swing.sp  code-15 drain swing under continuous enable
* ------------------------------------------------------------------
.param t_rf_on = 0
.include benches/fixture.inc
.include spice/serpa_tx.spice

* pins through kit buffers: code 15 throughout, enable from 40 ns
Ven   en_a  0     pwl(0 0 40n 0 40.1n {vddd})
Vpd   pd_a  0     dc 0
Vcode cd_a  0     dc {vddd}
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    cd_a  vddd 0 sg13g2_buf_2
Xb2   b2    cd_a  vddd 0 sg13g2_buf_2
Xb1   b1    cd_a  vddd 0 sg13g2_buf_2
Xb0   b0    cd_a  vddd 0 sg13g2_buf_2

.save v(xtx.drain) v(vdda)

.control
tran 5p 220n 0 20p

* largest excursion of the drain from VDDA, settled cycles
let window = (time gt 120n) * (time lt 220n)
let swing  = vecmax(abs(v(xtx.drain) - v(vdda)) * window)
echo "swing_v = $&swing"
.endc
.end
