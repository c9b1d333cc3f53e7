* ------------------------------------------------------------------
* serpa_ls.spice  level shifters for PD and arm into VDDA
* ------------------------------------------------------------------
.subckt serpa_ls pd arm vddd vdda vssa pdh armh armhb

* input complements on VDDD
Xipn   pdb   pd    vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u         ; static
Xipp   pdb   pd    vddd  vddd  sg13_lv_pmos w=1u    l=0.13u         ; static
Xian   armb  arm   vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u         ; static
Xiap   armb  arm   vddd  vddd  sg13_lv_pmos w=1u    l=0.13u         ; static

* VDDD-off detector
* voff rises once VDDD falls below about 0.4 V. Its pull-up is the one VDDA PMOS
* with a VDDD-level gate, so it is a long, narrow stack that leaks a few nA when
* VDDD sits 0.24 V under VDDA.
Xdp1   vo1   vddd  vdda  vdda  sg13_lv_pmos w=0.15u l=2u            ; leak-limited pull-up
Xdp2   voff  vddd  vo1   vdda  sg13_lv_pmos w=0.15u l=2u            ; stacked for less leakage
Xdn    voff  vddd  vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u         ; trips at 0.34 to 0.53 V of VDDD

* PD latch, pdx low in power-down
Xpna   pdx   pd    vssa  vssa  sg13_lv_nmos w=1u    l=0.13u         ; overpowers the 0.3u PMOS from VDDD 1.08 V
Xpnb   pdy   pdb   vssa  vssa  sg13_lv_nmos w=1u    l=0.13u         ; same, other side
Xpnf   pdx   voff  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u         ; reads power-down while VDDD is off
Xppa   pdx   pdy   vdda  vdda  sg13_lv_pmos w=0.3u  l=0.13u         ; cross-coupled, weak
Xppb   pdy   pdx   vdda  vdda  sg13_lv_pmos w=0.3u  l=0.13u         ; cross-coupled, weak

* arm latch, armx low while arm is high
Xana   armx  arm   vssa  vssa  sg13_lv_nmos w=1u    l=0.13u         ; as the PD latch
Xanb   army  armb  vssa  vssa  sg13_lv_nmos w=1u    l=0.13u         ; as the PD latch
Xanf   army  voff  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u         ; arm read low while VDDD is off
Xapa   armx  army  vdda  vdda  sg13_lv_pmos w=0.3u  l=0.13u         ; cross-coupled, weak
Xapb   army  armx  vdda  vdda  sg13_lv_pmos w=0.3u  l=0.13u         ; cross-coupled, weak

* pdh
Xhpn   pdh   pdx   vssa  vssa  sg13_lv_nmos w=1u    l=0.13u         ; drives small gates and a 4u switch
Xhpp   pdh   pdx   vdda  vdda  sg13_lv_pmos w=2u    l=0.13u         ; balanced edges

* armh = NOR(armx, pdh), armhb its complement
Xgp1   ga    pdh   vdda  vdda  sg13_lv_pmos w=2u    l=0.13u         ; series pair, 2x
Xgp2   armh  armx  ga    vdda  sg13_lv_pmos w=2u    l=0.13u         ; series pair, 2x
Xgn1   armh  pdh   vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u         ; parallel
Xgn2   armh  armx  vssa  vssa  sg13_lv_nmos w=0.5u  l=0.13u         ; parallel
Xbn    armhb armh  vssa  vssa  sg13_lv_nmos w=1.5u  l=0.13u         ; 12u of header gate and the clamp
Xbp    armhb armh  vdda  vdda  sg13_lv_pmos w=3u    l=0.13u ng=2    ; balanced edges
.ends serpa_ls
