* ------------------------------------------------------------------
* serpa_match.spice  tapped-capacitor match to 50 ohm
* ------------------------------------------------------------------
* Solved exactly at 922 MHz for 135 ohm at the drain (load only) with
* 0.18 pF of array drain capacitance and the pad loads. The coil, its
* loss and the pads are off-core parts, in benches/offcore.inc.

.subckt serpa_match drain out vssa

* tap
XC1   drain out   cap_cmim w=55.64u l=55.64u                     ; 4.65 pF
XC2   out   vssa  cap_cmim w=37.71u l=37.71u                     ; 2.14 pF

.ends serpa_match
