* buf_arm.sp  drawn buffer alone, start-up from arm
* ------------------------------------------------------------------
.include benches/buf_arm.inc

Xbuf   rfin   clk    armb  vdda  0     serpa_buf

.control
save v(arm) v(clk)
tran 5p 160n 0 20p

* meas/buf_start.tcl reads arm and clk
set wr_singlescale
set wr_vecnames
wrdata buf_start.txt v(arm) v(clk)
.endc
.end
