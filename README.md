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
(ff, 1.32 V, 85 C), from the clean-clone CI run of commit 84a9504 (`.ci/run`, 2026-12-24, verdict
SIGNOFF OPEN on signoff/serpa.toml, where swing_window_fast_hot misses at -20 C and stands in
signoff/pending, and SIGNOFF PASS on signoff/pa_core.toml). Only SIGNOFF PASS is signed off, so
this commit is not signed off. Every bench there simulates
serpa_pa from its drawn and extracted layout, and the level shifters, the carrier buffer, the
pre-driver and the match from their schematics. signoff labels the rows "on the schematic", since
four of the five blocks have no layout. The model rows run rtl/serpa_model.sv in Icarus with
parameters that the same run characterised on the extracted array.

| Row | Limit | Worst (corner) | Range over corners | Status |
|---|---|---|---|---|
| Pulse output power, code 15 | >= -2 dBm | -1.17 dBm (slow_cold) | -1.17 to 4.20 dBm | met |
| Least code step, codes 1 to 15 | >= 0.2 dB | 0.51 dB (fast_hot) | 0.51 to 0.62 dB | met |
| Least code step, ten mismatch samples at tt | >= 0.2 dB | 0.56 dB | 0.56 to 0.59 dB | met |
| Pulse width, M = 2 | 158.3 to 175.0 ns | 168.03 ns (tt) | 167.26 to 168.03 ns | met |
| Pulse width, M = 20 | 158.3 to 175.0 ns | 167.28 ns (fast_hot) | 166.20 to 167.28 ns | met |
| Average power, 3 Mb/s, 1010, code 15 | <= 2.2 mW | 1.41 mW | | met |
| Average power ratio, 0.3 over 3 Mb/s (model) | <= 0.45 | 0.118 (slow_cold) | 0.114 to 0.118 | met |
| Power-down current | <= 2 uA | 0.493 uA (fast_hot) | 0.034 to 0.493 uA | met |
| Wake-up, M = 20, both REF phases | <= 2 us | 0.83 us (slow_cold) | 0.83 to 0.83 us | met |
| Bit errors, whole circuit, 3 Mb/s | 0 | 0 | 0 at every corner | met |
| Buffer loop phase margin | >= 45 deg | 71.6 deg (slow_cold) | 71.6 to 83.2 deg | met |
| Buffer start-up, from arm | <= 1 us | 0.039 us (slow_cold) | 0.005 to 0.039 us | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Model against the transistors, code 1 | <= 1 dB | 0.249 dB (slow_cold) | 0.006 to 0.249 dB | met |
| Model against the transistors, code 8 | <= 1 dB | 0.007 dB (tt) | 0.002 to 0.007 dB | met |
| Model against the transistors, code 15 | <= 1 dB | 0.011 dB (tt) | 0.005 to 0.011 dB | met |
| Failed checks in the logic's self-checking bench (Icarus) | 0 | 0 | | met |
| Divider through the OpenROAD flow: routing violations | 0 | 0 | | met |
| Divider slack at the slow and fast corners, 5% derate | >= 0 ns | 0.095 ns (fast) | | met |
| Drain efficiency, tt (stretch) | >= 35% | 34.9 % | | not met (stretch, gates nothing) |
| Code 1 to 15 span (stretch) | >= 20 dB | 22.8 dB (fast_hot) | 22.8 to 23.2 dB | met |
| 3 Mb/s 1010 spectrum inside 916 to 928 MHz (model, stretch) | printed | 90.7 % (fast_hot) | 90.7 to 90.8 % | printed |
| Second and third harmonics at RFOUT, code 15 (pulse bench) | printed | H2 -15.3 dBc (slow_cold), H3 -19.6 dBc (fast_hot) | | printed |

The drain efficiency reads 34.9 % at tt against the stretch row's 35%, which gates nothing.
Before arming it read 35.0% (CI run of commit cce2181).

The project's own rows guard the plan's budgets and the design review's findings.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| Peak voltage across any two terminals of an array device | <= 1.5 V | 1.34 V (fast_hot) | met |
| Code-15 drain swing, slow_cold | 0.41 to 0.66 V | 0.479 V | met |
| Code-15 drain swing, fast_hot at -20 and 85 C | <= 0.87 V | 0.874 V (-20 C); 0.850 V at 85 C | not met (signoff/pending) |
| Group line settling, changes 1 to 14, 14 to 1, 0 to 15, 7 to 15 | <= 150 ns | 86.8 ns (slow_cold) | met |
| Group currents against 8:4:2:1 | <= 2% | 0.14 % (fast_hot) | met |
| Drain load at 922 MHz, tt | 120 to 150 ohm | 123.5 ohm | met |
| Match resonance, tt | 903.6 to 940.4 MHz | 912.4 MHz | met |
| Idle floor, arm and PD low | <= 0.04 mW | 0.032 mW (fast_hot) | met |
| Idle floor, VDDA 1.32 V and VDDD 1.08 V (fast_hot) | <= 0.04 mW | 0.034 mW | met |
| Idle floor, VDDA 1.08 V and VDDD 1.32 V (slow_cold) | <= 0.04 mW | 0.016 mW | met |
| Idle floor, the first plan's budget | <= 0.25 mW | 0.032 mW (fast_hot) | met |
| Idle floor, against the first plan's ratio allowance | <= 0.47 mW | 0.032 mW (fast_hot) | met |
| Armed power with the enable low, tt | <= 0.5 mW | 0.303 mW | met |
| Average power ratio, 0.3 over 3 Mb/s (model), armed design | <= 0.15 | 0.118 (slow_cold) | met |
| Power-down current, VDDA 1.32 V and VDDD 1.08 V (fast_hot) | <= 2 uA | 0.498 uA | met |
| Power-down current, VDDA 1.08 V and VDDD 1.32 V (slow_cold) | <= 2 uA | 0.034 uA | met |
| Analog supply current with VDDD off | <= 2 uA | 0.468 uA (fast_hot) | met |
| Code-15 pulse power, carrier at -16 and -4 dBm | >= -2 dBm | -1.16 dBm (slow_cold) | met |
| Code-15 pulse width, carrier at -16 and -4 dBm | 158.3 to 175.0 ns | 168.10 ns (fast_hot) | met |
| First pulse after the longest idle, from either rail, against a run of ones | <= 0.1 dB | 0.0147 dB (slow_cold, from 0 V) | met |
| Drain swing of that first pulse, fast_hot | <= 0.87 V | 0.851 V | met |
| 8-leg group line settling, code 7 to 15, enable low (bench bias) | <= 150 ns | 56.3 ns (tt) | met |
| Code-15 pulse power, ten mismatch samples, slow_cold at -20 and 85 C | >= -2 dBm | -1.37 dBm (-20 C, sample 4) | met |
| Code-15 drain swing, ten mismatch samples, fast_hot | <= 0.87 V | 0.863 V (sample 9) | met |

The idle floor is now the bias reference's two branches and leakage: 22.7 uW at tt, 22.7 uW of it in the bias reference, and 32.2 uW at fast_hot, 31.6 uW of it in the reference (floor bench). The armed
power, with the buffer and the replica feed on and the enable low, is 0.303 mW at tt, of which the replica feed and reference draw 201 uW and the buffer 94 uW, and 0.480 mW at fast_hot.

The two code-change rows run outside CI, in make long (long/serpa_long.toml): their bench, two
runs of three changes at data 1010 at each corner, costs 2500 to 3450 CPU-seconds (make long on
faac1e6 and on 84a9504), which CI's budget has no room for. Their figures are from `make long`
on commit 84a9504 (2026-12-24), and doc/long_rows.md gives them change by change.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| First pulse after a code change, data 1010 at 3 Mb/s, six changes | <= 0.1 dB | 0.0103 dB (slow_cold, 14 to 1) | met |
| Width of that first pulse | 158.3 to 175.0 ns | 168.09 ns (tt, 0 to 15); 166.24 to 168.09 ns | met |

Two margins are aims rather than rows. The fast_hot swing over ten mismatch samples reads
0.863 V against the 0.87 V window, 7 mV under it where the aim is 15 mV, so that aim is not
reached. The slow_cold pulse over ten samples reads -1.37 dBm at -20 C and -1.33 dBm at 85 C at
worst, which reaches the aim of -1.5 dBm (both from the CI run of 84a9504). The pre-driver's g rise
at slow_cold is 104 ps (buf_start, CI run of 9b50991), over the plan's 80 ps budget for g's edges;
no row holds it.

Four planted faults, each a patch applied to a copy by `signoff run`, are caught.

| Fault | Slip | Caught by |
|---|---|---|
| layout_line_swap (signoff/pa_core.toml) | a cascode gate of the drawn array on the wrong group line | LVS |
| pa_group_swap (signoff/pa_core.toml) | a unit leg of the 8-leg group on the 4-leg group's line in the schematic | LVS |
| predrv_no_enable (signoff/serpa.toml) | the pre-driver's NAND3 without its enable, so the switches follow the carrier whenever the buffer runs | armed_power (the array drives through the armed period before each burst) |
| rz_holdoff_short (signoff/serpa.toml) | the hold-off one REF period short | logic_bench (first sample on the fourth REF rise) |

With the pre-driver slip the model's characterisation also refuses its record, which then holds no
settled pulse, so the model's rows get no figure (doc/failures.md, section 9).

The CI run of 84a9504 took 36.5 minutes of wall time on 8 cores and 259.3 CPU-minutes (user
258.2, sys 1.1, as `time` printed it), with signoff running one bench a core (SIGNOFF_JOBS, nproc
by default). Both are over CI's budgets of 30 minutes and 200 CPU-minutes: the budget is not met,
and signoff/pending says so (ci_budget). The run of faac1e6, before the last round of cheaper
benches, took 257.6 CPU-minutes and 36.1 minutes. That round cut simulated time in eleven benches
(doc/failures.md, section 5), but the steps bench, which it left alone, ran 13% slower in the later
run (6080 against 5392 seconds), and took back about as much as the round saved. Of the other
benches left alone, wake ran 5% faster and bias 3% slower. The analysis of where the time goes,
and why the rest cannot be cut without moving figures, is M18 in the same section. The cost of each bench, from each run folder's deck to its last log line, eight runs at
once, is given in the following table.

| Bench | Runs | Seconds, faac1e6 | Seconds, 84a9504 |
|---|---|---|---|
| steps | 13 | 5392 | 6080 |
| pulse | 29 | 1428 | 1362 |
| wake | 3 | 1407 | 1336 |
| model (two decks a corner) | 3 | 1333 | 1177 |
| tx | 3 | 1028 | 1006 |
| pdown | 8 | 889 | 873 |
| first | 6 | 937 | 850 |
| width_m2 | 3 | 603 | 622 |
| swing | 13 | 628 | 501 |
| buf_start | 3 | 397 | 359 |
| floor | 5 | 242 | 291 |
| avgpwr | 1 | 369 | 269 |
| width_m20 | 3 | 227 | 245 |
| bias | 3 | 164 | 169 |
| lines | 3 | 34 | 43 |
| buf_loop, weights, match | 7 | 16 | 17 |

The model's seconds are its three corners' wall time, with two ngspice runs side by side in each.
Single runs move by 10 to 15% with the machine's load, so the savings of each change are given by
before and after runs side by side, or by simulated length, in doc/failures.md, section 5.
The match, the drawn array, the design review and the design failures are described in
doc/datasheet.md, doc/layout.md, doc/design_review.rst and doc/failures.md. The block benches at
the crossings are in doc/crossings.md.

What is not built or not met yet is listed, with its reason, in signoff/pending: the leaves other
than the array are not drawn, the hard macro has no layout, pins or LEF yet, the fast corner's
swing at -20 C misses its window, and CI is over its time budgets.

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
