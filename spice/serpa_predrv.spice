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
* g's edges follow d2's: the last stage alone at 1.5x moved g's rise at slow_cold only from
* 108 to 105 ps, so the middle stage grows with it (runs pd_var_base_slow_cold, pd_var_A_*).
* The wider stages draw 0.71 mW at tt during a pulse, and 0.92 mW at fast_hot (runs
* pd_buf_start_tt_drawn, pd_buf_start_fast_hot_drawn).
Xn1    d1    nd    vssa  vssa  sg13_lv_nmos w=3u    l=0.13u ng=1   ; drives 28u of gate
Xp1    d1    nd    vdda  vdda  sg13_lv_pmos w=4u    l=0.13u ng=1   ; weak on purpose, duty trim
Xn2    d2    d1    vssa  vssa  sg13_lv_nmos w=12u   l=0.13u ng=4   ; fast d2 fall for g's rise
Xp2    d2    d1    vdda  vdda  sg13_lv_pmos w=16u   l=0.13u ng=8   ; d2 rise for g's fall
Xn3    g     d2    vssa  vssa  sg13_lv_nmos w=28u   l=0.13u ng=7   ; g fall 72 ps at slow_cold (pd_predrv_edge_slow_cold)
Xp3    g     d2    vdda  vdda  sg13_lv_pmos w=60u   l=0.13u ng=15  ; g rise 77 ps at slow_cold (pd_predrv_edge_slow_cold)
.ends serpa_predrv
