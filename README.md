# Serpa

Serpa is a 922 MHz return-to-zero on-off-keying (RZ-OOK) transmitter macro for a wearable
patch's body-area link, on IHP SG13G2 LV MOS at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It delivers
-2 dBm or more into a 50 ohm antenna. Every transmitted one is a single RF burst of one reference
period (166.67 ns) at any data rate from 0.3 to 3 Mb/s, so the analog supply's average power is a
small standing floor plus a fixed energy per one. A power-down pin stops the analog supply's
current, and the macro wakes up within a specified time.

## 1. Block diagram

```
 REF 6 MHz --+                                              VDDA (analog, counted in average power)
 DATA -------+-> serpa_rz --rz, arm, code_q--> kit buffers --en, b3..b0------------+
 M[4:0] -----+   divider /M, one-period gate,          |                            |
 CODE[3:0] --+   hold-off, arm, code register          +--pd, arm--> serpa_ls       |
 RST_N, PD --+   --> BCLK (bit strobe)                               |  pdh, armh   v
                                                      +-----------+  g   +-----------+ drain
                                                      | predriver |----->| serpa_pa  |---+-- 12.7 nH (off-core) -- VDDA
 RFIN 922 MHz, 50 ohm --> serpa_buf ---clk----------->| NAND3 and |      | 8:4:2:1   |   |
                          self-biased, on while armed | inverters |      | legs,bias |   +-- C1 --+-- RFOUT, 50 ohm
                                                      +-----------+      +-----------+            C2
                                                                                                   VSSA
```

The blocks, one hand-written ngspice subcircuit each, are in spice/: the level shifters
(serpa_ls), the carrier buffer (serpa_buf), the pre-driver (serpa_predrv), the output array with
its bias mirror and group lines (serpa_pa), and the tapped-capacitor match (serpa_match).
spice/serpa_tx.spice wires them. The RZ gating logic is rtl/serpa_rz.sv, synthesisable
SystemVerilog, which runs inside the transistor transients through ngspice's d_cosim with
Verilator (benches/logic.inc).

The logic's arm output is high through the hold-off and, for each one, from the REF edge one period
before its sample to the end of its burst. The carrier buffer and the bias's replica feed run only
while arm is high, so between bursts the analog supply carries the bias reference and leakage
alone, and each one costs the same two armed REF periods at every rate. vcas and the group lines
hold on their capacitors while arm is low, and each line's precharged share is shared onto it
again as arm rises, which restores a line that leaked to either rail within the REF period before
the burst. PD and arm enter VDDA through serpa_ls, whose shifters draw no static current and read
power-down while VDDD is off, so VDDD may sit anywhere in 1.08 to 1.32 V whatever VDDA is.

## 2. Results

The figures below are the worst over the corners tt, slow_cold (ss, 1.08 V, -20 C) and fast_hot
(ff, 1.32 V, 85 C), from the clean-clone CI run of commit 9b9fa9c (`.ci/run`, 2026-12-24, verdict
SIGNOFF PASS on signoff/serpa.toml and on signoff/pa_core.toml). Every bench there simulates
serpa_pa from its drawn and extracted layout, and the level shifters, the carrier buffer, the
pre-driver and the match from their schematics. signoff labels the rows "on the schematic", since
four of the five blocks have no layout. The model rows run rtl/serpa_model.sv in Icarus with
parameters that the same run characterised on the extracted array.

| Row | Limit | Worst (corner) | Range over corners | Status |
|---|---|---|---|---|
| Pulse output power, code 15 | >= -2 dBm | @pout_code15@ | @pout_code15_range@ | met |
| Least code step, codes 1 to 15 | >= 0.2 dB | @code_steps@ | @code_steps_range@ | met |
| Least code step, ten mismatch samples at tt | >= 0.2 dB | @code_steps_mismatch@ | @code_steps_mismatch_range@ | met |
| Pulse width, M = 2 | 158.3 to 175.0 ns | @pulse_width_m2@ | @pulse_width_m2_range@ | met |
| Pulse width, M = 20 | 158.3 to 175.0 ns | @pulse_width_m20@ | @pulse_width_m20_range@ | met |
| Average power, 3 Mb/s, 1010, code 15 | <= 2.2 mW | @avg_power_3mbps@ | | met |
| Average power ratio, 0.3 over 3 Mb/s (model) | <= 0.45 | @avg_power_ratio@ | @avg_power_ratio_range@ | met |
| Power-down current | <= 2 uA | @pd_current@ | @pd_current_range@ | met |
| Wake-up, M = 20, both REF phases | <= 2 us | @wake_time@ | @wake_time_range@ | met |
| Bit errors, whole circuit, 3 Mb/s | 0 | 0 | 0 at every corner | met |
| Buffer loop phase margin | >= 45 deg | @buf_stability@ | @buf_stability_range@ | met |
| Buffer start-up, from arm | <= 1 us | @buf_startup@ | @buf_startup_range@ | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Model against the transistors, code 1 | <= 1 dB | @model_agreement_code1@ | @model_agreement_code1_range@ | met |
| Model against the transistors, code 8 | <= 1 dB | @model_agreement_code8@ | @model_agreement_code8_range@ | met |
| Model against the transistors, code 15 | <= 1 dB | @model_agreement_code15@ | @model_agreement_code15_range@ | met |
| Failed checks in the logic's self-checking bench (Icarus) | 0 | 0 | | met |
| Divider through the OpenROAD flow: routing violations | 0 | 0 | | met |
| Divider slack at the slow and fast corners, 5% derate | >= 0 ns | @flow_slack@ | | met |
| Drain efficiency, tt (stretch) | >= 35% | @drain_eff@ | | not met (stretch, gates nothing) |
| Code 1 to 15 span (stretch) | >= 20 dB | @code_span@ | @code_span_range@ | met |
| 3 Mb/s 1010 spectrum inside 916 to 928 MHz (model, stretch) | printed | @model_channel_share@ | @model_channel_share_range@ | printed |
| Second and third harmonics at RFOUT, code 15 (pulse bench) | printed | @harmonics@ | | printed |

The drain efficiency reads @drain_eff@ at tt against the stretch row's 35%, which gates nothing.
Before arming it read 35.0% (CI run of commit cce2181).

The project's own rows guard the plan's budgets and the design review's findings.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| Peak voltage across any two terminals of an array device | <= 1.5 V | @pa_stress@ | met |
| Code-15 drain swing, slow_cold | 0.41 to 0.66 V | @swing_window_slow_cold@ | met |
| Code-15 drain swing, fast_hot | <= 0.87 V | @swing_window_fast_hot@ | met |
| Group line settling, changes 1 to 14, 14 to 1, 0 to 15, 7 to 15 | <= 150 ns | @line_settle_wide_changes@ | met |
| Group currents against 8:4:2:1 | <= 2% | @group_weights@ | met |
| Drain load at 922 MHz, tt | 120 to 150 ohm | @match_load@ | met |
| Match resonance, tt | 903.6 to 940.4 MHz | @match_resonance@ | met |
| Idle floor, arm and PD low | <= 0.04 mW | @idle_floor_armed@ | met |
| Idle floor, VDDA 1.32 V and VDDD 1.08 V (fast_hot) | <= 0.04 mW | @idle_floor_vddd_low@ | met |
| Idle floor, VDDA 1.08 V and VDDD 1.32 V (slow_cold) | <= 0.04 mW | @idle_floor_vddd_high@ | met |
| Idle floor, the first plan's budget | <= 0.25 mW | @idle_floor@ | met |
| Idle floor, against the first plan's ratio allowance | <= 0.47 mW | @idle_floor_ratio@ | met |
| Armed power with the enable low, tt | <= 0.5 mW | @armed_power@ | met |
| Average power ratio, 0.3 over 3 Mb/s (model), armed design | <= 0.15 | @power_ratio_armed@ | met |
| First pulse after the longest idle, from either rail, against a run of ones | <= 0.1 dB | @first_pulse_error@ | met |
| Drain swing of that first pulse, fast_hot | <= 0.87 V | @first_pulse_swing@ | met |
| Power-down current, VDDA 1.32 V and VDDD 1.08 V (fast_hot) | <= 2 uA | @pd_current_vddd_low@ | met |
| Power-down current, VDDA 1.08 V and VDDD 1.32 V (slow_cold) | <= 2 uA | @pd_current_vddd_high@ | met |
| Analog supply current with VDDD off | <= 2 uA | @pd_current_vddd_off@ | met |
| Code-15 pulse power, carrier at -16 and -4 dBm | >= -2 dBm | @pout_code15_rfin_range@ | met |
| Code-15 pulse width, carrier at -16 and -4 dBm | 158.3 to 175.0 ns | @pulse_width_rfin_range@ | met |

The idle floor is now the bias reference's two branches and leakage: @floor_split@. The armed
power, with the buffer and the replica feed on and the enable low, is @armed_split@.

Three project rows run outside CI, in make long (long/serpa_long.toml), to keep CI within its
CPU budget, with the code-change rows. Their figures, from @long_run@, are in
doc/long_rows.md.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| 8-leg group line settling, code 7 to 15, enable low (bench bias) | <= 150 ns | @long_group_line_settle@ | @long_gls_status@ |
| Code-15 pulse power, ten mismatch samples, slow_cold at -20 and 85 C | >= -2 dBm | @long_mismatch_slow@ | @long_mm_status@ |
| Code-15 drain swing, ten mismatch samples, fast_hot | <= 0.87 V | @long_mismatch_swing@ | @long_sw_status@ |
| First pulse after a code change, data 1010 at 3 Mb/s, six changes | <= 0.1 dB | @long_codechg@ | @long_cc_status@ |
| Width of that first pulse | 158.3 to 175.0 ns | @long_codechg_width@ | @long_ccw_status@ |

Two margins are aims rather than rows. The fast_hot swing over ten mismatch samples reads
@long_mismatch_swing_v@ against the 0.87 V window, @swing_margin_mv@ mV under it where the aim is 15 mV,
and the slow_cold pulse over ten samples at -20 and 85 C reads @long_mismatch_slow_dbm@ at worst
against an aim of -1.5 dBm. The pre-driver's g rise at slow_cold is @g_rise_slow@ ps (buf_start,
same CI run), over the plan's 80 ps budget for g's edges; no row holds it.

Four planted faults, each a patch applied to a copy by `signoff run`, are caught.

| Fault | Slip | Caught by |
|---|---|---|
| layout_line_swap (signoff/pa_core.toml) | a cascode gate of the drawn array on the wrong group line | LVS |
| pa_group_swap (signoff/pa_core.toml) | a unit leg of the 8-leg group on the 4-leg group's line in the schematic | LVS |
| predrv_no_enable (signoff/serpa.toml) | the pre-driver's NAND3 without its enable, so the switches follow the carrier whenever the buffer runs | armed_power (the array drives through the armed period before each burst) |
| rz_holdoff_short (signoff/serpa.toml) | the hold-off one REF period short | logic_bench (first sample on the fourth REF rise) |

With the pre-driver slip the model's characterisation also refuses its record, which then holds no
settled pulse, so the model's rows get no figure (doc/failures.md, section 9).

The CI run of 9b9fa9c took @ci_wall@ minutes of wall time on 8 cores and @ci_cpu@ CPU-minutes
(@ci_user_sys@, as `time` printed it), against a budget of 200 CPU-minutes for a 2-core machine.
signoff runs at most four benches at once (Makefile, SIGNOFF_JOBS).
The match, the drawn array, the design review and the design failures are described in
doc/datasheet.md, doc/layout.md, doc/design_review.rst and doc/failures.md. The block benches at
the crossings are in doc/crossings.md.

What is not built yet is listed, with its reason, in signoff/pending: the leaves other than the
array are not drawn, and the hard macro has no layout, pins or LEF yet.

## 3. Commands

Two commands serve the project:

```
make          # the whole transmitter sends nine bits at typical (about 5 minutes); bits sent, read, power
make test     # measurement and logic tests, then signoff run on every configuration in signoff/
```

Three more run outside CI:

```
make layout      # draws serpa_pa in Magic; GDS and extraction under build/layout
make crossings   # block benches at the crossings, table in doc/crossings.md
make long        # rows too long for CI: code changes, bias settling, mismatch (long/serpa_long.toml)
```

`make sim BENCH=pulse CORNER=slow_cold` runs one bench at one corner while designing.
`make flow` takes the RZ logic through the OpenROAD flow and prints its routing violations and slack.
`make plots` runs the steps and model benches at each corner and the pulse and avgpwr benches at
typical, runs the model against data rate in Icarus, and draws the datasheet's plots into doc/,
with the stream that `make` sent (doc/plot_stream.png; `make stream-plot` draws it alone).

## 4. Tools

The project needs, on PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE code
models and `vlnggen`, Verilator, Icarus Verilog, Magic with the kit's tech files, Yosys, OpenROAD
and the OpenROAD flow scripts in $FLOW_HOME, KLayout, Tcl 8.6, gnuplot (for `make plots`), GNU make
and g++, a Python with the klayout module ($PYTHON_EXE), and the IHP SG13G2 kit under $PDK_ROOT.
`signoff run` judges every row of signoff/serpa.toml at the three corners, and the drawn array's
DRC, LVS and extraction in signoff/pa_core.toml. Only its last line SIGNOFF PASS means signed off.
A row not met stands in signoff/pending under signoff's own key and keeps the verdict at SIGNOFF
OPEN. Parts not built yet stand there too, under keys of the project's own, and `make test` prints
them before the sign-off runs. .ci/run installs the system packages, checks the other tools and runs
`make test`.
