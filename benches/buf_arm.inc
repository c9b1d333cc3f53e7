* ------------------------------------------------------------------
* buf_arm.inc  carrier, arming and clk load for a buffer alone
* ------------------------------------------------------------------
* The deck places the buffer between rfin, clk, armb, vdda and ground.

.param vrf_pk = {2*sqrt(2*50*1e-4)}   ; -10 dBm available from 50 ohm

* supply
Vdda   vdda   0      {vdd}

* carrier, 50 ohm source and pad
Vrf    src    0      dc 0 sin(0 {vrf_pk} 922e6)
Rs     src    rfin   50
Xpad   rfin   0      cparasitic c=50f

* arm pin rises at 20 ns
* armb stands for the level shifter's armhb: it falls 0.6 ns after arm's
* rise, later than the shifter at every corner (0.36 ns at slow_cold, run
* bf_ls_slow_cold), with a 0.2 ns edge.
Varm   arm    0      pwl(0 0 20n 0 20.1n {vddd})
Varmb  armb   0      pwl(0 {vdd} 20.6n {vdd} 20.8n 0)

* clk route, then the pre-driver's input: its NAND3 with en and pd_b high,
* into its first inverter
Xwclk  clk    0      cparasitic c=10f
Xna    nd     clk    na    0     sg13_lv_nmos w=1.5u  l=0.13u ng=1
Xnb    na     vdda   nb    0     sg13_lv_nmos w=1.5u  l=0.13u ng=1
Xnc    nb     vdda   0     0     sg13_lv_nmos w=1.5u  l=0.13u ng=1
Xpa    nd     clk    vdda  vdda  sg13_lv_pmos w=2u    l=0.13u ng=1
Xpb    nd     vdda   vdda  vdda  sg13_lv_pmos w=1u    l=0.13u ng=1
Xpc    nd     vdda   vdda  vdda  sg13_lv_pmos w=1u    l=0.13u ng=1
Xn1    d1     nd     0     0     sg13_lv_nmos w=1.5u  l=0.13u ng=1
Xp1    d1     nd     vdda  vdda  sg13_lv_pmos w=1.5u  l=0.13u ng=1

* twice ngspice's reltol, as in buf_start.sp
.options reltol=2e-3
