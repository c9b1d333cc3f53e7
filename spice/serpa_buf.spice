* ------------------------------------------------------------------
* serpa_buf.spice  carrier buffer, self-biased inverter
* ------------------------------------------------------------------

* core
* The feedback loop's two ends are ports (fb, in1) so that the loop bench can break it at
* the resistor. serpa_buf below ties them together.
.subckt serpa_buf_core rfin clk pd vdda vssa fb in1

* headers and local decoupling
* The first stage has a rail of its own: on a shared one the gain stages' current
* modulates its PMOS source and closes a second loop around the feedback resistor.
Xhdr1  vb1   pd    vdda  vdda  sg13_lv_pmos w=4u    l=0.13u ng=2   ; under 30 mV drop, trip points stay equal
XCd1   vb1   vssa  cap_cmim     w=14u   l=14u                      ; 0.29 pF, first stage rail
Xhdr2  vb2   pd    vdda  vdda  sg13_lv_pmos w=8u    l=0.13u ng=4   ; gain stages, 11 mV drop at tt
XCd2   vb2   vssa  cap_cmim     w=20u   l=20u                      ; 0.6 pF, edge current of the gain stages

* input coupling
XCc    in1   rfin  cap_cmim     w=18u   l=18u                      ; 0.49 pF, input pole with XRf near 3 MHz
XRf    o1    fb    vssa  rppd   w=0.5u  l=20u  b=9                 ; 105 kohm, 4x the first stage's output resistance
Xwin   in1   vssa  cparasitic   c=5f                                ; top plate and gate wire

* self-biased first stage
Xn1    o1    in1   vssa  vssa  sg13_lv_nmos w=1.5u  l=0.13u ng=1   ; 31 uA at tt, o1 swings 0.2-0.9 V at slow_cold
Xp1    o1    in1   vb1   vdda  sg13_lv_pmos w=3u    l=0.13u ng=1   ; 2x nmos, bias near mid-rail

* gain stages, same ratio so the trip points match the bias
Xn2    o2    o1    vssa  vssa  sg13_lv_nmos w=1u    l=0.13u ng=1   ; light load on o1
Xp2    o2    o1    vb2   vdda  sg13_lv_pmos w=2u    l=0.13u ng=1   ; 2x nmos
Xn3    clk   o2    vssa  vssa  sg13_lv_nmos w=2u    l=0.13u ng=1   ; clk edges about 60 ps at tt
Xp3    clk   o2    vb2   vdda  sg13_lv_pmos w=4u    l=0.13u ng=2   ; 2x nmos

* power-down clamp and output wire
Xcl    clk   pd    vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u ng=1   ; holds clk once vb2 has decayed
Xwclk  clk   vssa  cparasitic   c=10f                               ; route to the pre-driver
.ends serpa_buf_core

.subckt serpa_buf rfin clk pd vdda vssa
Xcore  rfin  clk   pd    vdda  vssa  in1   in1   serpa_buf_core
.ends serpa_buf
