* ------------------------------------------------------------------
* fixture.inc  supplies, carrier, macro and antenna load
* ------------------------------------------------------------------
* Set before this include: t_rf_on (ns, carrier starts). The core's pins en pd
* arm b3 b2 b1 b0 come from the including deck, through kit buffers like the macro's.
* A bench that does not measure start-up lets the carrier in at least
* 54 ns ahead of the first pulse it reads (780.1518 ns for the first
* sample at 834 ns). The buffer is armed and biased by then, and the
* first pulse's envelope reads as with the carrier in at 650 ns (runs
* h1_*_before against h1_*_a1). The carrier moves by whole cycles (120
* from 650 ns), which keeps its phase against the pulses.

* supplies
Vdda  vdda   0     {vdd}
Vddd  vddd   0     {vddd}

* carrier, -10 dBm available
.include benches/carrier.inc

.include benches/core.inc
Xtx   rfin   rfout drain en pd arm b3 b2 b1 b0 vddd vdda 0 serpa_core
.include benches/offcore.inc
Xoff  vdda   drain rfout                                 offcore   ; coil and pads
Rl    rfout  0     50
