* pulse.sp  one code-15 pulse, power, efficiency, device stress
* ------------------------------------------------------------------
.param t_rf_on = 0
.include benches/fixture.inc
.include spice/serpa_tx.spice

* pins through kit buffers: one 166.67 ns enable, code 15
Ven   en_a  0     pwl(0 0 150n 0 150.1n {vddd} 316.67n {vddd} 316.77n 0)
Vpd   pd_a  0     dc 0
Vcode cd_a  0     dc {vddd}
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    cd_a  vddd 0 sg13g2_buf_2
Xb2   b2    cd_a  vddd 0 sg13g2_buf_2
Xb1   b1    cd_a  vddd 0 sg13g2_buf_2
Xb0   b0    cd_a  vddd 0 sg13g2_buf_2

.save v(rfout) i(vdda) l.xtx.xmatch.l1#branch v(vdda) v(xtx.drain) v(xtx.g)
+ v(xtx.xpa.line3) v(xtx.xpa.line2) v(xtx.xpa.line1) v(xtx.xpa.line0)
+ v(xtx.xpa.xu0.mid)  v(xtx.xpa.xu1.mid)  v(xtx.xpa.xu2.mid)  v(xtx.xpa.xu3.mid)
+ v(xtx.xpa.xu4.mid)  v(xtx.xpa.xu5.mid)  v(xtx.xpa.xu6.mid)  v(xtx.xpa.xu7.mid)
+ v(xtx.xpa.xu8.mid)  v(xtx.xpa.xu9.mid)  v(xtx.xpa.xu10.mid) v(xtx.xpa.xu11.mid)
+ v(xtx.xpa.xu12.mid) v(xtx.xpa.xu13.mid) v(xtx.xpa.xu14.mid)
+ v(xtx.xpa.xu0.src)  v(xtx.xpa.xu1.src)  v(xtx.xpa.xu2.src)  v(xtx.xpa.xu3.src)
+ v(xtx.xpa.xu4.src)  v(xtx.xpa.xu5.src)  v(xtx.xpa.xu6.src)  v(xtx.xpa.xu7.src)
+ v(xtx.xpa.xu8.src)  v(xtx.xpa.xu9.src)  v(xtx.xpa.xu10.src) v(xtx.xpa.xu11.src)
+ v(xtx.xpa.xu12.src) v(xtx.xpa.xu13.src) v(xtx.xpa.xu14.src)

.control
tran 5p 450n 0 20p

* waveforms for meas/pulse.tcl
set wr_singlescale
set wr_vecnames
let i_coil   = l.xtx.xmatch.l1#branch
let i_supply = -i(vdda)
wrdata pulse.txt v(rfout) i_coil i_supply

* settled part of the pulse, 93 whole cycles
let p_inst = v(rfout) * v(rfout) / 50
meas tran p_rf avg p_inst from=200n to=300.868n
meas tran i_pa avg i_coil from=200n to=300.868n
let pout_ngspice = 10 * log10(p_rf / 1m)
let i_pa_pulse   = 1e3 * i_pa
echo "pout_ngspice_dbm = $&pout_ngspice"
echo "i_pa_pulse_ma = $&i_pa_pulse"

* peak voltage across any two terminals of a unit device
* The protection device's bulk is its own p-well at mid, and the other
* bulks are at vssa. stress_gds_v leaves the bulks out (gate oxide and
* channel only).
define vmax(x1, x2) 0.5 * (x1 + x2 + abs(x1 - x2))
let vd = v(xtx.drain)
let vg = v(xtx.g)
let va = v(vdda)
let stress     = 0
let stress_gds = 0
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vl = v(xtx.xpa.line0)
  if $unit lt 14
    let vl = v(xtx.xpa.line1)
  end
  if $unit lt 12
    let vl = v(xtx.xpa.line2)
  end
  if $unit lt 8
    let vl = v(xtx.xpa.line3)
  end
  let vm = v(xtx.xpa.xu{$unit}.mid)
  let vs = v(xtx.xpa.xu{$unit}.src)

  * protection (drain, VDDA, mid), code cascode (mid, line, src), switch (src, g, vssa)
  let q = vmax(abs(vd - va), abs(vd - vm))
  let q = vmax(q, abs(va - vm))
  let q = vmax(q, abs(vm - vl))
  let q = vmax(q, abs(vm - vs))
  let q = vmax(q, abs(vl - vs))
  let q = vmax(q, abs(vs - vg))
  let q = vmax(q, abs(vs))
  let q = vmax(q, abs(vg))

  * to the bulks, and the p-well's n-well at VDDA
  let p = vmax(q, abs(va))
  let p = vmax(p, abs(vm))
  let p = vmax(p, abs(vl))

  let stress     = vmax(stress, vecmax(p))
  let stress_gds = vmax(stress_gds, vecmax(q))
end
echo "stress_v = $&stress"
echo "stress_gds_v = $&stress_gds"
.endc
.end
