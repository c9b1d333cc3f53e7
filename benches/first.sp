* first.sp  first pulse after the longest idle, code 15
* ------------------------------------------------------------------
* The idle is not simulated. vcas and the group lines start at one
* rail, as the longest run of zeros may leave them, with arm low, and
* the lines' precharged shares wait at VDDA as they do while disarmed.
* arm rises one REF period before the enable, and a second enable one
* bit later at 3 Mb/s gives a pulse inside a run of ones to hold the
* first against.
.param held = 0                                              ; start of vcas and lines, 0 or 1 of VDDA
.param t_arm = 0.24n                                         ; arm's rise, at the carrier's phase of 10 ns
.param t_en1 = {t_arm + 166.67n}                             ; first enable, one REF period later
.param t_en2 = {t_en1 + 333.33n}                             ; second enable, next bit at 3 Mb/s

* supplies
* VDDD reaches the kit buffers through its route and decoupling. Straight
* from the ideal source, ngspice failed to converge on that source's
* current as the enable's edge began, at slow_cold with the carrier at
* -16 dBm ("Timestep too small" on vddd's branch).
Vdda  vdda   0     {vdd}
Vddd  vddd_s 0     {vddd}
Rddd  vddd_s vddd  0.2                                       ; pad and route
Cddd  vddd   0     20p                                       ; logic supply decoupling

* carrier, -10 dBm available
.param t_rf_on = 0
.include benches/carrier.inc

* transmitter, placed block by block so that the array's inner nets keep their names
Xls   pd     arm   vddd  vdda  0     pdh   armh  armhb    serpa_ls
Xbuf  rfin   clk   armhb vdda  0                          serpa_buf
Xdrv  clk    en    pdh   g     vdda  0                    serpa_predrv
Xwclk clk    0     cparasitic c=10f                         ; clk route to the pre-driver
Xpa   drain  g     code  code  code  code  pdh armh vdda 0 serpa_pa
.include benches/offcore.inc
Xm    drain  rfout 0                                  serpa_match
Xoff  vdda   drain  rfout  offcore                              ; coil and pads
Rl    rfout  0     50

* pins through kit buffers on vddd: arm, two enables, and code 15 from
* one buffer, as the code pins never switch
* The pins reach their buffers through 50 ohm, as the logic's do.
* Straight from their ideal sources, ngspice failed to converge on a
* source's current at the first enable's edge at slow_cold once the kit
* buffer was extracted ("Timestep too small" on vcode's branch, then on
* varm's with vcode behind 50 ohm).
Varm  arm_s  0     pwl(0 0 {t_arm} 0 {t_arm + 0.1n} {vddd})
Rarm  arm_s  arm_a 50
Ven   en_s   0     pwl(0 0 {t_en1} 0 {t_en1 + 0.1n} {vddd} {t_en1 + 166.67n} {vddd} {t_en1 + 166.77n} 0
+                      {t_en2} 0 {t_en2 + 0.1n} {vddd} {t_en2 + 166.67n} {vddd} {t_en2 + 166.77n} 0)
Ren   en_s   en_a  50
Vpd   pd_s   0     dc 0
Rpd   pd_s   pd_a  50
Vcode cd_s   0     dc {vddd}
Rcode cd_s   cd_a  50
Xbarm arm    arm_a vddd 0 sg13g2_buf_2
Xben  en     en_a  vddd 0 sg13g2_buf_2
Xbpd  pd     pd_a  vddd 0 sg13g2_buf_2
Xbcd  code   cd_a  vddd 0 sg13g2_buf_2

* drooped state, every line on at code 15, and its level for the check
Vheld held_v 0     {held * vdd}
.ic v(xpa.vcas)={held * vdd}
+   v(xpa.line3)={held * vdd} v(xpa.line2)={held * vdd}
+   v(xpa.line1)={held * vdd} v(xpa.line0)={held * vdd}

.save v(rfout) v(drain) v(vdda) v(xpa.vcas) v(held_v)
.control
tran 5p 673n 0 20p
set wr_singlescale
set wr_vecnames
let swing = v(drain) - v(vdda)
wrdata first.txt v(rfout) swing v(xpa.vcas) v(held_v)
.endc
.end
