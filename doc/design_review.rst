=====================
Serpa design review
=====================

1. Scope
========

The plan was reviewed against the specification before design work began, by reviewers who had
no part in it, each working concrete cases through it. Findings R1 to R9 came from that round.
S1 to S4 came from a second reading of the plan alone. R10 to R15 came from a review of the
landed circuit at commit 43ce164, checked by runs on a clean clone, the pulse bench at the
crossings with ten fixed-seed mismatch samples among them. R16 to R23 came from runs of the
landed macro at commit 480a9be and a reading of the second plan (arming and supply domains).
R24 to R27 came from runs of the armed macro at commit ef49f95, on a clean clone and at points
the project does not run. Each finding has its failing case,
the fix taken, and the test or run that covers it. The status column gives what the latest run
named there showed, and a run that has not been made is marked so.

2. First review
===============

Findings R1 to R8 are serious and R9 is minor. The table lists each with the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 20 20 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The bias tracked VDDA - V_GS, so code 15 fell to -3 to -4.6 dBm at slow_cold and clipped
       at fast_hot
     - serious
     - I_ref = (VDDA - V_D) / R_ref with a still V_D, R_D of 120 to 150 ohm, a swing window per
       corner
     - bench bias (rows swing_window_slow_cold, swing_window_fast_hot), rows pout_code15 and
       code_steps at slow_cold and fast_hot
     - Code 15 -1.16 dBm at slow_cold and +4.21 dBm at fast_hot, swing 0.484 V at slow_cold
       and 0.854 V at fast_hot, a ratio of 1.76 (CI run of commit afca4cc, extracted array)
   * - R2
     - Match, R_D and unit current disagreed, so code 14 sat at the knee at tt
     - serious
     - One exact match solution for R_D of 120 to 150 ohm
     - bench match (rows match_load, match_resonance), row code_steps at tt
     - R_D 123.5 ohm with the coil (134.9 ohm load only), resonance 912.4 MHz with the
       extracted array's 0.224 pF at the drain, coil loss 0.38 dB at tt (CI run of commit afca4cc, extracted array)
   * - R3
     - The drain peaks near 2.2 V at fast_hot and over-stresses an off leg's cascode
     - serious
     - Three-device unit stack with a protection device whose gate is at VDDA
     - bench pulse, figures stress_v (row pa_stress) and stress_gds_v (row pa_stress_oxide)
     - Met: 1.34 V at fast_hot, 1.23 V at tt and 1.12 V at slow_cold, with each protection
       device in an isolated p-well tied to its source (section 5). Before that, its
       drain-to-bulk junction reached 2.16 V at fast_hot (CI run of commit afca4cc, extracted array)
   * - R4
     - The cascode gates had no RF ground, and a 0.39 V ripple compressed the top steps
     - serious
     - MIM decoupling on each group line, about 10 pF split 8:4:2:1
     - bench steps, figure ripple_mv, row code_steps
     - Line ripple 13 to 22 mV, least step 0.50 dB or more at every corner (CI run of commit afca4cc, extracted array)
   * - R5
     - The first pulse after power-down was a runt, and at M = 20 the wake-up took 3.4 us
     - serious
     - Two-flop release and a three-period hold-off in serpa_rz
     - bench wake at M = 20 at both REF phases (row wake_time), Icarus test
       tests/logic/tb_release.sv
     - t_wake 0.83 us at every corner, first pulse within 1 dB (CI run of commit afca4cc, extracted array). The Icarus release
       tests pass
   * - R6
     - The bit reader sampled where the RZ pulse ends and passed an NRZ stream
     - serious
     - A one is read at bit start + 83 ns and again at + 250 ns, and a zero stays below 10% over
       its slot
     - known-answer tests in tests/meas/run.tcl (good, NRZ-stretched and 160 ns streams)
     - The tests pass in every CI run. A good stream and 160 ns pulses read clean, and an
       NRZ-stretched one fails every one
   * - R7
     - BCLK was high through power-down, so the first bit went out twice
     - serious
     - Registered BCLK, low in power-down, reset and hold-off. The source presents bit 0 before
       release
     - Icarus test tests/logic/tb_release.sv, rows tx_function_tt and tx_function
     - The Icarus release tests pass, and the tx bench reads 0 bit errors at every corner
       (CI run of commit afca4cc, extracted array)
   * - R8
     - CODE was not retimed, which gave a 1.16 dB step inside a pulse
     - serious
     - CODE is registered and applied only where rz is low
     - Icarus test tests/logic/tb_code.sv, tx bench with a code change between pulses
     - The Icarus code test passes (code_q never moves while rz is high), and the tx bench
       changes code between pulses with 0 errors
   * - R9
     - The efficiency line ignored the coil loss
     - minor
     - The budget counts the coil loss, and g's duty is near 40 to 45%
     - bench pulse, figure drain_eff_pct (stretch row drain_eff)
     - Met: 35.0% at tt (CI run of commit afca4cc, extracted array), 33.9% on the schematic (`signoff sim signoff/serpa.toml pulse
       --schematic`, commit afca4cc)

3. Second reading
=================

Four further cases came from reading the plan and the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 20 20 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - M = 2, all ones, CODE 7 to 8: the 8-leg line charges with the pulse, which comes out
       short or weak
     - serious
     - CODE is loaded during hold-off and at count 1 of every bit (as rz falls), and the group
       lines must settle within 150 ns
     - rows group_line_settle (bench bias), code_change_power and code_change_width (bench
       codechg), Icarus test tests/logic/tb_code.sv
     - Lines settle in 21 to 69 ns (CI run of commit afca4cc, extracted array). The first pulse after 7 to 8, 8 to 7 and 7 to 15
       is within 0.006 dB of the next and 166.7 to 168.0 ns wide (make long at commit b7ae1bf)
   * - S2
     - The wake bench's worst REF phase can hide a first pulse that comes before the analog has
       settled
     - serious
     - The wake bench releases power-down just before and just after a REF edge and reports the
       longer
     - bench wake (figures t_wake_first_us, t_wake_second_us, row wake_time), tests/meas/run.tcl
     - 0.83 and 0.67 us at every corner (CI run of commit afca4cc, extracted array)
   * - S3
     - No configuration holds the extracted array to the pulse and step rows
     - serious
     - The array is drawn, and serpa_pa's cell in signoff/serpa.toml has its layout, so the
       pulse, steps and mismatch steps benches simulate the extracted array. signoff/pa_core.toml
       (kind analog) holds its DRC, LVS, extraction and a row on the array alone
     - signoff run of signoff/serpa.toml and signoff/pa_core.toml
     - Met: serpa_pa is drawn and extracted, signoff/pa_core.toml ends SIGNOFF PASS (DRC
       clean, LVS matched on 120 devices, group_weights_extracted 0.14%, both faults caught),
       and pout_code15, code_steps and code_steps_mismatch are met on the extracted array at
       every corner (CI run of commit afca4cc, extracted array)
   * - S4
     - CODE and M have no timing rule, so a change near a REF edge can be sampled as a wrong word
     - serious
     - CODE and M change only on a BCLK rise or before release, like DATA
     - rule in rtl/serpa_rz.sv, datasheet and flow constraints
     - Met: the logic holds the rule and its Icarus tests keep it. The datasheet states it
       (section 5.1), and flow/serpa_rz.sdc gives it as input delays from the REF edge that
       raises BCLK, met with 0.093 ns of slack or more at the slow and fast corners
       (`signoff sim signoff/serpa.toml flow`, commit 5068b49)

4. Review of the landed circuit
===============================

The landed circuit (commit 43ce164) was read again with its changed bias, and checked by runs on
a clean clone. R15 is moderate and the others are serious.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 20 20 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R10
     - One replica finger (1.33 x 0.2 um) set every leg's current. At slow-hot code 15 gave
       -1.59 dBm nominal and -0.93 to -2.21 dBm over ten samples, four below -2 dBm. At
       fast-cold it reached +5.51 dBm with mismatch
     - serious
     - The replica is a quarter of a unit at the unit's current density (Xrpr, Xrcas and Xrsw
       in 2, 3 and 2 fingers), fed 15x from the PMOS mirror. The reference diode is 15/16 um,
       near its zero-temperature point, so V_D stays near 0.40 V at every corner and slow-hot
       loses nothing against slow_cold
     - rows pout_code15_mismatch_slow (bench pulse, ten samples at slow_cold at -20 and at
       85 C) and swing_mismatch_fast_hot (bench swing, ten samples at fast_hot)
     - Met on the extracted array: code 15 -1.57 dBm worst over ten samples at slow_cold and
       -1.40 dBm at slow-hot, the fast_hot swing 0.834 to 0.866 V over ten samples (commit
       d9f16ff, `signoff sim signoff/serpa.toml pulse swing -j 5`). Records A11 to A18 in
       doc/failures.md
   * - R11
     - The array's current depends on its ground return: 1 mV between the replica's source and
       a leg's switch source moves every leg by 0.7%, and a 2.3 ohm strap costs the whole margin
     - serious
     - The replica at the row's centre with its source tapped to the switch-source bus there,
       and wide stacked source and drain buses
     - worst drop from the drawn straps, printed by layout/serpa_pa.tcl (at most 3 mV),
       doc/layout.md
     - Met: 1.38 mV from the replica's source to the worst leg at the fast_hot peak of 11.7 mA
       (`make layout` at commit f96d441, doc/layout.md section 4)
   * - R12
     - The worst code changes were not tested: 1 to 14, 3 to 12 and 0 to 15 turn on nearly all
       the line capacitance at once
     - serious
     - The replica's current rose from 50 to about 150 uA with R10, which refills the lines
       three times faster. Each line's precharged share of its decoupling is kept
     - bench lines at every corner (row line_settle_wide_changes: 0 to 15, 1 to 14, 14 to 1
       and 7 to 15), bench codechg at every corner with 0 to 15, 1 to 14 and 14 to 1 added
       (rows code_change_power and code_change_width in long/serpa_long.toml, make long)
     - Met: the lines settle in 87.3 ns at slow_cold (1 to 14), 67.7 ns at tt and 48.9 ns at
       fast_hot (CI run of commit afca4cc, extracted array). The first pulse after each change is within 0.006 dB of the next and
       166.7 to 168.0 ns wide at every corner (make long at commit b7ae1bf, doc/long_rows.md)
   * - R13
     - The wake bench's reference macro took its code from the logic, whose clear in power-down
       emptied its lines too, so its settled pulse was as young as the one under test
     - serious
     - The reference macro has static code pins of its own and its pulse comes 1.5 us or more
       after its lines load
     - bench wake (row wake_time)
     - Met: t_wake 0.829 us at every corner, the first pulse within 1 dB of the reference
       macro's settled pulse; the releases 5 ns before and after a REF edge give 0.672 and
       0.829 us (CI run of commit afca4cc, extracted array)
   * - R14
     - The pre-driver was tuned on a stand-in load of 15 small switches with grounded drains
     - serious
     - buf_start and buf_loop load g with serpa_pa itself (code 15, drain on the match)
     - benches buf_start and buf_loop
     - Met: start-up 0.020 to 0.046 us and phase margin 75.4 to 83.1 deg. With the array as its
       load, the pre-driver's last stage was resized, and g's duty reads 41.5 to 45.9% with
       edges of 64 to 102 ps (CI run of commit afca4cc, extracted array)
   * - R15
     - Power-down current was read 1 to 1.5 us into a transient started from the fallback
       operating point, so a floating node or a decay current could be read as leakage
     - moderate
     - pdown enters power-down from a running macro and reads the current once it has settled
     - bench pdown (row pd_current)
     - Met: 0.024 uA at slow_cold, 0.036 uA at tt and 0.45 uA at fast_hot, read 2.25 to 2.9 us
       into power-down after a pulse. The current still falls by 5 to 6 nA between the bench's
       two windows, so the later one is taken as an upper bound (CI run of commit afca4cc, extracted array)

5. Review of the landed macro and the second plan
=================================================

The landed macro (commit 480a9be) was run on a clean clone, then in cases the project had not
run (split supplies, the carrier's level and frequency, another mismatch seed, other code
changes), and the second plan (arming, supply domains, the drawn macro) was read against the
specification by a reviewer who had no part in it. R16 and R17 are serious, R18 to R23 minor.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 20 20 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R16
     - VDDA PMOS gates driven at VDDD level leak when VDDD is below VDDA: 6.98 uA in power-down
       at ff, 85 C, VDDA 1.32 V and VDDD 1.08 V
     - serious
     - PD and arm enter VDDA through serpa_ls, two cross-coupled shifters with no static
       current and a detector that forces power-down while VDDD is off
     - rows pd_current_vddd_low, pd_current_vddd_high, pd_current_vddd_off (bench pdown), and
       the bench ls at the crossings
     - Met: power-down current 0.498 uA with VDDD at 1.08 V under VDDA at 1.32 V
       (fast_hot), 0.034 uA with VDDD at 1.32 V over 1.08 V (slow_cold), and
       0.468 uA (fast_hot) with VDDD off (CI run of commit 9b50991, extracted array)
   * - R17
     - The buffer had about 5 dB of input margin at slow_cold: code 15 fell to -6.16 dBm with
       the carrier at -16 dBm
     - serious
     - The second stage is self-biased behind its own coupling capacitor, with a matched slicer
       before the clk driver, so clk keeps full swing and its duty from -16 to -4 dBm
     - rows pout_code15_rfin_range and pulse_width_rfin_range (bench pulse, carrier at -16 and
       -4 dBm at every corner); datasheet, operating conditions
     - Met: code-15 pulse power -1.16 dBm (slow_cold) at worst and width
       167.31 to 168.10 ns with the carrier at -16 and -4 dBm at every corner (CI run of
       commit 9b50991, extracted array); the datasheet states -16 to -4 dBm
   * - R18
     - The standing reference has two branches, about 22.9 uA together at fast_hot, over a
       budget that counted one
     - minor
     - Both branches budgeted at 25 uA together at fast_hot; the reference stays on between
       bursts so that the mirror's gate does not slew at each arm
     - bench floor, its split by block at every corner
     - Met: the bias reference draws 31.6 uW (23.9 uA at 1.32 V) of the idle floor at fast_hot, both
       branches together (floor bench, CI run of commit 9b50991)
   * - R19
     - The code-change bench never had arm low: all ones at M = 2 keep arm high
     - minor
     - codechg runs data 1010 at M = 2, so each change is applied as arm falls and held two
       REF periods unarmed, and each first pulse is held against the next one at its code
     - bench codechg (rows code_change_power and code_change_width, make long)
     - Met: the first pulse after each of the six changes within 0.0103 dB of the next
       (slow_cold, 14 to 1), widths 166.24 to 168.09 ns (make long on commit faac1e6,
       doc/long_rows.md)
   * - R20
     - A 0.05 mW floor gives a ratio of 0.1507 at slow_cold with arming
     - minor
     - Floor budget of 0.04 mW at every corner
     - rows idle_floor_armed and power_ratio_armed
     - Met: idle floor 0.032 mW (fast_hot) at worst, ratio 0.118 (slow_cold) at worst
       (CI run of commit 9b50991)
   * - R21
     - A first pulse within 0.1 dB could still cross the fast_hot swing window
     - minor
     - The first-pulse bench prints that pulse's drain swing against 0.87 V
     - bench first (rows first_pulse_error at every corner and both rails, first_pulse_swing
       at fast_hot, make long)
     - Met: the first pulse from either rail within 0.015 dB of a pulse in a run of ones
       (slow_cold, from 0 V), and its swing 0.851 V at fast_hot (CI run of commit faac1e6,
       where the rows stand in CI again)
   * - R22
     - The ports could not carry the plan's nets (drain, arm, vddd; the match's vdda)
     - minor
     - serpa_tx gains drain, arm and vddd. serpa_match drops its vdda port once the coil and
       the pads move to the benches (benches/offcore.inc), when the match is drawn
     - LVS of every drawn leaf and of the macro
     - Closed: serpa_match is its two MIMs on drain, out and vssa, and every drawn leaf and the
       macro (signoff/serpa_predrv.toml, serpa_buf.toml, serpa_buf_core.toml, serpa_ls.toml,
       serpa_match.toml, serpa_tx.toml, with pa_core.toml) is LVS-matched in the clean-clone CI
       run of commit 82801cf
   * - R23
     - The direct en and b3..b0 lines leak about 0.2 uA per line NAND at VDDD 0.24 V under VDDA
     - minor
     - Counted in the split-supply floor
     - rows idle_floor_vddd_low and idle_floor_vddd_high (bench floor)
     - Met: idle floor 0.034 mW with VDDD at 1.08 V under VDDA at 1.32 V
       (fast_hot), where the lines' NANDs leak most (CI run of commit 9b50991)

6. Review of the armed macro
============================

The armed macro (commit ef49f95) was run on a clean clone with every core, then at points the
project does not run: other corners and split-supply points for the floor, the power-down
current, the first pulse and the channel's edges, ff at -20 C, the first pulse with the carrier at
-16 dBm, M = 3 and other code changes at data 1010. R24 is serious and R25 to R27 minor.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 20 20 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R24
     - Five gates and the two code-change rows stood outside CI, and make long had not run them
       on the circuit that CI signs: first_pulse_error, first_pulse_swing,
       pout_code15_mismatch_slow, swing_mismatch_fast_hot and group_line_settle, and the
       code-change rows never run at data 1010. CI ran four benches at once
     - serious
     - The five rows back in signoff/serpa.toml with their limits, corners, values and samples
       as they stood; the wake, pulse and bias benches cheaper with their figures shown unmoved
       (doc/failures.md, section 5, cost of the benches); signoff runs one bench a core; the
       code-change bench as two runs of three changes, in make long, where it costs about a
       quarter of CI's budget
     - .ci/run on a clean clone; make long on the same commit
     - Open: the five rows run in CI and are met (CI run of commit 84a9504), and the code-change
       rows are met in make long (doc/long_rows.md), but that CI run took 259.3 CPU-minutes and
       36.5 minutes of wall time on 8 cores, over both budgets, after eleven more benches were
       cut (signoff/pending, ci_budget; doc/failures.md, M18)
   * - R25
     - The floor script refused a good run at ss, 85 C: its check that the carrier runs read a
       half cycle at the end of the armed window ("clk swings 0.565 V in some armed cycle")
     - minor
     - meas/floor.tcl reads clk over whole cycles counted from the armed window's start
     - known-answer tests in tests/meas/run.tcl (an armed window of 183.5 cycles whose last half
       cycle holds one lobe); the floor bench at ss, 85 C in a design run
     - Met: the tests pass (make test-meas), and the floor bench at slow_cold with the
       temperature at 85 C reads 0.0156 mW with clk swinging 1.146 V (design run floor_ss85,
       2026-12-24, `signoff sim signoff/serpa.toml floor --corner slow_cold --at temp=85`)
   * - R26
     - The swing window's worst corner is ff at -20 C: 0.874 V against 0.87 V, where the project
       held the window at fast_hot (85 C) alone
     - minor
     - swing_window_fast_hot runs at -20 and 85 C. Three attempts on the reference (diode size,
       R_ref, a positive-coefficient resistor share) to bring the cold swing inside without
       taking slow_cold's margin (doc/failures.md, section 4, A22 to A24) missed; with the drawn
       pre-driver and buffer, which raised slow_cold's swing more than fast-cold's, R_ref at
       168.9 um holds slow_cold at its former 0.479 V and brings fast-cold inside (A25)
     - row swing_window_fast_hot at -20 and 85 C
     - Met: 0.867 V at fast_hot at -20 C and 0.845 V at 85 C, 0.479 V at slow_cold, and
       0.855 V over ten mismatch samples at fast_hot (clean-clone CI run of commit 82801cf)
   * - R27
     - The first-pulse bench stopped at the enable's rise with the carrier at -16 dBm at
       slow_cold ("Timestep too small" on vddd's branch)
     - minor
     - The kit buffers' switching current ran straight into the ideal VDDD source, and ngspice's
       current test on that branch failed at the edge's breakpoint; VDDD now reaches them
       through 0.2 ohm and 20 pF of decoupling in the first-pulse and pulse benches
       (doc/failures.md, M12)
     - the first-pulse bench at -16 and -4 dBm at the three corners, from either rail (design
       run first_range, 12 runs, 2026-12-24)
     - Met: every run reached its end; the first pulse within 0.0186 dB (slow_cold, from 0 V,
       -4 dBm) and its swing 0.852 V at worst (fast_hot). At -10 dBm the rows' figures moved by
       at most 0.0002 dB and 0.1 mV with the new route (first_before, first_after)

7. Changes to the plan since the reviews
========================================

The output array's reference diode moved away from the plan. A low-density diode at a V_D of
about 0.3 V fell 140 mV from slow_cold to fast_hot and spread the unit current 2.1 times, which
missed pout_code15 at slow_cold. A long diode at high density (V_D 0.60 to 0.69 V) came next and
met the corners, but its V_D rose 33 mV from cold to hot at the slow corner, so slow-hot fell
0.6 dB below slow_cold and missed -2 dBm over mismatch (R10). The diode is now 15/16 um, near its
zero-temperature point, with V_D about 0.41 V at every corner. The replica is a quarter of a unit
at the unit's current density, fed 15 times I_ref from the PMOS mirror.

The protection device of each unit, and the replica's, sits in an isolated p-well (nBuLay under an
NWell ring at VDDA) tied to its own source. The kit carries the device: its process specification
lists an isolated NMOS for the 1.2 V module (SG13G2 Process Specification, section 2.3, iNMOS),
the layout rules give its ring and enclosures (SG13G2 Layout Rules, section 6.5, nmosi), the
KLayout LVS deck takes an NMOS bulk in an isolated p-well as a net of its own, and Magic's
extraction keeps wells over nBuLay off the substrate. The drain-to-bulk junction then sees the
drain less the unit's mid node, and pa_stress is met.

The extracted array is simulated with its devices in the order of their nets (layout/merge_fingers.tcl),
so that the fixed-seed mismatch samples give each device the same draw after any change of the
drawing that keeps the circuit.

The second plan (arming) moved in four places while it was built. The lines' precharged shares
wait at VDDA whenever arm is low and are shared onto their lines again as arm rises: without that,
a line that had leaked to 0 V lagged vcas through its pass gates and the first pulse came 0.55 dB
low at slow_cold. A feed switch sits in series with the replica's PMOS mirror output, and the
replica's own switch takes arm as its gate. The carrier buffer's second stage is self-biased behind
a coupling capacitor of its own, with a matched slicer before the clk driver, because the DC-coupled
second stage sat 78 mV off its trip point and lost clk's duty below -13 dBm at slow_cold (R17). The
logic raises arm on the second REF rise after a release, so the hold-off holds three armed periods
before the first sample.
