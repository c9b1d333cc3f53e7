* codechg.sp  first pulse after a code change, 3 Mb/s, data 1010
* ------------------------------------------------------------------
* With data 1010 arm falls after each one, so every change is applied
* as arm falls and held two REF periods unarmed before the next burst.
* CODE moves 2 ns after the strobe of a one, the logic applies it as
* that one's pulse ends, and the next one carries the first pulse at
* the new code, the one after it the settled one it is held against.
* The six changes run as two parts of three, one run each. Ones from
* the first strobe at 834 ns, every second bit, at their codes:
*   part 1  0 7, 2 8, 4 8, 6 7, 8 7, 10 15, 12 15
*   part 2  0 15, 2 0 (no pulse), 4 15, 6 15, 8 1, 10 14, 12 14,
*           14 1, 16 1
* The widest changes, 0 to 15, 1 to 14 and 14 to 1, switch nearly all
* the line capacitance at once. Part 2 opens with a burst at code 15 so
* that 0 to 15 meets the lines as code 15 left them one bit earlier,
* not as they start after power-down.
.param part         = 1                                  ; 1 or 2
.param m_div        = 2
.param code         = {part < 2 ? 7 : 15}
.param pattern      = 1
.param t_pd_release = 160
.param t_rf_on      = 650
.include benches/logic.inc

* code changes in each part, part 1 first, at ns
.param code_b = {part < 2 ?  8 :  0}  t_code_b = 836
.param code_c = {part < 2 ?  7 : 15}  t_code_c = {part < 2 ? 2169.3 : 1502.7}
.param code_d = {part < 2 ? 15 :  1}  t_code_d = {part < 2 ? 3502.7 : 2836}
.param code_e = {part < 2 ? 15 : 14}  t_code_e = {part < 2 ? 1e6    : 3502.7}
.param code_f = {part < 2 ? 15 :  1}  t_code_f = {part < 2 ? 2e6    : 4836}

* record ends 210 ns after the last strobe, bit 12 or 16
.param t_stop = {part < 2 ? 5.044u : 6.378u}
.csparam t_end = {t_stop}

.include benches/fixture.inc

* KLU as signoff/serpa.toml sets it, so the bench costs the same in
* make long and in CI
.options klu

* the part, for the measurement
Vpart part_v 0 {part}

.save v(rfout) v(bclk_pin) v(part_v)
.control
tran 20p $&t_end 0 100p
set wr_singlescale
set wr_vecnames
wrdata codechg.txt v(rfout) v(bclk_pin) v(part_v)
.endc
.end
