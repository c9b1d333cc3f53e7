* ------------------------------------------------------------------
* offcore.inc  coil, its loss and the pad loads at the macro
* ------------------------------------------------------------------
* The kit has no inductor model and LVS refuses ideal elements, so the
* off-core parts live in the benches, between the coil supply and the
* macro's DRAIN and RFOUT pins.

.subckt offcore sup drain out
L1    sup   coil  12.7n                                   ; 12.7 nH, Q 20 at 922 MHz
R1    coil  drain 3.68                                    ; its series loss
Xwd   drain 0     cparasitic c=30f                        ; drain pad to the coil
Xwo   out   0     cparasitic c=30f                        ; RFOUT pad
.ends offcore
