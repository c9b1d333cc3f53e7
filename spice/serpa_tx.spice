* ----------------------------------------------------------------------
* serpa_tx.spice  transmitter macro, logic-pin buffers and the five blocks
* ----------------------------------------------------------------------

* the analog blocks, wired
* The benches place this core behind kit buffers of their own, the
* same cell as the macro's, so that a bench can drive each pin apart.
.subckt serpa_core rfin rfout drain en pd arm b3 b2 b1 b0 vddd vdda vssa
Xls     pd    arm   vddd  vdda  vssa  pdh   armh  armhb serpa_ls
Xbuf    rfin  clk   armhb vdda  vssa                    serpa_buf
Xpredrv clk   en    pdh   g     vdda  vssa              serpa_predrv
Xwclk   clk   vssa  cparasitic    c=10f                         ; clk route to the pre-driver
Xpa     drain g     b3    b2    b1    b0   pdh  armh  vdda vssa serpa_pa
Xmatch  drain rfout vssa                                serpa_match
.ends serpa_core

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
Xcore   rfin    rfout drain en_buf pd_buf arm_buf b3_buf b2_buf b1_buf b0_buf vddd vdda vssa serpa_core
.ends serpa_tx
