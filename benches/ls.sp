* ------------------------------------------------------------------
* ls.sp  level shifters, delay and static current
* ------------------------------------------------------------------

* supplies, the shifters' own metered apart from the kit buffers
Vdda   vdda   0      {vdd}
Vddd   vddd   0      {vddd}
Vdls   vdls   0      {vddd}

* pins through kit buffers
* PD falls at 30 ns, arm pulses from 60 to 90 ns and rises again at 110 ns,
* and PD returns at 130 ns with arm still high, which armh must obey.
Vpd    pd_a   0      pwl(0 {vddd} 30n {vddd} 30.1n 0 130n 0 130.1n {vddd})
Varm   arm_a  0      pwl(0 0 60n 0 60.1n {vddd} 90n {vddd} 90.1n 0 110n 0 110.1n {vddd})
Xbpd   pd     pd_a   vddd  0     sg13g2_buf_2
Xbarm  arm    arm_a  vddd  0     sg13g2_buf_2

Xls    pd     arm    vdls  vdda  0     pdh   armh  armhb  serpa_ls

* loads
Xlhd   vdda   armhb  vdda  vdda  sg13_lv_pmos w=12u  l=0.13u ng=6   ; buffer headers
Xlcl   0      armhb  0     0     sg13_lv_nmos w=0.5u l=0.13u        ; clk clamp
Xlah   0      armh   0     0     sg13_lv_nmos w=2u   l=0.13u        ; array switches
Xlap   vdda   armh   vdda  vdda  sg13_lv_pmos w=2u   l=0.13u        ; array switches
Xlpd   vdda   pdh    vdda  vdda  sg13_lv_pmos w=5u   l=0.13u        ; reference switch and inverters
Xlpn   0      pdh    0     0     sg13_lv_nmos w=1u   l=0.13u        ; PD inverters and vcas clamp
Xwhb   armhb  0      cparasitic  c=10f
Xwah   armh   0      cparasitic  c=10f
Xwpd   pdh    0      cparasitic  c=10f

* a second copy with VDDD off and its pins at 0
Vdda0  vdda0  0      {vdd}
Vdd0   vdd0   0      0
Xls0   0      0      vdd0  vdda0 0     pdh0  armh0 armhb0 serpa_ls

* leakage is nanoamperes: a tight abstol keeps the means' error below 0.1 nA
.options abstol=1e-14

.save v(vddd) v(vdda) v(pd) v(arm) v(pdh) v(armh) v(armhb) v(pdh0) v(armh0) i(vdda) i(vdls) i(vdda0) i(vdd0)
.control
tran 10p 160n 0 50p

define vmax(x1, x2) 0.5 * (x1 + x2 + abs(x1 - x2))
let vd = v(vddd)[0]/2
let va = v(vdda)[0]/2

* delays, 50% in to 50% out
meas tran tpdf  when v(pd)=$&vd    fall=1
meas tran tpdhf when v(pdh)=$&va   fall=1
meas tran tar   when v(arm)=$&vd   rise=1
meas tran tahbf when v(armhb)=$&va fall=1
meas tran taf   when v(arm)=$&vd   fall=1
meas tran tahbr when v(armhb)=$&va rise=1
meas tran tpdr  when v(pd)=$&vd    rise=1
meas tran tpdhr when v(pdh)=$&va   rise=1
meas tran tahb2 when v(armhb)=$&va rise=2
let d_pdh_fall   = (tpdhf - tpdf)/1e-9
let d_pdh_rise   = (tpdhr - tpdr)/1e-9
let d_arm_on     = (tahbf - tar)/1e-9
let d_arm_off    = (tahbr - taf)/1e-9
let d_pd_disarm  = (tahb2 - tpdr)/1e-9
let ls_delay = vmax(vmax(d_pdh_fall, d_pdh_rise), vmax(d_arm_on, d_arm_off))
let ls_delay = vmax(ls_delay, d_pd_disarm)
echo "d_pdh_fall_ns = $&d_pdh_fall"
echo "d_pdh_rise_ns = $&d_pdh_rise"
echo "d_arm_on_ns = $&d_arm_on"
echo "d_arm_off_ns = $&d_arm_off"
echo "d_pd_disarm_ns = $&d_pd_disarm"
echo "ls_delay_ns = $&ls_delay"

* static current of each state, both supplies, late in the state
meas tran ia1 avg i(vdda) from=20n  to=29n
meas tran id1 avg i(vdls) from=20n  to=29n
meas tran ia2 avg i(vdda) from=50n  to=59n
meas tran id2 avg i(vdls) from=50n  to=59n
meas tran ia3 avg i(vdda) from=80n  to=89n
meas tran id3 avg i(vdls) from=80n  to=89n
meas tran ia4 avg i(vdda) from=150n to=159n
meas tran id4 avg i(vdls) from=150n to=159n
let i_pd_state    = -1e6*(ia1 + id1)
let i_idle_state  = -1e6*(ia2 + id2)
let i_armed_state = -1e6*(ia3 + id3)
let i_pd_armed    = -1e6*(ia4 + id4)
echo "i_ls_pd_ua = $&i_pd_state"
echo "i_ls_idle_ua = $&i_idle_state"
echo "i_ls_armed_ua = $&i_armed_state"
echo "i_ls_pd_arm_ua = $&i_pd_armed"
let i_static = vmax(vmax(i_pd_state, i_idle_state), vmax(i_armed_state, i_pd_armed))
echo "i_ls_static_ua = $&i_static"

* VDDD off
meas tran ia0 avg i(vdda0) from=150n to=159n
meas tran id0 avg i(vdd0)  from=150n to=159n
meas tran pdh_off  avg v(pdh0)  from=150n to=159n
meas tran armh_off avg v(armh0) from=150n to=159n
let i_ls_off = -1e6*(ia0 + id0)
echo "i_ls_off_ua = $&i_ls_off"
echo "pdh_off_v = $&pdh_off"
echo "armh_off_v = $&armh_off"
.endc
.end
