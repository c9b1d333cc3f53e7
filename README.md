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
(ff, 1.32 V, 85 C), from the clean-clone CI run of commit cce2181 (`.ci/run`, 2026-12-23, verdict
SIGNOFF OPEN on signoff/serpa.toml and SIGNOFF PASS on signoff/pa_core.toml). Every bench there
simulates serpa_pa from its drawn and extracted layout, and the carrier buffer, the pre-driver and
the match from their schematics. signoff labels the rows "on the schematic", since three of the
four blocks have no layout. The model rows run rtl/serpa_model.sv in Icarus with parameters that
the same run characterised on the extracted array. The schematic column is the same benches with
serpa_pa's schematic too, from `signoff sim signoff/serpa.toml pulse steps swing --schematic
--samples 0 -j 2` at commit afca4cc, whose circuits are those of cce2181; it is left empty where
that run was not made.

| Row | Limit | Extracted: worst (corner) | Range over corners | Schematic: worst | Status |
|---|---|---|---|---|---|
| Pulse output power, code 15 | >= -2 dBm | -1.16 dBm (slow_cold) | -1.16 to 4.21 dBm | -1.24 dBm | met |
| Least code step, codes 1 to 15 | >= 0.2 dB | 0.50 dB (fast_hot) | 0.50 to 0.63 dB | 0.51 dB | met |
| Least code step, ten mismatch samples at tt | >= 0.2 dB | 0.56 dB | 0.56 to 0.58 dB | | met |
| Pulse width, M = 2 | 158.3 to 175.0 ns | 167.99 ns (tt) | 167.44 to 167.99 ns | | met |
| Pulse width, M = 20 | 158.3 to 175.0 ns | 167.99 ns (tt) | 167.44 to 167.99 ns | | met |
| Average power, 3 Mb/s, 1010, code 15 | <= 2.2 mW | 1.52 mW (tt) | | | met |
| Average power ratio, 0.3 over 3 Mb/s (model) | <= 0.45 | 0.277 (slow_cold) | 0.266 to 0.277 | | met |
| Power-down current | <= 2 uA | 0.45 uA (fast_hot) | 0.024 to 0.45 uA | | met |
| Wake-up, M = 20, both REF phases | <= 2 us | 0.83 us (tt) | 0.83 us | | met |
| Bit errors, whole circuit, 3 Mb/s | 0 | 0 | 0 at every corner | | met |
| Buffer loop phase margin | >= 45 deg | 75.4 deg (slow_cold) | 75.4 to 83.1 deg | | met |
| Buffer start-up | <= 1 us | 0.046 us (slow_cold) | 0.020 to 0.046 us | | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | | met |
| Model against the transistors, code 1 | <= 1 dB | 0.257 dB (slow_cold) | 0.006 to 0.257 dB | | met |
| Model against the transistors, code 8 | <= 1 dB | 0.008 dB (slow_cold) | 0.000 to 0.008 dB | | met |
| Model against the transistors, code 15 | <= 1 dB | 0.025 dB (slow_cold) | 0.006 to 0.025 dB | | met |
| Failed checks in the logic's self-checking bench (Icarus) | 0 | 0 | | | met |
| Divider through the OpenROAD flow: routing violations | 0 | 0 | | | met |
| Divider slack at the slow and fast corners, 5% derate | >= 0 ns | 0.093 ns (fast) | 0.093 to 0.299 ns | | met |
| Drain efficiency, tt (stretch) | >= 35% | 35.0% | | 33.9% | met |
| Code 1 to 15 span (stretch) | >= 20 dB | 22.8 dB (fast_hot) | 22.8 to 23.1 dB | 23.05 dB | met |
| 3 Mb/s 1010 spectrum inside 916 to 928 MHz (model, stretch) | printed | 90.7% | 90.7% | | printed |
| Second and third harmonics at RFOUT, code 15 (pulse bench) | printed | -15.0 dBc (H2, slow_cold), -19.6 dBc (H3, fast_hot) | H2 -25.6 to -15.0, H3 -31.3 to -19.6 dBc | | printed |

The project's own rows guard the plan's budgets and the design review's findings.

| Row | Limit | Extracted: worst (corner) | Schematic: worst | Status |
|---|---|---|---|---|
| Peak voltage across any two terminals of an array device | <= 1.5 V | 1.34 V (fast_hot) | 1.34 V | met |
| Code-15 drain swing, slow_cold | 0.41 to 0.66 V | 0.484 V | 0.475 V | met |
| Code-15 drain swing, fast_hot | <= 0.87 V | 0.854 V | 0.833 V | met |
| Code-15 pulse power, ten mismatch samples, slow_cold at -20 and 85 C | >= -2 dBm | -1.57 dBm (-20 C) | | met |
| Code-15 drain swing, ten mismatch samples, fast_hot | <= 0.87 V | 0.866 V | | met |
| 8-leg group line settling, code 7 to 15 | <= 150 ns | 68.7 ns (slow_cold) | | met |
| Group line settling, changes 1 to 14, 14 to 1, 0 to 15, 7 to 15 | <= 150 ns | 87.3 ns (slow_cold) | | met |
| Group currents against 8:4:2:1 | <= 2% | 0.14% (fast_hot) | | met |
| Drain load at 922 MHz, tt | 120 to 150 ohm | 123.5 ohm | | met |
| Match resonance, tt | 903.6 to 940.4 MHz | 912.4 MHz | | met |
| Idle floor, PD low (architecture budget) | <= 0.25 mW | 0.436 mW (fast_hot) | | not met (pending) |
| Idle floor, PD low, against the ratio row's allowance | <= 0.47 mW | 0.436 mW (fast_hot) | | met |

The idle floor is 0.280 mW at tt, 0.184 mW at slow_cold and 0.436 mW at fast_hot (floor bench).
The bias reference, mirror and replica draw 0.196 mW of it at tt and 0.276 mW at fast_hot, so the
0.25 mW budget is out of reach at fast_hot for the buffer and pre-driver alone, and the bias is in
the drawn array. One buffer attempt is recorded in doc/failures.md, section 9; the row stays open
in signoff/pending. The second row holds the floor under 0.47 mW, below the 0.479 mW at which the
0.3 over 3 Mb/s ratio would reach 0.45 with slow_cold's energy of 0.502 nJ a one.

Four planted faults, each a patch applied to a copy by `signoff run`, are caught:

| Fault | Slip | Caught by |
|---|---|---|
| layout_line_swap (signoff/pa_core.toml) | a cascode gate of the drawn array on the wrong group line | LVS |
| pa_group_swap (signoff/pa_core.toml) | a unit leg of the 8-leg group on the 4-leg group's line in the schematic | LVS |
| predrv_no_enable (signoff/serpa.toml) | the pre-driver's NAND3 without its enable, so the switches follow the carrier between pulses | idle_floor_ratio (floor 3.2 to 7.7 mW) |
| rz_holdoff_short (signoff/serpa.toml) | the hold-off one REF period short | logic_bench (first sample on the fourth REF rise) |

The pre-driver slip also stops the model's characterisation, whose record then holds no pulse, so
avg_power_ratio gets no figure (doc/failures.md, section 9).

The match resonance moved from 925.0 MHz with the schematic's estimated wire loads (sign-off run of
commit 9f036e5) to 912.4 MHz with the extracted drain capacitance (0.224 pF). The code-change rows
run outside CI and are recorded in doc/long_rows.md, and the block benches at the crossings in
doc/crossings.md, both met.
The drawn array is described in doc/layout.md, the design review in doc/design_review.rst and the
design failures in doc/failures.md.

The CI run of cce2181 took 26.2 minutes of wall time on 8 cores and 189.1 CPU-minutes (user 188.1,
sys 1.0, as `time` printed it), against a budget of 200 CPU-minutes for a 2-core machine. The
model bench is about 17 of those minutes at three corners, and the OpenROAD flow's bench about 1.3.

What is not met or not built yet is listed, with its reason, in signoff/pending.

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
make long        # project rows whose benches are too long for CI (long/serpa_long.toml)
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
Rows and parts not met or not built yet stand in signoff/pending, with their reasons, and keep the
verdict at SIGNOFF OPEN. .ci/run installs the system packages, checks the other tools and runs
`make test`.
