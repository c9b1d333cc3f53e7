* ----------------------------------------------------------------------
* serpa_tx.spice  transmitter macro, pin buffers and the five blocks
* ----------------------------------------------------------------------

* the macro
* Each logic pin enters through a kit buffer on VDDD, which gives the
* array's line switches and the shifters the edges they were sized for.
.subckt serpa_tx rfin rfout drain en pd arm b3 b2 b1 b0 vddd vdda vssa
Xben    en_buf  en    vddd  vssa  sg13g2_buf_2
Xbpd    pd_buf  pd    vddd  vssa  sg13g2_buf_2
Xbarm   arm_buf arm   vddd  vssa  sg13g2_buf_2
Xbb3    b3_buf  b3    vddd  vssa  sg13g2_buf_2
Xbb2    b2_buf  b2    vddd  vssa  sg13g2_buf_2
Xbb1    b1_buf  b1    vddd  vssa  sg13g2_buf_2
Xbb0    b0_buf  b0    vddd  vssa  sg13g2_buf_2

* the analog blocks
Xls     pd_buf  arm_buf vddd  vdda  vssa  pdh   armh  armhb   serpa_ls
Xbuf    rfin    clk   armhb vdda  vssa                        serpa_buf
Xpredrv clk     en_buf pdh  g     vdda  vssa                  serpa_predrv
Xpa     drain   g     b3_buf b2_buf b1_buf b0_buf pdh armh vdda vssa serpa_pa
Xmatch  drain   rfout vssa                                    serpa_match
.ends serpa_tx
