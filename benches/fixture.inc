* ------------------------------------------------------------------
* fixture.inc  supplies, carrier, macro and antenna load
* ------------------------------------------------------------------
* Set before this include: t_rf_on (ns, carrier starts). Pins en pd
* arm b3 b2 b1 b0 come from the including deck, through kit buffers.
* Benches that do not measure start-up let the carrier in at 650 ns,
* 184 ns ahead of the first sample: the buffer is at full swing within
* 50 ns (bench buf_start), and the quiet lead halves their run time.

* supplies
Vdda  vdda   0     {vdd}
Vddd  vddd   0     {vddd}

* carrier, -10 dBm available
.include benches/carrier.inc

Xtx   rfin   rfout drain en pd arm b3 b2 b1 b0 vddd vdda 0 serpa_tx
Rl    rfout  0     50
