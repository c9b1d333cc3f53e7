* ----------------------------------------------------------------------
* serpa_tx.spice  transmitter top, wires the five blocks
* ----------------------------------------------------------------------
.subckt serpa_tx rfin rfout drain en pd arm b3 b2 b1 b0 vddd vdda vssa
Xls     pd    arm   vddd  vdda  vssa  pdh   armh  armhb serpa_ls
Xbuf    rfin  clk   armhb vdda  vssa                    serpa_buf
Xpredrv clk   en    pdh   g     vdda  vssa              serpa_predrv
Xwclk   clk   vssa  cparasitic    c=10f                         ; clk route to the pre-driver
Xpa     drain g     b3    b2    b1    b0   pdh  armh  vdda vssa serpa_pa
Xmatch  drain rfout vssa                                serpa_match
.ends serpa_tx
