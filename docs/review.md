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
| R1 | Bias tracked VDDA - V_GS, so code 15 fell to -3 to -4.6 dBm at slow_cold and clipped at fast_hot | serious | I_ref = (VDDA - V_D)/R_ref with a still V_D, R_D of 120 to 150 ohm, a swing window per corner | bench bias (rows swing_window_slow_cold, swing_window_fast_hot); rows pout_code15 and code_steps at slow_cold and fast_hot | Code 15 is -1.41 dBm at slow_cold and +4.05 dBm at fast_hot; the swing (bench swing) is 0.472 V at slow_cold (window 0.41 to 0.66 V) and 0.826 V at fast_hot (window 0.87 V), a ratio of 1.75 against the 1.7 budget line. V_D is about 0.40 V at every corner (section 4) |
| R2 | Match, R_D and unit current disagreed: code 14 at the knee at tt | serious | One exact match solution for R_D 120 to 150 ohm | bench match (rows match_load, match_resonance); row code_steps at tt | R_D 123.6 ohm with the coil (134.9 ohm load only), resonance 925 MHz, coil loss 0.38 dB at tt; least code step 0.56 dB at tt |
| R3 | Drain peaks near 2.2 V at fast_hot, over-stressing an off leg's cascode | serious | Three-device unit stack with a protection device at VDDA | bench pulse, figure stress_v (row pa_stress, 1.5 V) | Met: 1.34 V at fast_hot, 1.22 V at tt, 1.12 V at slow_cold, with each protection device in an isolated p-well tied to its source (section 4). Before that the drain-to-bulk junction reached 2.16 V at fast_hot |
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
pout_code15 at slow_cold. A long diode at high density (V_D 0.60 to 0.69 V) came next and met the
corners, but its V_D rose 33 mV from cold to hot at the slow corner, so slow-hot fell 0.6 dB below
slow_cold and missed -2 dBm over mismatch (R10). The diode is now 15/16 um, near its
zero-temperature point, with V_D about 0.40 V at every corner, and the unit current moves 1.72x
from the weaker slow corner to fast_hot. The replica is a quarter of a unit at the unit's density,
fed 15x from the PMOS mirror.

The protection device of each unit, and the replica's, sits in an isolated p-well (nBuLay under an
n-well ring at VDDA) tied to its own source. The kit carries the device: its process specification
lists an isolated NMOS for the 1.2 V module (SG13G2 Process Specification, section 2.3, iNMOS), the
layout rules give its ring and enclosures (SG13G2 Layout Rules, section 6.5, nmosi), the KLayout
LVS deck takes an n-MOS bulk from an isolated p-well as a net of its own, and Magic's extraction
keeps wells over nBuLay off the substrate.

The pulse, swing and stress figures above come from design runs of 2026-12-23 (`signoff sim
signoff/serpa.toml pulse swing -j 3`, schematic); the others from the sign-off run of commit 9f036e5
on a clean clone (README.md, section 2), on the schematic.

## 5. Second review

The landed circuit was read again against the specification. Finding R10 concerns the bias.

| # | Failing case | Severity | Fix | Test or run | Status |
|---|---|---|---|---|---|
| R10 | One replica finger set every leg's current: code 15 at slow-hot gave -0.93 to -2.21 dBm over ten mismatch samples | serious | A replica of a quarter unit at the unit's density, a reference diode near its zero-temperature point | rows pout_code15_mismatch_slow (bench pulse, slow_cold at -20 and 85 C, ten samples) and swing_mismatch_fast_hot (bench swing, ten samples) | Met: -1.92 dBm worst at slow_cold and -1.71 dBm at 85 C; swing 0.859 V worst at fast_hot. Records in doc/failures.md, section 4 |
