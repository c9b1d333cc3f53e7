* predrv_edge.sp  g edges of the pre-driver into the array's g port
* ------------------------------------------------------------------

* clk edges, 10 to 90%, the slowest of serpa_buf's while it runs at each
* corner, chosen by the supply (runs pd_buf_start_*_sch)
.param clk_rise = {vdd < 1.14 ? 85p : vdd < 1.26 ? 67p : 59p}
.param clk_fall = {vdd < 1.14 ? 73p : vdd < 1.26 ? 56p : 50p}
.param period   = {1 / 922e6}

* supplies
Vdda  vdda   0     {vdd}
Vddd  vddd   0     {vddd}

* carrier as the buffer's clk, 50% duty at half VDDA
Vclk  clk    0     pulse(0 {vdd} 0.5n {clk_rise / 0.8} {clk_fall / 0.8}
+                  {period / 2 - clk_rise / 1.6 - clk_fall / 1.6} {period})

* pre-driver, enable high and PD low, into the armed array at code 15
* with its drain on the match
Xdrv  clk    vddd  0     g     vdda  0                    serpa_predrv
Xpa   drain  g     vddd  vddd  vddd  vddd  0 vdda vdda 0  serpa_pa
.include benches/offcore.inc
Xm    drain  rfout 0                                      serpa_match
Xoff  vdda   drain  rfout  offcore                              ; coil and pads
Rl    rfout  0     50

.save v(g) v(vdda)

.control
tran 5p 6.5n 0 20p

* three edges of each kind after 3 ns, once the drain swings, 10 to 90%
* of VDDA
let vlo  = 0.1 * v(vdda)[0]
let vhi  = 0.9 * v(vdda)[0]
define vmax(x1, x2) 0.5 * (x1 + x2 + abs(x1 - x2))
let rise = 0
let fall = 0
foreach k 1 2 3
  meas tran r1 when v(g)=$&vlo rise=$k td=3n
  meas tran r2 when v(g)=$&vhi rise=1 td=$&r1
  meas tran f1 when v(g)=$&vhi fall=$k td=3n
  meas tran f2 when v(g)=$&vlo fall=1 td=$&f1
  let rise = vmax(rise, r2 - r1)
  let fall = vmax(fall, f2 - f1)
end
let g_rise_ps = rise / 1e-12
let g_fall_ps = fall / 1e-12
let g_edge_ps = vmax(g_rise_ps, g_fall_ps)
echo "g_rise_ps = $&g_rise_ps"
echo "g_fall_ps = $&g_fall_ps"
echo "g_edge_ps = $&g_edge_ps"
.endc
.end
