* match.sp  drain load, resonance and coil loss of the match
* ------------------------------------------------------------------

* array at code 15, its drain driven alone to read its capacitance
Vdda  vdda  0     {vdd}
Vcode code  0     {vdd}
Vpd   pd    0     0
Vghi  ghi   0     {vdd}
Vglo  glo   0     0
Vdhi  dhi   0     dc {vdd} ac 1
Vdlo  dlo   0     dc {vdd} ac 1
Xhi   dhi   ghi   code code code code pd code vdda 0 serpa_pa   ; armed
Xlo   dlo   glo   code code code code pd code vdda 0 serpa_pa

* match with the array's capacitance, 1 A into the drain, VDDA at AC ground
Vsup  sup   0     dc {vdd}
Itest 0     drain dc 0 ac 1
Cdrn  drain 0     0.17p
.include benches/offcore.inc
Xm    drain out   0  serpa_match
Xoff  sup    drain  out    offcore                              ; coil and pads
Rl    out   0     50

.control
* array drain capacitance, mean of g high and g low
ac lin 1 922e6 922e6
let c_hi = imag(-i(vdhi)) / (2 * pi * 922e6)
let c_lo = imag(-i(vdlo)) / (2 * pi * 922e6)
let c_d  = 0.5 * (c_hi + c_lo)
let c_d_pf = 1e12 * c_d
echo "c_drain_pf = $&c_d_pf"
set c_drain = $&c_d
alter cdrn = $c_drain

* drain impedance over frequency
ac lin 1001 700e6 1200e6
let z = v(drain)
let zim = imag(z)
meas ac f0 when zim=0 fall=1
let f0_mhz = f0 / 1e6
echo "f0_mhz = $&f0_mhz"

* at 922 MHz
ac lin 1 922e6 922e6
let w      = 2 * pi * 922e6
let z      = v(drain)
let rd     = real(z)
let y_net  = 1 / z - 1 / (3.68 + j(w * 12.7e-9)) - j(w * $c_drain)
let rd_net = 1 / real(y_net)
let p_coil = 0.5 * 3.68 * mag(v(drain) / (3.68 + j(w * 12.7e-9)))^2
let p_load = 0.5 * mag(v(out))^2 / 50
let loss   = 10 * log10(1 + p_coil / p_load)
echo "rd_ohm = $&rd"
echo "rd_load_ohm = $&rd_net"
echo "coil_loss_db = $&loss"
.endc
.end
