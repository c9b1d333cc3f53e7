* ------------------------------------------------------------------
* serpa_match.spice  tapped-capacitor match to 50 ohm
* ------------------------------------------------------------------
* Solved exactly at 922 MHz for 135 ohm at the drain (load only) with
* 0.18 pF of array drain capacitance and the pad loads below.

.subckt serpa_match drain out vdda vssa

* tap
XC1   drain out   cap_cmim w=55.64u l=55.64u                     ; 4.65 pF
XC2   out   vssa  cap_cmim w=37.71u l=37.71u                     ; 2.14 pF

* off-core coil, 12.7 nH, Q 20 at 922 MHz
L1    vdda  coil  12.7n
R1    coil  drain 3.68

* pads and wires
Xwd   drain vssa  cparasitic c=30f                              ; drain pad to the coil
Xwo   out   vssa  cparasitic c=30f                              ; RFOUT pad

.ends serpa_match
