# Serpa

Serpa is a 922 MHz return-to-zero on-off-keying (RZ-OOK) transmitter macro for a wearable
patch's body-area link, on IHP SG13G2 LV MOS at 1.2 V (1.08 to 1.32 V, -20 to 85 C). It delivers
-2 dBm or more into a 50 ohm antenna. Every transmitted one is a single RF burst of one reference
period (166.67 ns) at any data rate from 0.3 to 3 Mb/s, so the analog supply's average power is a
small standing floor plus a fixed energy per one. A power-down pin stops the analog supply's
current, and the macro wakes up within a specified time.

## 1. Block diagram

```
 REF 6 MHz --+                                      VDDA (analog, counted in average power)
 DATA -------+-> serpa_rz --rz, code_q--> kit buffers --en, b3..b0--+
 M[4:0] -----+   divider /M, one-period gate,                       |
 CODE[3:0] --+   hold-off, code register                            v
 RST_N, PD --+   --> BCLK (bit strobe)                +-----------+  g   +-----------+ drain
                                                      | predriver |----->| serpa_pa  |---+-- 12.7 nH (off-core) -- VDDA
 RFIN 922 MHz, 50 ohm --> serpa_buf ---clk----------->| NAND3 and |      | 8:4:2:1   |   |
                          self-biased inverter        | inverters |      | legs,bias |   +-- C1 --+-- RFOUT, 50 ohm
                                                      +-----------+      +-----------+            C2
                                                                                                   VSSA
```

The blocks, one hand-written ngspice subcircuit each, are in spice/: the carrier buffer
(serpa_buf), the pre-driver (serpa_predrv), the output array with its bias mirror and group lines
(serpa_pa), and the tapped-capacitor match (serpa_match). spice/serpa_tx.spice wires them. The RZ
gating logic is rtl/serpa_rz.sv, synthesisable SystemVerilog, which runs inside the transistor
transients through ngspice's d_cosim with Verilator (benches/logic.inc).

## 2. Results

The figures below are the worst over the corners tt, slow_cold (ss, 1.08 V, -20 C) and fast_hot
(ff, 1.32 V, 85 C), from the sign-off run `signoff run signoff/serpa.toml` of commit 9f036e5 on a
clean clone (2026-12-22, verdict SIGNOFF OPEN), repeated by .ci/run on commit 98ab3eb with the same
figures. Rows marked (b) were run again after the bias rework of 2026-12-23, by `signoff sim
signoff/serpa.toml pulse swing -j 3`, `signoff sim signoff/serpa.toml steps bias pdown weights
--samples 0 -j 3` and `signoff sim signoff/serpa.toml avgpwr --corner tt` on the schematic at the
rows' own corners, and the code-change bench at slow_cold alone. The other rows still hold the
figures of commit 9f036e5, except that the wake-up bench was run again at slow_cold (0.83 us). Every analog figure is from the schematic with
the kit's junction areas and estimated wire loads: serpa_pa is not drawn yet.

| Row | Limit | Worst (corner) | Range over corners | Status |
|---|---|---|---|---|
| Pulse output power, code 15 (b) | >= -2 dBm | -1.41 dBm (slow_cold) | -1.41 to 4.05 dBm | met |
| Least code step, codes 1 to 15 (b) | >= 0.2 dB | 0.52 dB (fast_hot) | 0.52 to 0.60 dB | met |
| Least code step, ten mismatch samples at tt | >= 0.2 dB | 0.54 dB | 0.54 to 0.57 dB | met |
| Pulse width, M = 2 | 158.3 to 175.0 ns | 167.9 ns (tt) | 167.4 to 167.9 ns | met |
| Pulse width, M = 20 | 158.3 to 175.0 ns | 167.9 ns (tt) | 167.4 to 167.9 ns | met |
| Average power, 3 Mb/s, 1010, code 15 (b) | <= 2.2 mW | 1.52 mW (tt) | | met |
| Average power ratio, 0.3 over 3 Mb/s (model) | <= 0.45 | | | not built (pending) |
| Power-down current (b) | <= 2 uA | 0.43 uA (fast_hot) | 0.0004 to 0.43 uA | met |
| Wake-up, M = 20, both REF phases | <= 2 us | 0.83 us (tt) | 0.83 us | met |
| Bit errors, whole circuit, 3 Mb/s | 0 | 0 | 0 at every corner | met |
| Buffer loop phase margin | >= 45 deg | 75.4 deg (slow_cold) | 75.4 to 83.1 deg | met |
| Buffer start-up | <= 1 us | 0.047 us (slow_cold) | 0.020 to 0.047 us | met |
| Logic outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Model agreement at codes 1, 8, 15; logic bench; flow | | | | not built (pending) |
| Drain efficiency, tt (stretch) (b) | >= 35% | 33.4% | | missed |
| Code 1 to 15 span (stretch) (b) | >= 20 dB | 23.0 dB (fast_hot) | 23.0 to 23.4 dB | met |

The project's own rows guard the plan's budgets and the design review's findings.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| Peak voltage across any two terminals of an array device (b) | <= 1.5 V | 1.34 V (fast_hot) | met |
| Code-15 drain swing, slow_cold (b) | 0.41 to 0.66 V | 0.472 V | met |
| Code-15 drain swing, fast_hot (b) | <= 0.87 V | 0.826 V | met |
| Code-15 pulse power, ten mismatch samples, slow_cold at -20 and 85 C (b) | >= -2 dBm | -1.92 dBm (-20 C) | met |
| Code-15 drain swing, ten mismatch samples, fast_hot (b) | <= 0.87 V | 0.859 V | met |
| 8-leg group line settling, code 7 to 15 (b) | <= 150 ns | 50 ns (tt) | met |
| Group currents against 8:4:2:1 (b) | <= 2% | 0.14% (fast_hot) | met |
| First pulse after a code change against the next (b, slow_cold only) | <= 0.1 dB | 0.004 dB (slow_cold) | met |
| Width of the first pulse after a code change (b, slow_cold only) | 158.3 to 175.0 ns | 167.8 ns (slow_cold) | met |
| Drain load at 922 MHz, tt | 120 to 150 ohm | 123.6 ohm | met |
| Match resonance, tt | 903.6 to 940.4 MHz | 925.0 MHz | met |

What is not met or not built yet is listed, with its reason, in signoff/pending.

## 3. Commands

Two commands serve the project:

```
make          # builds the cosimulation libraries and runs the whole transmitter at typical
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

## 4. Tools

The project needs, on PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE code
models and `vlnggen`, Verilator, Icarus Verilog, Magic with the kit's tech files, Tcl 8.6, GNU make
and g++, a Python with the klayout module ($PYTHON_EXE), and the IHP SG13G2 kit under $PDK_ROOT.
`signoff run` judges every row of signoff/serpa.toml at the three corners, and the drawn array's
DRC, LVS and extraction in signoff/pa_core.toml. Only its last line SIGNOFF PASS means signed off.
Rows and parts not met or not built yet stand in signoff/pending, with their reasons, and keep the
verdict at SIGNOFF OPEN. .ci/run installs the system packages, checks the other tools and runs
`make test`.
