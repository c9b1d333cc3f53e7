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
(serpa_ls), the carrier buffer (serpa_buf, its core serpa_buf_core), the pre-driver
(serpa_predrv), the output array with its bias mirror and group lines (serpa_pa), and the
tapped-capacitor match (serpa_match). Each is drawn by its own Magic script in layout/, and the
hard macro serpa_tx (spice/serpa_tx.spice, layout/serpa_tx.tcl) places them with the kit buffers
of its logic pins, with its pins on metal and a LEF abstract (doc/macro_layout.md). The off-core
coil and the pad loads are in the benches (benches/offcore.inc). The RZ gating logic is rtl/serpa_rz.sv, synthesisable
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
(ff, 1.32 V, 85 C), from the clean-clone CI run of commit 82801cf (`.ci/run`, 2026-12-25).
Every bench there simulates every block extracted: the level shifters, the carrier buffer, the
pre-driver, the output array and the match from their drawn layouts, and the kit's pin buffer from
its own. The model rows run rtl/serpa_model.sv in Icarus with parameters that the same run
characterised on the extracted blocks. The verdicts are listed after the tables.

| Row | Limit | Worst (corner) | Range over corners | Status |
|---|---|---|---|---|
| Pulse output power, code 15 | >= -2 dBm | -0.95 dBm (slow_cold) | -0.95 to 4.16 dBm | met |
| Least code step, codes 1 to 15 | >= 0.2 dB | 0.51 dB (fast_hot) | 0.51 to 0.62 dB | met |
| Least code step, ten mismatch samples at tt | >= 0.2 dB | 0.56 dB | 0.56 to 0.60 dB | met |
| Pulse width, M = 2 | 158.3 to 175.0 ns | 168.06 ns (tt) | 167.44 to 168.06 ns | met |
| Pulse width, M = 20 | 158.3 to 175.0 ns | 167.37 ns (fast_hot) | 166.94 to 167.37 ns | met |
| Average power, 3 Mb/s, 1010, code 15 | <= 2.2 mW | 1.48 mW | | met |
| Average power ratio, 0.3 over 3 Mb/s (model) | <= 0.45 | 0.117 (slow_cold) | 0.113 to 0.117 | met |
| Power-down current | <= 2 uA | 0.576 uA (fast_hot) | 0.034 to 0.576 uA | met |
| Wake-up, M = 20, both REF phases | <= 2 us | 0.83 us (slow_cold) | 0.83 to 0.83 us | met |
| Bit errors, whole circuit, 3 Mb/s | 0 | 0 | 0 at every corner | met |
| Buffer loop phase margin | >= 45 deg | 69.8 deg (slow_cold) | 69.8 to 81.5 deg | met |
| Buffer start-up, from arm | <= 1 us | 0.049 us (slow_cold) | 0.005 to 0.049 us | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Model against the transistors, code 1 | <= 1 dB | 0.263 dB (slow_cold) | 0.004 to 0.263 dB | met |
| Model against the transistors, code 8 | <= 1 dB | 0.006 dB (tt) | 0.001 to 0.006 dB | met |
| Model against the transistors, code 15 | <= 1 dB | 0.011 dB (tt) | 0.005 to 0.011 dB | met |
| Code-15 drain swing, slow_cold | 0.41 to 0.66 V | 0.479 V | | met |
| Code-15 drain swing, fast_hot at -20 and 85 C | <= 0.87 V | 0.867 V (-20 C) | 0.845 to 0.867 V | met |
| Peak voltage across two terminals of an array device | <= 1.5 V | 1.337 V (fast_hot) | 1.111 to 1.337 V | met |
| Idle floor, VDDA 1.32 V and VDDD 1.08 V (fast_hot) | <= 0.04 mW | 0.033 mW | | met |
| Idle floor, VDDA 1.08 V and VDDD 1.32 V (slow_cold) | <= 0.04 mW | 0.015 mW | | met |
| Idle floor, the first plan's budget | <= 0.25 mW | 0.032 mW (fast_hot) | 0.015 to 0.032 mW | met |
| Idle floor, against the first plan's ratio allowance | <= 0.47 mW | 0.032 mW (fast_hot) | | met |
| Armed power with the enable low, tt | <= 0.5 mW | 0.318 mW | | met |
| Average power ratio, 0.3 over 3 Mb/s (model), armed design | <= 0.15 | 0.117 (slow_cold) | | met |
| Power-down current, VDDA 1.32 V and VDDD 1.08 V (fast_hot) | <= 2 uA | 0.581 uA | | met |
| Power-down current, VDDA 1.08 V and VDDD 1.32 V (slow_cold) | <= 2 uA | 0.034 uA | | met |
| Analog supply current with VDDD off | <= 2 uA | 0.550 uA (fast_hot) | 0.0006 to 0.550 uA | met |
| Code-15 pulse power, carrier at -16 and -4 dBm | >= -2 dBm | -0.98 dBm (slow_cold, -4 dBm) | -0.98 to 4.17 dBm | met |
| Code-15 pulse width, carrier at -16 and -4 dBm | 158.3 to 175.0 ns | 168.13 ns (fast_hot, -16 dBm) | 166.62 to 168.13 ns | met |
| Group line settling, changes 1 to 14, 14 to 1, 0 to 15, 7 to 15 | <= 150 ns | 86.0 ns (slow_cold) | 56.3 to 86.0 ns | met |
| First pulse after the longest idle, from either rail, against a run of ones | <= 0.1 dB | 0.0147 dB (slow_cold, from 0 V) | | met |
| Drain swing of that first pulse, fast_hot | <= 0.87 V | 0.846 V | | met |
| 8-leg group line settling, code 7 to 15, enable low (bench bias) | <= 150 ns | 57.5 ns (tt) | 22.4 to 57.5 ns | met |
| Code-15 pulse power, ten mismatch samples, slow_cold at -20 and 85 C | >= -2 dBm | -1.41 dBm (-20 C, sample 7) | | met |
| Code-15 drain swing, ten mismatch samples, fast_hot | <= 0.87 V | 0.855 V (sample 2) | | met |
| Group currents against 8:4:2:1, extracted array | <= 2% | 0.14% (fast_hot) | | met |
| Drain load, match at 922 MHz, tt | 120 to 150 ohm | 124.3 ohm | | met |
| Match resonance, tt | 903.6 to 940.4 MHz | 908.5 MHz | | met |
| Drain efficiency, tt (stretch) | >= 35% | 33.9 % | | not met (stretch, gates nothing) |

Each drawn block and the macro have a configuration of their own, which holds the block's DRC,
LVS and extraction and one row on the block alone, in the same run.

| Configuration | Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| pa_core | group currents against 8:4:2:1 | <= 2% | 0.003% | 0.00005% | 0.145% | met |
| serpa_predrv | slower of g's rise and fall at the extracted array's g port | <= 80 ps | 57.7 ps | 76.6 ps | 46.4 ps | met |
| serpa_buf, serpa_buf_core | buffer start-up from arm, block alone | <= 100 ns | 17.4 ns | 48.8 ns | 5.4 ns | met |
| serpa_ls | slowest edge of the level shifters | <= 5 ns | 0.82 ns | 1.38 ns | 0.55 ns | met |
| serpa_ls | static current of the level shifters | <= 100 nA | 2.8 nA | 2.0 nA | 39.6 nA | met |
| serpa_match | resonance with the extracted MIMs, tt | 903.6 to 940.4 MHz | 908.5 MHz | | | met |
| serpa_tx | code-15 pulse power, extracted macro | >= -2 dBm | 1.86 dBm | -0.94 dBm | 4.16 dBm | met |

The verdicts are SIGNOFF PASS on every configuration: signoff/serpa.toml (45 rows), pa_core.toml, serpa_predrv.toml, serpa_buf.toml, serpa_buf_core.toml, serpa_ls.toml, serpa_match.toml and serpa_tx.toml. signoff/pending still lists two items of the project's own, which no check judges: the RZ logic kept beside the macro, and CI's time over its budgets. Only SIGNOFF PASS is signed off.

The two code-change rows run outside CI, in make long (long/serpa_long.toml): their bench, two
runs of three changes at data 1010 at each corner, cost 3160 CPU-seconds in make long on 82801cf,
which CI's budget has no room for. Their figures are from `make long`
on commit 82801cf (2026-12-25), and doc/long_rows.md gives them change by change.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| First pulse after a code change, data 1010 at 3 Mb/s, six changes | <= 0.1 dB | 0.0132 dB (fast_hot, 14 to 1) | met |
| Width of that first pulse | 158.3 to 175.0 ns | 168.05 ns (tt, 1 to 14); 166.52 to 168.05 ns | met |

Two margins are aims rather than rows. The fast_hot swing over ten mismatch samples reads
0.855 V against the 0.87 V window, 15 mV under it, which reaches the aim of 15 mV. The slow_cold
pulse over ten samples reads -1.41 dBm at -20 C at worst, which reaches the aim of -1.5 dBm.

Five planted faults, each a patch applied to a copy by `signoff run`, are caught.

| Fault | Slip | Caught by |
|---|---|---|
| layout_line_swap (signoff/pa_core.toml) | a cascode gate of the drawn array on the wrong group line | LVS |
| pa_group_swap (signoff/pa_core.toml) | a unit leg of the 8-leg group on the 4-leg group's line in the schematic | LVS |
| predrv_no_enable (signoff/serpa.toml) | the pre-driver's NAND3 without its enable, in its schematic and its drawing, so the switches follow the carrier whenever the buffer runs | armed_power (the array drives through the armed period before each burst) |
| rz_holdoff_short (signoff/serpa.toml) | the hold-off one REF period short | logic_bench (first sample on the fourth REF rise) |
| macro_b1_b2_swap (signoff/serpa_tx.toml) | the macro's b1 and b2 lines crossed between their kit buffers and the array | the macro's LVS |

With the pre-driver slip the model's characterisation also refuses its record, which then holds no
settled pulse, so the model's rows get no figure (doc/failures.md, section 9).

The CI run of 82801cf took 41.9 minutes of wall time on 8 cores and 286.2 CPU-minutes
(user 284.7, sys 1.4, as `time` printed it), with signoff running one bench a core (SIGNOFF_JOBS, nproc by
default). Both are over CI's budgets of 30 minutes and 200 CPU-minutes: the budget is not met, and
signoff/pending says so (ci_budget). Against the run of 84a9504 (259.3 CPU-minutes), the drawn
blocks' extractions, the five new configurations and the macro's row add 26.9 CPU-minutes and 5.4 minutes of wall time; the steps bench alone ran 12% longer (6786 against 6080 seconds), with the extracted blocks' wiring and the machine's spread in it. The analysis of
where the time goes, and why it cannot be cut without moving figures, is M18 in doc/failures.md,
section 5. The cost of each serpa.toml bench, from each run folder's deck to its last log line,
eight runs at once, is given in the following table.

| Bench | Runs | Seconds, 84a9504 | Seconds, 82801cf |
|---|---|---|---|
| steps | 13 | 6080 | 6786 |
| pulse | 29 | 1362 | 1637 |
| wake | 3 | 1336 | 1313 |
| model (two decks a corner) | 3 | 1177 | 1361 |
| tx | 3 | 1006 | 1039 |
| first | 6 | 850 | 985 |
| pdown | 8 | 873 | 902 |
| swing | 13 | 501 | 526 |
| width_m2 | 3 | 622 | 485 |
| buf_start | 3 | 359 | 373 |
| avgpwr | 1 | 269 | 266 |
| floor | 5 | 291 | 252 |
| bias | 3 | 169 | 193 |
| width_m20 | 3 | 245 | 182 |
| lines | 3 | 43 | 53 |
| buf_loop, weights, match | 7 | 17 | 16 |

The model's seconds are its three corners' wall time, with two ngspice runs side by side in each.
Single runs move by 10 to 15% with the machine's load, so the savings of each change are given by
before and after runs side by side, or by simulated length, in doc/failures.md, section 5. Each
drawn block was priced at one corner before it went in (doc/macro_layout.md gives the design
runs), and each configuration's checks took the wall seconds below in the same CI run.

| Configuration | DRC | LVS | Extraction | Rows (bench runs) |
|---|---|---|---|---|
| pa_core | 9.5 | 4.1 | 3.8 | 14.3 (3), and 15.2 for its two faults |
| serpa_predrv | 5.8 | 0.5 | 0.5 | 2.5 (3) |
| serpa_buf | 6.8 | 0.6 | 0.6 | 6.1 (3) |
| serpa_buf_core | 6.7 | 0.6 | 0.6 | 5.4 (3) |
| serpa_ls | 6.4 | 0.5 | 0.5 | 4.9 (3) |
| serpa_match | 6.7 | 0.6 | 0.6 | 0.8 (1) |
| serpa_tx | 9.1 | 4.9 | 4.4 | 63.6 (3), and 10.1 for its fault; LEF 0.5 |

The drawn blocks and the macro are described in doc/macro_layout.md and doc/layout.md, the
match in doc/datasheet.md, and the design review and the design failures in
doc/design_review.rst and doc/failures.md. The block benches at the crossings are in
doc/crossings.md.

What is not built or not met yet is listed, with its reason, in signoff/pending: the RZ logic
stays a block beside the macro, and CI is over its time budgets.

## 3. Commands

Two commands serve the project:

```
make          # the whole transmitter sends nine bits at typical (about 5 minutes); bits sent, read, power
make test     # measurement and logic tests, then signoff run on every configuration in signoff/
```

Three more run outside CI:

```
make layout      # draws every block and the macro in Magic; GDS, LEF and extractions under build/layout
make crossings   # block benches at the crossings, table in doc/crossings.md
make long        # code-change rows, too long for CI (long/serpa_long.toml), one run a core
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
`signoff run` judges every row of signoff/serpa.toml at the three corners, and each drawn block's
and the macro's DRC, LVS, extraction and own row in signoff/pa_core.toml, serpa_predrv.toml,
serpa_buf.toml, serpa_buf_core.toml, serpa_ls.toml, serpa_match.toml and serpa_tx.toml. Only its last line SIGNOFF PASS means signed off.
A row not met stands in signoff/pending under signoff's own key and keeps the verdict at SIGNOFF
OPEN. Parts not built yet stand there too, under keys of the project's own, and `make test` prints
them before the sign-off runs. .ci/run installs the system packages, checks the other tools and runs
`make test`.
