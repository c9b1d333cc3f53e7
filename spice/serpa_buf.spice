* ------------------------------------------------------------------
* serpa_buf.spice  carrier buffer, the drawn core with its loop closed
* ------------------------------------------------------------------
* The core is drawn with the feedback resistor's end (fb) and the first
* stage's input (in1) as two ports on its left edge, so that the loop
* bench can open the loop there; serpa_buf's drawing joins them by a
* short wire.
.subckt serpa_buf rfin clk armb vdda vssa
Xcore  rfin  clk   armb  vdda  vssa  in1   in1   serpa_buf_core
.ends serpa_buf
