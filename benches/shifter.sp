* ------------------------------------------------------------------
* shifter.sp  level shifters alone, delay and static current
* ------------------------------------------------------------------

* supplies, the shifters' own metered apart from the kit buffers
Vdda   vdda   0      {vdd}
Vddd   vddd   0      {vddd}
Vdls   vdls   0      {vddd}

* pins through kit buffers
* PD falls at 20 ns. arm rises at 40 ns, falls at 60 ns and rises again at
* 80 ns. PD rises at 100 ns with arm high, which disarms, and falls at
* 160 ns with arm still high. The disarmed state is held longest because
* the NOR's inner node (ga) then leaks down to a threshold over tens of
* nanoseconds.
Vpd    pd_a   0      pwl(0 {vddd} 20n {vddd} 20.1n 0 100n 0 100.1n {vddd} 160n {vddd} 160.1n 0)
Varm   arm_a  0      pwl(0 0 40n 0 40.1n {vddd} 60n {vddd} 60.1n 0 80n 0 80.1n {vddd})
Xbpd   pd     pd_a   vddd  0     sg13g2_buf_2
Xbarm  arm    arm_a  vddd  0     sg13g2_buf_2

Xls    pd     arm    vdls  vdda  0     pdh   armh  armhb serpa_ls

* ---- loads, the gates each output drives in the macro ----------------
* armhb: the buffer's two headers and its clock clamp
Xhd1   vdda   armhb  vdda  vdda  sg13_lv_pmos w=4u    l=0.13u ng=2
Xhd2   vdda   armhb  vdda  vdda  sg13_lv_pmos w=8u    l=0.13u ng=4
Xcl    0      armhb  0     0     sg13_lv_nmos w=0.5u  l=0.13u
* armh: the array's arm inverter and replica switch
Xamp   vdda   armh   vdda  vdda  sg13_lv_pmos w=1u    l=0.13u
Xamn   0      armh   0     0     sg13_lv_nmos w=0.5u  l=0.13u
Xrsw   0      armh   0     0     sg13_lv_nmos w=2u    l=0.13u ng=2
* pdh: the pre-driver's and the array's PD inverters, the reference
* switch and the vcas clamp
Xpdp   vdda   pdh    vdda  vdda  sg13_lv_pmos w=1.1u  l=0.13u
Xpds   vdda   pdh    vdda  vdda  sg13_lv_pmos w=4u    l=0.13u
Xpdn   0      pdh    0     0     sg13_lv_nmos w=0.6u  l=0.13u
Xvoff  0      pdh    0     0     sg13_lv_nmos w=0.5u  l=0.13u
* routes to the buffer, pre-driver and array
Xwhb   armhb  0      cparasitic  c=10f
Xwah   armh   0      cparasitic  c=10f
Xwpd   pdh    0      cparasitic  c=10f

* a second copy with VDDD off and its pins at 0
Vdda0  vdda0  0      {vdd}
Vdd0   vdd0   0      0
Xls0   0      0      vdd0  vdda0 0     pdh0  armh0 armhb0 serpa_ls

* leakage is nanoamperes: a tight abstol keeps the means' error below 0.1 nA
.options abstol=1e-14

.save v(vddd) v(vdda) v(pd) v(arm) v(pdh) v(armh) v(armhb) i(vdda) i(vdls) i(vdda0) i(vdd0)
.control
tran 10p 180n 0 50p

define vmax(x1, x2) 0.5 * (x1 + x2 + abs(x1 - x2))
let vd = v(vddd)[0]/2
let va = v(vdda)[0]/2

* ---- delays, 50% in to 50% out, each after its own input edge ---------
meas tran tpd1   when v(pd)=$&vd    fall=1
meas tran tpdh1  when v(pdh)=$&va   fall=1
meas tran tar1   when v(arm)=$&vd   rise=1
meas tran tah1   when v(armh)=$&va  rise=1
meas tran tahb1  when v(armhb)=$&va fall=1
meas tran taf1   when v(arm)=$&vd   fall=1
meas tran tah2   when v(armh)=$&va  fall=1
meas tran tahb2  when v(armhb)=$&va rise=1
meas tran tpd2   when v(pd)=$&vd    rise=1
meas tran tpdh2  when v(pdh)=$&va   rise=1
meas tran tah3   when v(armh)=$&va  fall=2
meas tran tahb3  when v(armhb)=$&va rise=2
meas tran tpd3   when v(pd)=$&vd    fall=2
meas tran tpdh3  when v(pdh)=$&va   fall=2
meas tran tah4   when v(armh)=$&va  rise=3
meas tran tahb4  when v(armhb)=$&va fall=3
let d_pdh_fall       = (tpdh1 - tpd1)/1e-9
let d_armh_rise      = (tah1 - tar1)/1e-9
let d_armhb_fall     = (tahb1 - tar1)/1e-9
let d_armh_fall      = (tah2 - taf1)/1e-9
let d_armhb_rise     = (tahb2 - taf1)/1e-9
let d_pdh_rise       = (tpdh2 - tpd2)/1e-9
let d_armh_pd_fall   = (tah3 - tpd2)/1e-9
let d_armhb_pd_rise  = (tahb3 - tpd2)/1e-9
let d_pdh_rearm_fall = (tpdh3 - tpd3)/1e-9
let d_armh_pd_rise   = (tah4 - tpd3)/1e-9
let d_armhb_pd_fall  = (tahb4 - tpd3)/1e-9
echo "d_pdh_fall_ns = $&d_pdh_fall"
echo "d_pdh_rise_ns = $&d_pdh_rise"
echo "d_armh_rise_ns = $&d_armh_rise"
echo "d_armh_fall_ns = $&d_armh_fall"
echo "d_armhb_fall_ns = $&d_armhb_fall"
echo "d_armhb_rise_ns = $&d_armhb_rise"
echo "d_pd_disarm_armh_ns = $&d_armh_pd_fall"
echo "d_pd_disarm_armhb_ns = $&d_armhb_pd_rise"
echo "d_pd_release_pdh_ns = $&d_pdh_rearm_fall"
echo "d_pd_release_armh_ns = $&d_armh_pd_rise"
echo "d_pd_release_armhb_ns = $&d_armhb_pd_fall"
let delay = vmax(vmax(d_pdh_fall, d_pdh_rise), vmax(d_armh_rise, d_armh_fall))
let delay = vmax(delay, vmax(d_armhb_fall, d_armhb_rise))
let delay = vmax(delay, vmax(d_armh_pd_fall, d_armhb_pd_rise))
let delay = vmax(delay, vmax(d_pdh_rearm_fall, vmax(d_armh_pd_rise, d_armhb_pd_fall)))
echo "delay_ns = $&delay"

* ---- static current, each supply, late in each state ------------------
* states: PD, idle, armed, PD with arm high, then VDDD off
meas tran ia1 avg i(vdda) from=12n  to=19n
meas tran id1 avg i(vdls) from=12n  to=19n
meas tran ia2 avg i(vdda) from=32n  to=39n
meas tran id2 avg i(vdls) from=32n  to=39n
meas tran ia3 avg i(vdda) from=52n  to=59n
meas tran id3 avg i(vdls) from=52n  to=59n
meas tran ia4 avg i(vdda) from=150n to=159n
meas tran id4 avg i(vdls) from=150n to=159n
meas tran ia5 avg i(vdda) from=172n to=179n
meas tran id5 avg i(vdls) from=172n to=179n
meas tran ia0 avg i(vdda0) from=172n to=179n
meas tran id0 avg i(vdd0)  from=172n to=179n
let i_pd    = 1e9*(abs(ia1) + abs(id1))
let i_idle  = 1e9*(abs(ia2) + abs(id2))
let i_armed = 1e9*(abs(ia3) + abs(id3))
let i_pdarm = 1e9*(abs(ia4) + abs(id4))
let i_rearm = 1e9*(abs(ia5) + abs(id5))
let i_off   = 1e9*(abs(ia0) + abs(id0))
let a_pd    = -1e9*ia1
let d_pd    = -1e9*id1
let a_idle  = -1e9*ia2
let d_idle  = -1e9*id2
let a_armed = -1e9*ia3
let d_armed = -1e9*id3
let a_pdarm = -1e9*ia4
let d_pdarm = -1e9*id4
let a_off   = -1e9*ia0
echo "i_pd_vdda_na = $&a_pd"
echo "i_pd_vddd_na = $&d_pd"
echo "i_idle_vdda_na = $&a_idle"
echo "i_idle_vddd_na = $&d_idle"
echo "i_armed_vdda_na = $&a_armed"
echo "i_armed_vddd_na = $&d_armed"
echo "i_pd_armed_vdda_na = $&a_pdarm"
echo "i_pd_armed_vddd_na = $&d_pdarm"
echo "i_off_vdda_na = $&a_off"
let i_static = vmax(vmax(i_pd, i_idle), vmax(i_armed, i_pdarm))
let i_static = vmax(i_static, vmax(i_rearm, i_off))
echo "i_static_na = $&i_static"
.endc
.end
