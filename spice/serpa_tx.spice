* ----------------------------------------------------------------------
* serpa_tx.spice  transmitter top, wires the four blocks
* ----------------------------------------------------------------------
.subckt serpa_tx rfin rfout en pd b3 b2 b1 b0 vdda vssa
Xbuf    rfin  clk   pd    vdda  vssa                    serpa_buf
Xpredrv clk   en    pd    g     vdda  vssa              serpa_predrv
Xpa     drain g     b3    b2    b1    b0   pd vdda vssa serpa_pa
Xmatch  drain rfout vdda  vssa                          serpa_match
.ends serpa_tx
