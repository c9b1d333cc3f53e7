* buf_core_arm.sp  drawn buffer core alone, start-up from arm
* ------------------------------------------------------------------
.include benches/buf_arm.inc

* loop closed in the deck, where serpa_buf's drawing joins fb and in1
Xbuf   rfin   clk    armb  vdda  0     in1   in1   serpa_buf_core

.control
save v(arm) v(clk)
tran 5p 160n 0 20p

* meas/buf_start.tcl reads arm and clk
set wr_singlescale
set wr_vecnames
wrdata buf_start.txt v(arm) v(clk)
.endc
.end
