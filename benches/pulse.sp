* pulse.sp  one code-15 pulse, power, efficiency, device stress
* ------------------------------------------------------------------
* The blocks are placed here rather than through serpa_tx, so that
* the array's inner nodes keep their probe names once it is extracted.
.param t_rf_on = 0

* supplies, VDDD through its route and decoupling as in bench first
Vdda  vdda   0     {vdd}
Vddd  vddd_s 0     {vddd}
Rddd  vddd_s vddd  0.2                                       ; pad and route
Cddd  vddd   0     20p                                       ; logic supply decoupling

* carrier
.include benches/carrier.inc
.param rfin_dbm = -10                                  ; the input-range rows set -16 and -4

* transmitter, as wired in serpa_tx, and antenna load
Xls   pd     arm   vddd  vdda  0     pdh   armh  armhb    serpa_ls
Xbuf  rfin   clk   armhb vdda  0                          serpa_buf
Xdrv  clk    en    pdh   g     vdda  0                    serpa_predrv
Xwclk clk    0     cparasitic c=10f                         ; clk route to the pre-driver
Xpa   drain  g     b3    b2    b1    b0    pdh armh vdda 0 serpa_pa
.include benches/offcore.inc
Xm    drain  rfout 0                                  serpa_match
Xoff  vdda   drain  rfout  offcore                              ; coil and pads
Rl    rfout  0     50

* pins through kit buffers: one 166.67 ns enable inside a run of ones, code 15
* arm is high from the start to the enable's end, so the bias and the
* buffer are settled; the first pulse after an idle is bench first's.
* The enable rises 28.1 carrier cycles after the carrier starts, at the
* phase of the 260 ns run it replaces (46.1 cycles), because the
* envelope is read cycle by cycle and its width moves by up to a cycle
* with the carrier's phase at the edges.
Ven   en_a  0     pwl(0 0 30.4772n 0 30.5772n {vddd} 197.1472n {vddd} 197.2472n 0)
Varm  arm_a 0     pwl(0 {vddd} 197.1472n {vddd} 197.2472n 0)
Vpd   pd_a  0     dc 0
Vcode cd_a  0     dc {vddd}
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbarm arm   arm_a vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    cd_a  vddd 0 sg13g2_buf_2
Xb2   b2    cd_a  vddd 0 sg13g2_buf_2
Xb1   b1    cd_a  vddd 0 sg13g2_buf_2
Xb0   b0    cd_a  vddd 0 sg13g2_buf_2

.save v(rfout) i(vdda) l.xoff.l1#branch v(vdda) v(drain) v(g)
+ v(xpa.line3) v(xpa.line2) v(xpa.line1) v(xpa.line0)
+ v(xpa.xu0.mid)  v(xpa.xu1.mid)  v(xpa.xu2.mid)  v(xpa.xu3.mid)
+ v(xpa.xu4.mid)  v(xpa.xu5.mid)  v(xpa.xu6.mid)  v(xpa.xu7.mid)
+ v(xpa.xu8.mid)  v(xpa.xu9.mid)  v(xpa.xu10.mid) v(xpa.xu11.mid)
+ v(xpa.xu12.mid) v(xpa.xu13.mid) v(xpa.xu14.mid)
+ v(xpa.xu0.src)  v(xpa.xu1.src)  v(xpa.xu2.src)  v(xpa.xu3.src)
+ v(xpa.xu4.src)  v(xpa.xu5.src)  v(xpa.xu6.src)  v(xpa.xu7.src)
+ v(xpa.xu8.src)  v(xpa.xu9.src)  v(xpa.xu10.src) v(xpa.xu11.src)
+ v(xpa.xu12.src) v(xpa.xu13.src) v(xpa.xu14.src)

.control
* The run ends 8 ns after the enable falls. Every figure read the same
* as in a 225 ns run (runs pu_*_before against pu_*_205).
tran 5p 205n 0 20p

* waveforms for meas/pulse.tcl
set wr_singlescale
set wr_vecnames
let i_coil   = l.xoff.l1#branch
let i_supply = -i(vdda)
wrdata pulse.txt v(rfout) i_coil i_supply

* settled part of the pulse, 93 whole cycles
let p_inst = v(rfout) * v(rfout) / 50
meas tran p_rf avg p_inst from=80.4772n to=181.3452n
meas tran i_pa avg i_coil from=80.4772n to=181.3452n
let pout_ngspice = 10 * log10(p_rf / 1m)
let i_pa_pulse   = 1e3 * i_pa
echo "pout_ngspice_dbm = $&pout_ngspice"
echo "i_pa_pulse_ma = $&i_pa_pulse"

* peak voltage across any two terminals of a unit device
* The protection device's bulk is its own p-well at mid, and the other
* bulks are at vssa. stress_gds_v leaves the bulks out (gate oxide and
* channel only).
define vmax(x1, x2) 0.5 * (x1 + x2 + abs(x1 - x2))
let vd = v(drain)
let vg = v(g)
let va = v(vdda)
let stress     = 0
let stress_gds = 0
* unit nodes by literal name, which signoff maps onto the extraction
let mid0  = v(xpa.xu0.mid)
let mid1  = v(xpa.xu1.mid)
let mid2  = v(xpa.xu2.mid)
let mid3  = v(xpa.xu3.mid)
let mid4  = v(xpa.xu4.mid)
let mid5  = v(xpa.xu5.mid)
let mid6  = v(xpa.xu6.mid)
let mid7  = v(xpa.xu7.mid)
let mid8  = v(xpa.xu8.mid)
let mid9  = v(xpa.xu9.mid)
let mid10 = v(xpa.xu10.mid)
let mid11 = v(xpa.xu11.mid)
let mid12 = v(xpa.xu12.mid)
let mid13 = v(xpa.xu13.mid)
let mid14 = v(xpa.xu14.mid)
let src0  = v(xpa.xu0.src)
let src1  = v(xpa.xu1.src)
let src2  = v(xpa.xu2.src)
let src3  = v(xpa.xu3.src)
let src4  = v(xpa.xu4.src)
let src5  = v(xpa.xu5.src)
let src6  = v(xpa.xu6.src)
let src7  = v(xpa.xu7.src)
let src8  = v(xpa.xu8.src)
let src9  = v(xpa.xu9.src)
let src10 = v(xpa.xu10.src)
let src11 = v(xpa.xu11.src)
let src12 = v(xpa.xu12.src)
let src13 = v(xpa.xu13.src)
let src14 = v(xpa.xu14.src)

foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let vl = v(xpa.line0)
  if $unit lt 14
    let vl = v(xpa.line1)
  end
  if $unit lt 12
    let vl = v(xpa.line2)
  end
  if $unit lt 8
    let vl = v(xpa.line3)
  end
  let vm = mid{$unit}
  let vs = src{$unit}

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
