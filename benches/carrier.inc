* ------------------------------------------------------------------
* carrier.inc  922 MHz carrier from a 50 ohm source
* ------------------------------------------------------------------
* The including deck sets t_rf_on (ns, carrier starts). A deck may set
* rfin_dbm after this file, since the last .param wins.

.param rfin_dbm = -10                                  ; available from 50 ohm, dBm

* open-circuit peak for a power available from 50 ohm
.func rf_peak(dbm) {sqrt(8 * 50 * 1e-3 * pwr(10, dbm / 10))}

Vrf   rf_src 0     dc 0 sin(0 {rf_peak(rfin_dbm)} 922e6 {t_rf_on * 1n})
Rrf   rf_src rfin  50
Xrf   rfin   0     cparasitic c=50f                      ; pad and route
