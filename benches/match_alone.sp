* match_alone.sp  resonance of the drawn match on its own
* ------------------------------------------------------------------
.param c_array = 0.2238p                                   ; array drain, match bench at tt (run r22_match_tt)

* 1 A into the drain, coil supply at AC ground
Vsup  sup   0     dc {vdd}
Itest 0     drain dc 0 ac 1
Cdrn  drain 0     {c_array}
Xm    drain out   0     serpa_match
.include benches/offcore.inc
Xoff  sup   drain out   offcore
Rl    out   0     50

.control
ac lin 1001 700e6 1200e6
let zim = imag(v(drain))
meas ac f0 when zim=0 fall=1
let f0_mhz = f0 / 1e6
echo "f0_mhz = $&f0_mhz"
.endc
.end
