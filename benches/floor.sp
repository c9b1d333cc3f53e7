* floor.sp  idle analog supply power, PD low, enable low, code 15
* ------------------------------------------------------------------
* Each block has a VDDA source of its own so that the floor can be
* split, and the match's coil has one too: in idle its current is the
* array's leakage. Vclk meters the pre-driver's gate load on clk.
* The run starts settled with PD low, the carrier starts at 0 and the
* buffer is at full swing within 50 ns, so meas/floor.tcl reads the
* whole carrier cycles from 100 ns to the end.

* supplies
Vbuf  vbuf   0     {vdd}
Vpre  vpre   0     {vdd}
Vpa   vpa    0     {vdd}
Vcoil vcoil  0     {vdd}
Vddd  vddd   0     {vddd}

* carrier, -10 dBm available from 50 ohm
Vrf   rf_src 0     dc 0 sin(0 0.2 922e6)
Rrf   rf_src rfin  50
Xrf   rfin   0     cparasitic c=50f                      ; pad and route

* transmitter, as wired in serpa_tx, and antenna load
Xbuf  rfin   clk   pd    vbuf  0                          serpa_buf
Vclk  clk    clkp  dc 0
Xdrv  clkp   en    pd    g     vpre  0                    serpa_predrv
Xpa   drain  g     b3    b2    b1    b0    pd  vpa   0    serpa_pa
Xm    drain  rfout vcoil 0                                serpa_match
Rl    rfout  0     50

* pins through kit buffers: PD and enable low, code 15
Vlow  lo_a  0     dc 0
Vcode cd_a  0     dc {vddd}
Xben  en    lo_a  vddd 0 sg13g2_buf_2
Xbpd  pd    lo_a  vddd 0 sg13g2_buf_2
Xb3   b3    cd_a  vddd 0 sg13g2_buf_2
Xb2   b2    cd_a  vddd 0 sg13g2_buf_2
Xb1   b1    cd_a  vddd 0 sg13g2_buf_2
Xb0   b0    cd_a  vddd 0 sg13g2_buf_2

.save i(vbuf) i(vpre) i(vpa) i(vcoil) i(vclk) v(clk)
.control
tran 5p 210n 0 20p
set wr_singlescale
set wr_vecnames
let i_buf  = -i(vbuf)
let i_pre  = -i(vpre)
let i_pa   = -i(vpa)
let i_coil = -i(vcoil)
let i_clk  = i(vclk)
wrdata floor.txt i_buf i_pre i_pa i_coil i_clk v(clk)
.endc
.end
