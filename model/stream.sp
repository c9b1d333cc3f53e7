* stream.sp  whole transmitter at 3 Mb/s, ones at codes 1, 8, 15
* ------------------------------------------------------------------
.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST
.param t_rf_on = 0
.include benches/fixture.inc

* One 166.67 ns enable a bit from 20 ns. The buffer reaches full swing
* within 50 ns of the carrier's start, before the first pulse's power is
* read from 40 ns after its rise.
* Each code changes as the pulse before ends, where the logic applies a
* new code. Three ones in a row at M = 2 keep arm high from the start to
* the last enable's end.
Ven   en_a  0     pwl(0 0 20n 0 20.1n {vddd} 186.67n {vddd} 186.77n 0
+ 353.33n 0 353.43n {vddd} 520n {vddd} 520.1n 0
+ 686.67n 0 686.77n {vddd} 853.33n {vddd} 853.43n 0)
Varm  arm_a 0     pwl(0 {vddd} 853.33n {vddd} 853.43n 0)
Vpd   pd_a  0     dc 0
Vb3   b3_a  0     pwl(0 0 186.67n 0 186.77n {vddd})
Vb2   b2_a  0     pwl(0 0 520n 0 520.1n {vddd})
Vb1   b1_a  0     pwl(0 0 520n 0 520.1n {vddd})
Vb0   b0_a  0     pwl(0 {vddd} 186.67n {vddd} 186.77n 0 520n 0 520.1n {vddd})
Xben  en    en_a  vddd 0 sg13g2_buf_2
Xbarm arm   arm_a vddd 0 sg13g2_buf_2
Xbpd  pd    pd_a  vddd 0 sg13g2_buf_2
Xb3   b3    b3_a  vddd 0 sg13g2_buf_2
Xb2   b2    b2_a  vddd 0 sg13g2_buf_2
Xb1   b1    b1_a  vddd 0 sg13g2_buf_2
Xb0   b0    b0_a  vddd 0 sg13g2_buf_2

* Relax reltol to twice ngspice's default and let steps reach 30 ps to
* keep the bench within its CPU share. Against 25 ps no pulse power
* moves by more than 0.03 dB (fast_hot).
.options reltol=2e-3

.save v(rfout) v(en)
.control
tran 5p 905n 0 30p

* waveforms for model/run.tcl
set wr_singlescale
set wr_vecnames
wrdata stream.txt v(rfout) v(en)
.endc
.end
