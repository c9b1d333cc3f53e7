* macro_pulse.sp  one code-15 pulse from the extracted macro
* ------------------------------------------------------------------
* As bench pulse, but through the macro's own pin buffers and wiring.
.param t_rf_on = 0

* supplies, VDDD through its route and decoupling as in bench pulse
Vdda  vdda   0     {vdd}
Vddd  vddd_s 0     {vddd}
Rddd  vddd_s vddd  0.2                                       ; pad and route
Cddd  vddd   0     20p                                       ; logic supply decoupling

* carrier
.include benches/carrier.inc

* macro, off-core parts and antenna load
Xtx   rfin   rfout drain en pd arm b3 b2 b1 b0 vddd vdda 0 serpa_tx
.include benches/offcore.inc
Xoff  vdda   drain rfout offcore
Rl    rfout  0     50

* logic pins, as bench pulse drives its buffers: one enable, code 15, armed
Ven   en     0     pwl(0 0 30.4772n 0 30.5772n {vddd} 197.1472n {vddd} 197.2472n 0)
Varm  arm    0     pwl(0 {vddd} 197.1472n {vddd} 197.2472n 0)
Vpd   pd     0     dc 0
Vb3   b3     0     dc {vddd}
Vb2   b2     0     dc {vddd}
Vb1   b1     0     dc {vddd}
Vb0   b0     0     dc {vddd}

.save v(rfout) i(vdda) l.xoff.l1#branch

.control
tran 5p 205n 0 20p

* waveforms for meas/pulse.tcl
set wr_singlescale
set wr_vecnames
let i_coil   = l.xoff.l1#branch
let i_supply = -i(vdda)
wrdata pulse.txt v(rfout) i_coil i_supply
.endc
.end
