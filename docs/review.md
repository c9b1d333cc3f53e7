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
| R1 | Bias tracked VDDA - V_GS, so code 15 fell to -3 to -4.6 dBm at slow_cold and clipped at fast_hot | serious | I_ref = (VDDA - V_D)/R_ref with a still V_D, R_D of 120 to 150 ohm, a swing window per corner | bench bias (rows swing_window_slow_cold, swing_window_fast_hot); rows pout_code15 and code_steps at slow_cold and fast_hot | Code 15 is -1.02 dBm at slow_cold and +4.15 dBm at fast_hot; the swing is 0.493 V at slow_cold (window 0.41 to 0.66 V) and 0.845 V at fast_hot (window 0.87 V), a ratio of 1.71 against the 1.7 budget line. V_D is 0.60 to 0.69 V, not the plan's 0.3 V (section 4) |
| R2 | Match, R_D and unit current disagreed: code 14 at the knee at tt | serious | One exact match solution for R_D 120 to 150 ohm | bench match (rows match_load, match_resonance); row code_steps at tt | R_D 123.6 ohm with the coil (134.9 ohm load only), resonance 925 MHz, coil loss 0.38 dB at tt; least code step 0.56 dB at tt |
| R3 | Drain peaks near 2.2 V at fast_hot, over-stressing an off leg's cascode | serious | Three-device unit stack with a protection device at VDDA | bench pulse, figure stress_v (row pa_stress, 1.5 V) | Unmet: 1.82 V at tt and 2.16 V at fast_hot, all of it across the protection device's drain-to-bulk junction; gate, drain and source pairs reach 1.34 V (stress_gds_v). Pending |
| R4 | Cascode gates had no RF ground, 0.39 V ripple compressed the top steps | serious | MIM decoupling on each group line, about 10 pF split 8:4:2:1 | bench steps, figure ripple_mv; row code_steps | Line ripple 30 mV at tt, 23 mV at slow_cold and 41 mV at fast_hot; least step 0.50 dB or more at every corner |
| R5 | First pulse after power-down was a runt; at M = 20 the wake-up took 3.4 us | serious | Two-flop release and a three-period hold-off in serpa_rz | bench wake at M = 20, both REF phases; Icarus test tests/logic/tb_release.sv | t_wake 0.83 us at tt, slow_cold and fast_hot, M = 20, first pulse within 1 dB; Icarus release tests pass |
| R6 | Bit reader sampled where the RZ pulse ends and passed an NRZ stream | serious | Read a one at bit start + 83 ns and again at + 250 ns; a zero below 10% over its slot | known-answer tests in tests/meas/run.tcl (good, NRZ-stretched and 160 ns streams) | Known-answer tests pass: a good stream and 160 ns pulses read clean, an NRZ-stretched one fails every one |
| R7 | BCLK high through power-down, so the first bit went out twice | serious | Registered BCLK, low in power-down, reset and hold-off; source presents bit 0 before release | Icarus test tests/logic/tb_release.sv; row tx_function_tt | Icarus release tests pass; tx bench reads 0 bit errors at tt, slow_cold and fast_hot |
| R8 | CODE not retimed: a 1.16 dB step inside a pulse | serious | CODE registered and applied only where rz is low | Icarus test tests/logic/tb_code.sv; tx bench with a code change between pulses | Icarus code test passes (code_q never moves while rz is high); the tx bench changes code between pulses and reads 0 errors |
| R9 | Efficiency line ignored the coil loss | minor | Budget counts the coil loss; duty of g near 40 to 45% | bench pulse, figure drain_eff_pct (stretch row drain_eff) | 35.1% at tt |

## 3. Second reading

Four further cases came from reading the plan and the specification alone.

| # | Failing case | Severity | Fix | Test or run | Status |
|---|---|---|---|---|---|
| S1 | M = 2, all ones, CODE 7 to 8: the 8-leg line charges with the pulse, which comes out short or weak | serious | CODE is loaded during hold-off and at count 1 of every bit (as rz falls), and the group lines must settle within 150 ns | rows group_line_settle (bench bias), code_change_power and code_change_width (bench codechg); Icarus test tests/logic/tb_code.sv | Lines settle in 64 ns at tt, 107 ns at slow_cold and 96 ns at fast_hot; bench codechg holds the first pulse after 7 to 8, 8 to 7 and 7 to 15 within 0.061 dB of the next one (slow_cold, the worst) and 167.4 to 167.9 ns wide |
| S2 | The wake bench's "worst REF phase" can hide a first pulse that comes before the analog has settled | serious | Wake bench releases power-down just before and just after a REF edge and reports the longer | bench wake (figures t_wake_first_us, t_wake_second_us, row wake_time); tests/meas/run.tcl | Wake bench releases 5 ns after and 5 ns before a REF edge: 0.83 and 0.67 us at every corner |
| S3 | No configuration holds the extracted array to the pulse and step rows | serious | pa_core.toml of kind analog carries the pulse and steps benches on the extracted netlist | not built: the array is not drawn yet (signoff/pending) | open |
| S4 | CODE and M have no timing rule, so a change near a REF edge can be sampled as a wrong word | serious | CODE and M change only on a BCLK rise or before release, like DATA | rule in rtl/serpa_rz.sv; datasheet and flow constraints not built yet (signoff/pending) | Rule in the logic; datasheet and flow constraints open |

## 4. Changes to the plan since the review

The output array's reference diode moved away from the plan. A low-density diode at V_D of about
0.3 V fell 140 mV from slow_cold to fast_hot and spread the unit current 2.1x, which missed
pout_code15 at slow_cold. The diode is now a long device at high density whose V_D rises from
0.60 V at slow_cold to 0.69 V at fast_hot, so it works against the supply and poly terms instead of
with them. This leaves 0.48 V across R_ref at slow_cold, so the unit current there leans more on
the supply than the plan assumed. The bias bench's rows (swing windows, line settling) and the
pulse and steps rows at every corner are the checks that cover the change.

The figures above come from the sign-off run of commit 9f036e5 on a clean clone (README.md,
section 2), on the schematic.
