* stream.sp  whole transmitter at 3 Mb/s, ones at codes 1, 8, 15
* ------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.param t_rf_on = 0
.include benches/fixture.inc
.include spice/serpa_tx.spice

* one 166.67 ns enable a bit from 100 ns; each code changes as its
* pulse before ends, where the logic applies a new code
Ven   en_a  0     pwl(0 0 100n 0 100.1n {vddd} 266.67n {vddd} 266.77n 0
+ 433.33n 0 433.43n {vddd} 600n {vddd} 600.1n 0
+ 766.67n 0 766.77n {vddd} 933.33n {vddd} 933.43n 0)
Vpd   pd_a  0     dc 0
Vb3   b3_a  0     pwl(0 0 266.67n 0 266.77n {vddd})
Vb2   b2_a  0     pwl(0 0 600n 0 600.1n {vddd})
Vb1   b1_a  0     pwl(0 0 600n 0 600.1n {vddd})
Vb0   b0_a  0     pwl(0 {vddd} 266.67n {vddd} 266.77n 0 600n 0 600.1n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

.options reltol=2e-3

.save v(rfout) v(en)
.control
tran 5p 990n 0 25p

* waveforms for model/run.tcl
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(rfout) v(en)
.endc
.end
