* ------------------------------------------------------------------
* serpa_buf_core.spice  carrier buffer core, drawn with its loop open
* ------------------------------------------------------------------

* The feedback loop's two ends are ports (fb, in1) so that the loop bench can break it at
* the resistor. serpa_buf ties them together.
.subckt serpa_buf_core rfin clk armb vdda vssa fb in1

* headers and local decoupling
* The first stage has a rail of its own: on a shared one the later stages' current
* modulates its PMOS source and closes a second loop around the feedback resistor.
Xhdr1  vb1   armb  vdda  vdda  sg13_lv_pmos w=4u    l=0.13u ng=2   ; under 30 mV drop
XCd1   vb1   vssa  cap_cmim     w=14u   l=14u                      ; 0.29 pF, first stage rail
Xhdr2  vb2   armb  vdda  vdda  sg13_lv_pmos w=8u    l=0.13u ng=4   ; later stages, shared rail
XCd2   vb2   vssa  cap_cmim     w=20u   l=20u                      ; 0.6 pF, edge current of the gain stages

* input coupling
XCc    in1   rfin  cap_cmim     w=18u   l=18u                      ; 0.49 pF, input pole with XRf near 3 MHz
XRf    o1    fb    vssa  rhigh  w=0.5u  l=11.5u b=2                 ; 105 kohm, a fifth of rppd's area

* self-biased first stage
Xn1    o1    in1   vssa  vssa  sg13_lv_nmos w=1.5u  l=0.13u ng=1   ; 31 uA at tt, gain 2.3 at slow_cold
Xp1    o1    in1   vb1   vdda  sg13_lv_pmos w=3u    l=0.13u ng=1   ; 2x nmos, bias near mid-rail

* second stage, self-biased behind its own coupling
* At slow_cold a self-biased inverter has a gain of only about 2 at 922 MHz, and a
* DC-coupled stage after it turns its trip-point offset, times a DC gain near 24,
* into a shift of clk's duty. Coupling here keeps o2 at the second stage's own trip
* point, so only the slicer's offset against it reaches the duty.
XCc2   in2   o1    cap_cmim     w=6u    l=6u                       ; 54 fF, about 6x the stage's gates
XRf2   o2    in2   vssa  rhigh  w=0.5u  l=12u  b=2                 ; 110 kohm
Xn2    o2    in2   vssa  vssa  sg13_lv_nmos w=1u    l=0.13u ng=1   ; 21 uA at tt
Xp2    o2    in2   vb2   vdda  sg13_lv_pmos w=2u    l=0.13u ng=1   ; 2x nmos

* slicer and output stage
Xn3    o3    o2    vssa  vssa  sg13_lv_nmos w=1u    l=0.13u ng=1   ; same devices as the second stage
Xp3    o3    o2    vb2   vdda  sg13_lv_pmos w=2u    l=0.13u ng=1   ; 2x nmos
Xn4    clk   o3    vssa  vssa  sg13_lv_nmos w=2u    l=0.13u ng=1   ; clk edges about 60 ps at tt
Xp4    clk   o3    vb2   vdda  sg13_lv_pmos w=4u    l=0.13u ng=2   ; 2x nmos

* disarm clamp
Xcl    clk   armb  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; holds clk once vb2 has decayed
.ends serpa_buf_core
