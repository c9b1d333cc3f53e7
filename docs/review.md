# Serpa design review record

## 1. Scope

The plan was reviewed against the specification before design work began, in one round of three
reviewers, and again by a second reading of the plan alone. Each finding below has a failing case,
the fix taken into the plan, and the bench or test that shows it. The status column says what the
latest run showed; a run that has not been made is marked so.

## 2. First review

Findings R1 to R8 are serious and R9 is minor. Each is listed with the test or run that covers it.

| # | Failing case | Severity | Fix | Test or run | Status |
|---|---|---|---|---|---|
| R1 | Bias tracked VDDA - V_GS, so code 15 fell to -3 to -4.6 dBm at slow_cold and clipped at fast_hot | serious | I_ref = (VDDA - V_D)/R_ref with a still V_D, R_D of 120 to 150 ohm, a swing window per corner | bench bias (rows swing_window_slow_cold, swing_window_fast_hot); rows pout_code15 and code_steps at slow_cold and fast_hot | STATUS_R1 |
| R2 | Match, R_D and unit current disagreed: code 14 at the knee at tt | serious | One exact match solution for R_D 120 to 150 ohm | bench match (rows match_load, match_resonance); row code_steps at tt | STATUS_R2 |
| R3 | Drain peaks near 2.2 V at fast_hot, over-stressing an off leg's cascode | serious | Three-device unit stack with a protection device at VDDA | bench pulse, figure stress_v (row pa_stress, 1.5 V) | STATUS_R3 |
| R4 | Cascode gates had no RF ground, 0.39 V ripple compressed the top steps | serious | MIM decoupling on each group line, about 10 pF split 8:4:2:1 | bench steps, figure ripple_mv; row code_steps | STATUS_R4 |
| R5 | First pulse after power-down was a runt; at M = 20 the wake-up took 3.4 us | serious | Two-flop release and a three-period hold-off in serpa_rz | bench wake at M = 20, both REF phases; Icarus test tests/logic/tb_release.sv | STATUS_R5 |
| R6 | Bit reader sampled where the RZ pulse ends and passed an NRZ stream | serious | Read a one at bit start + 83 ns and again at + 250 ns; a zero below 10% over its slot | known-answer tests in tests/meas/run.tcl (good, NRZ-stretched and 160 ns streams) | STATUS_R6 |
| R7 | BCLK high through power-down, so the first bit went out twice | serious | Registered BCLK, low in power-down, reset and hold-off; source presents bit 0 before release | Icarus test tests/logic/tb_release.sv; row tx_function_tt | STATUS_R7 |
| R8 | CODE not retimed: a 1.16 dB step inside a pulse | serious | CODE registered and applied only where rz is low | Icarus test tests/logic/tb_code.sv; tx bench with a code change between pulses | STATUS_R8 |
| R9 | Efficiency line ignored the coil loss | minor | Budget counts the coil loss; duty of g near 40 to 45% | bench pulse, figure drain_eff_pct (stretch row drain_eff) | STATUS_R9 |

## 3. Second reading

Four further cases came from reading the plan and the specification alone.

| # | Failing case | Severity | Fix | Test or run | Status |
|---|---|---|---|---|---|
| S1 | M = 2, all ones, CODE 7 to 8: the 8-leg line charges with the pulse, which comes out short or weak | serious | CODE is loaded during hold-off and at count 1 of every bit (as rz falls), and the group lines must settle within 150 ns | row group_line_settle (bench bias); Icarus test tests/logic/tb_code.sv | STATUS_S1 |
| S2 | The wake bench's "worst REF phase" can hide a first pulse that comes before the analog has settled | serious | Wake bench releases power-down just before and just after a REF edge and reports the longer | bench wake (figures t_wake_before_us, t_wake_after_us); tests/meas/run.tcl | STATUS_S2 |
| S3 | No configuration holds the extracted array to the pulse and step rows | serious | pa_core.toml of kind analog carries the pulse and steps benches on the extracted netlist | not built: the array is not drawn yet (signoff/pending) | open |
| S4 | CODE and M have no timing rule, so a change near a REF edge can be sampled as a wrong word | moderate | CODE and M change only on a BCLK rise or before release, like DATA | rule in rtl/serpa_rz.sv; datasheet and flow constraints not built yet (signoff/pending) | STATUS_S4 |
