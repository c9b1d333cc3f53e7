* ------------------------------------------------------------------
* serpa_predrv.spice  gated pre-driver, NAND3 and tapered inverters
* ------------------------------------------------------------------
.subckt serpa_predrv clk en pd g vdda vssa

* power-down inverter
Xnpd   pdb   pd    vssa  vssa  sg13_lv_nmos w=0.3u  l=0.13u ng=1   ; static, least size
Xppd   pdb   pd    vdda  vdda  sg13_lv_pmos w=0.6u  l=0.13u ng=1   ; static, least size

* NAND3
* clk sits nearest the output, so en and pdb settle the stack before it moves. The weak
* stack against the strong clk PMOS delays g's rise and trims its duty from 50 to about 45%.
Xna    nd    clk   na    vssa  sg13_lv_nmos w=1.5u  l=0.13u ng=1   ; duty trim, slow fall
Xnb    na    en    nb    vssa  sg13_lv_nmos w=1.5u  l=0.13u ng=1   ; stack of three, equal
Xnc    nb    pdb   vssa  vssa  sg13_lv_nmos w=1.5u  l=0.13u ng=1   ; stack of three, equal
Xpa    nd    clk   vdda  vdda  sg13_lv_pmos w=2u    l=0.13u ng=1   ; duty trim, fast rise
Xpb    nd    en    vdda  vdda  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds nd high, static
Xpc    nd    pdb   vdda  vdda  sg13_lv_pmos w=1u    l=0.13u ng=1   ; holds nd high, static

* tapered inverters, about 4x a stage
Xn1    d1    nd    vssa  vssa  sg13_lv_nmos w=1.5u  l=0.13u ng=1   ; drives 12u of gate
Xp1    d1    nd    vdda  vdda  sg13_lv_pmos w=1.5u  l=0.13u ng=1   ; weak on purpose, duty trim
Xn2    d2    d1    vssa  vssa  sg13_lv_nmos w=4u    l=0.13u ng=2   ; drives 60u of gate
Xp2    d2    d1    vdda  vdda  sg13_lv_pmos w=8u    l=0.13u ng=4   ; balanced edges at d2
Xn3    g     d2    vssa  vssa  sg13_lv_nmos w=18u   l=0.13u ng=9   ; g fall 63 ps at tt into the array
Xp3    g     d2    vdda  vdda  sg13_lv_pmos w=42u   l=0.13u ng=21  ; g rise 73 ps at tt into the array
Xwg    g     vssa  cparasitic   c=5f                                ; local output wire
.ends serpa_predrv
