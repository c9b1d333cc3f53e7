* lines.sp  group line settling at the widest code changes
* ------------------------------------------------------------------
* Codes 1, 14, 1, 0, 15, 7, 15, each held one bit at 3 Mb/s (333 ns,
* the shortest a code lasts in use), changing as the logic changes
* them, between pulses. Enable stays low as it does between pulses, so
* g is held low and the carrier reaches no node of the array: the
* carrier is left off, and the run can take long steps.

* supplies, carrier off
Vdda  vdda  0     {vdd}
Vddd  vddd  0     {vddd}
Vrf   rfin  0     dc 0

* transmitter, as wired in serpa_tx, and antenna load
Xbuf  rfin  clk   armb  vdda  0                           serpa_buf
Xdrv  clk   en    pd    g     vdda  0                     serpa_predrv
Xwclk clk   0     cparasitic c=10f                        ; clk route to the pre-driver
Xpa   drain g     b3    b2    b1    b0    pd  arm vdda 0  serpa_pa
.include benches/offcore.inc
Xm    drain rfout 0                                   serpa_match
Xoff  vdda   drain  rfout  offcore                              ; coil and pads
Rl    rfout 0     50

* pins through kit buffers, armed throughout; PD and arm at VDDA level
Vlo   lo_a  0     dc 0
Vhi   hi_a  0     dc {vdd}
Xbpd  pd    lo_a  vdda 0 sg13g2_buf_2
Xbarm arm   hi_a  vdda 0 sg13g2_buf_2
Xbab  armb  lo_a  vdda 0 sg13g2_buf_2
Ven   en_a  0     dc 0
Vb3   b3_a  0     pwl(0 0 433.33n 0 433.43n {vddd} 766.67n {vddd} 766.77n 0
+                     1433.33n 0 1433.43n {vddd} 1766.67n {vddd} 1766.77n 0 2100n 0 2100.1n {vddd})
Vb2   b2_a  0     pwl(0 0 433.33n 0 433.43n {vddd} 766.67n {vddd} 766.77n 0
+                     1433.33n 0 1433.43n {vddd})
Vb1   b1_a  0     pwl(0 0 433.33n 0 433.43n {vddd} 766.67n {vddd} 766.77n 0
+                     1433.33n 0 1433.43n {vddd})
Vb0   b0_a  0     pwl(0 {vddd} 433.33n {vddd} 433.43n 0 766.67n 0 766.77n {vddd}
+                     1100n {vddd} 1100.1n 0 1433.33n 0 1433.43n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

.save v(b3) v(b2) v(b1) v(b0)
+ v(xpa.line3) v(xpa.line2) v(xpa.line1) v(xpa.line0)
.control
tran 100p 2.433u 0 500p
set wr_singlescale
set wr_vecnames
wrdata lines.txt v(b3) v(b2) v(b1) v(b0) v(xpa.line3) v(xpa.line2) v(xpa.line1) v(xpa.line0)
.endc
.end
