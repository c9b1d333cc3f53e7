* ------------------------------------------------------------------
* core.inc  the macro's five blocks, wired, with their route loads
* ------------------------------------------------------------------
* The benches place this core behind kit buffers of their own, the
* same cell as the macro's, so that a bench can drive each pin apart.
* It wires the blocks as spice/serpa_tx.spice does and adds the route
* between them that the leaves' extractions leave out, which the
* macro's LVS would refuse as an ideal element.

.subckt serpa_core rfin rfout drain en pd arm b3 b2 b1 b0 vddd vdda vssa
Xls     pd    arm   vddd  vdda  vssa  pdh   armh  armhb serpa_ls
Xbuf    rfin  clk   armhb vdda  vssa                    serpa_buf
Xpredrv clk   en    pdh   g     vdda  vssa              serpa_predrv
Xwclk   clk   vssa  cparasitic    c=10f                         ; clk route, 8 fF in the macro's extraction
Xpa     drain g     b3    b2    b1    b0   pdh  armh  vdda vssa serpa_pa
Xmatch  drain rfout vssa                                serpa_match
.ends serpa_core
