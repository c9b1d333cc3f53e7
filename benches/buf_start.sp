* buf_start.sp  buffer start-up, clk and g figures
* ------------------------------------------------------------------

.param vrf_pk = {2*sqrt(2*50*1e-4)}

* supplies, VDDA split to meter each block
Vdda   vdda   0      {vdd}
Vddp   vddp   0      {vdd}
Vdls   vdls   0      {vdd}
Vddd   vddd   0      {vddd}

* carrier, 50 ohm source and pad
Vrf    src    0      dc 0 sin(0 {vrf_pk} 922e6)
Rs     src    rfin   50
Xpad   rfin   0      cparasitic c=50f

* pd released at 160 ns, arm raised at 250 ns, en at 0.53 us, through kit buffers
Vpd    pdin   0      pwl(0 {vddd} 160n {vddd} 160.1n 0)
Xbpd   pdpin  pdin   vddd  0     sg13g2_buf_2
Varm   armin  0      pwl(0 0 250n 0 250.1n {vddd})
Xbarm  armpin armin  vddd  0     sg13g2_buf_2
Ven    enin   0      pwl(0 0 530n 0 530.1n {vddd})
Xben   enpin  enin   vddd  0     sg13g2_buf_2

* level shifters, buffer and pre-driver
Xls    pdpin  armpin vddd  vdls  0     pdh   armh  armhb serpa_ls
Xbuf   rfin   clk    armhb vdda  0     serpa_buf
Xpre   clk    enpin  pdh   g     vddp  0     serpa_predrv
Xwclk  clk    0      cparasitic c=10f                         ; clk route to the pre-driver

* the array as its load: code 15, drain on the match and 50 ohm, own supply
Vdpa   vdpa   0      {vdd}
Vcode  cdin   0      {vddd}
Xbcd   code   cdin   vddd  0     sg13g2_buf_2
Xpa    drain  g      code  code  code  code  pdh   armh  vdpa  0     serpa_pa
.include benches/offcore.inc
Xm     drain  rfout  0       serpa_match
Xoff  vdpa   drain  rfout  offcore                              ; coil and pads
Rl     rfout  0      50

* twice ngspice's reltol: t_start reads the same, g's edges within 5 ps
.options reltol=2e-3

.control
save v(armpin) v(clk) v(g) v(vdda) v(vddd) i(vdda) i(vddp)
tran 5p 0.70u 0 20p

set wr_singlescale
set wr_vecnames
wrdata buf_start.txt v(armpin) v(clk)

* levels
let vsup  = v(vdda)[0]
let vhalf = 0.5*vsup
let vlo   = 0.1*vsup
let vhi   = 0.9*vsup
let vfull = 0.8*vsup
let tcar  = 1/922e6

* start-up: arm, then ten carrier periods in a row over 80% swing
let varm = 0.5*v(vddd)[0]
meas tran trel when v(armpin)=varm rise=1
let tw    = trel
let run   = 0
let tfull = 0
let tend  = 0.53u
while tw < tend
  let tw2 = tw + tcar
  meas tran cmax max v(clk) from=$&tw to=$&tw2
  meas tran cmin min v(clk) from=$&tw to=$&tw2
  if cmax - cmin > vfull
    if run = 0
      let tfull = tw
    end
    let run = run + 1
  else
    let run = 0
  end
  if run = 10
    break
  end
  let tw = tw2
end
if run = 10
  let t_start_ngspice_us = (tfull - trel)/1e-6
  echo "t_start_ngspice_us = $&t_start_ngspice_us"
end

* currents: power-down, disarmed, running with en low, pre-driver during a pulse
* Windows hold whole carrier cycles: clk's charge through the gate capacitances
* would otherwise bias a nanoampere mean. Even so, i_predrv_off_na reads to about
* +-20 nA only, so below fast_hot it shows the resolution and not the leakage.
let tp0 = 60n
let tp1 = tp0 + 87*tcar
let td0 = 170n
let td1 = td0 + 73*tcar
let tr0 = 0.33u
let tr1 = tr0 + 175*tcar
let tg0 = 0.55u
let tg1 = tg0 + 138*tcar
meas tran ipd   avg i(vdda) from=$&tp0 to=$&tp1
meas tran ipdp  avg i(vddp) from=$&tp0 to=$&tp1
meas tran idis  avg i(vdda) from=$&td0 to=$&td1
meas tran ibuf  avg i(vdda) from=$&tr0 to=$&tr1
meas tran ioff  avg i(vddp) from=$&tr0 to=$&tr1
meas tran ipre  avg i(vddp) from=$&tg0 to=$&tg1
let i_pd_buf_na    = -ipd/1e-9
let i_pd_predrv_na = -ipdp/1e-9
let i_disarm_buf_na = -idis/1e-9
let i_buf_ua       = -ibuf/1e-6
let i_predrv_off_na = -ioff/1e-9
let p_predrv_mw    = -ipre*vsup/1e-3
echo "i_pd_buf_na = $&i_pd_buf_na"
echo "i_pd_predrv_na = $&i_pd_predrv_na"
echo "i_disarm_buf_na = $&i_disarm_buf_na"
echo "i_buf_ua = $&i_buf_ua"
echo "i_predrv_off_na = $&i_predrv_off_na"
echo "p_predrv_mw = $&p_predrv_mw"

* clk swing and duty, running
meas tran clkmax max v(clk) from=$&tr0 to=$&tr1
meas tran clkmin min v(clk) from=$&tr0 to=$&tr1
let clkhigh = v(clk) gt vhalf
meas tran clkduty avg clkhigh from=$&tr0 to=$&tr1
let clk_swing_v  = clkmax - clkmin
let clk_duty_pct = 100*clkduty
echo "clk_swing_v = $&clk_swing_v"
echo "clk_duty_pct = $&clk_duty_pct"

* g edges and duty, en high
meas tran gr1 when v(g)=$&vlo rise=1 td=0.65u
meas tran gr2 when v(g)=$&vhi rise=1 td=$&gr1
meas tran gf1 when v(g)=$&vhi fall=1 td=0.65u
meas tran gf2 when v(g)=$&vlo fall=1 td=$&gf1
let g_rise_ps   = (gr2 - gr1)/1e-12
let g_fall_ps   = (gf2 - gf1)/1e-12
let ghigh = v(g) gt vhalf
meas tran gduty avg ghigh from=$&tg0 to=$&tg1
let g_duty_pct  = 100*gduty
echo "g_rise_ps = $&g_rise_ps"
echo "g_fall_ps = $&g_fall_ps"
echo "g_duty_pct = $&g_duty_pct"
.endc
.end
