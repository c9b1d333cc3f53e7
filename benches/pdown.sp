* pdown.sp  power-down supply current, entered from a running macro
* ------------------------------------------------------------------
* The macro sends one code-15 pulse, then PD rises at 220 ns with en
* and arm low, as the logic holds them. Nodes behind the headers decay
* on leakage time constants of microseconds, so the current is read
* over two successive windows of 300 whole carrier cycles from 1.23 us
* in power-down on. The later window is the figure. It is printed when
* the two agree within 1 nA or 10%, or when the current still falls,
* since the later window then bounds the settled current from above; a
* current that still rises is refused.
.param t_rf_on = 0
.include benches/fixture.inc

* pins through kit buffers: one 166.67 ns enable with arm high, then PD;
* code 15 from one buffer, as the code pins never switch. With VDDD at 0
* every pin is low and the level shifters must read power-down from the
* start.
Ven   en_a  0    pwl(0 0 30n 0 30.1n {vddd} 196.67n {vddd} 196.77n 0)
Varm  arm_a 0    pwl(0 {vddd} 196.67n {vddd} 196.77n 0)
Vpd   pd_a  0    pwl(0 0 220n 0 220.1n {vddd})
Vcode cd_a 0    dc {vddd}
Xben  en   en_a vddd 0 sg13g2_buf_2
Xbarm arm  arm_a vddd 0 sg13g2_buf_2
Xbpd  pd   pd_a vddd 0 sg13g2_buf_2
Xbcd  b3   cd_a vddd 0 sg13g2_buf_2
Rb2   b2   b3   1                                    ; code pin from Xbcd
Rb1   b1   b3   1                                    ; code pin from Xbcd
Rb0   b0   b3   1                                    ; code pin from Xbcd

* leakage is nanoamperes under a carrier that moves microamperes through
* device capacitances: a tight abstol keeps the mean's error below 1 nA
* (reltol 1e-5 reads the same currents within 0.1 nA)
.options abstol=1e-14

.save i(vdda) v(rfout)
.control
* 100 ps steps read the current within 0.01% of 50 ps ones (fast_hot).
* The record ends 5 ps off the 10 ps grid that the steps keep in
* power-down. A record that ended on that grid stopped with VDDD at 0
* ("Timestep too small"): its steps came 2e-19 s short of the end, and
* a last step that small does not converge.
* With VDDD off at slow_cold the drawn level shifters' junctions leave
* gmin and source stepping without an operating point. ngspice then
* settles the circuit by a transient of its own, whose default 100 ns
* steps stall under KLU. 1 ns steps over 10 us reach it in about 20 s
* and leave a current that still falls by 0.2 nA over the windows, which
* the drift rule accepts. Runs whose stepping converges never use it.
optran 1 1 1 1n 10u 0
tran 50p 2.102005u 0 100p

* the pulse before power-down
meas tran rf_peak max v(rfout) from=30n to=220n
echo "pulse_peak_v = $&rf_peak"

* two windows from 1.23 us in power-down
let t0 = 1.45u
let t1 = t0 + 300 / 922e6
let t2 = t1 + 300 / 922e6
meas tran i_early avg i(vdda) from=$&t0 to=$&t1
meas tran i_late  avg i(vdda) from=$&t1 to=$&t2
let i_pd       = -1e6 * i_late
let i_pd_early = -1e6 * i_early
let drift_na   = 1e3 * (i_pd - i_pd_early)
echo "i_pd_early_ua = $&i_pd_early"
echo "i_pd_drift_na = $&drift_na"
if abs(drift_na) le 1 or abs(drift_na) le 100 * abs(i_pd) or drift_na lt 0
  echo "i_pd_ua = $&i_pd"
else
  echo "pdown: the current still rises, it has not settled"
end
.endc
.end
