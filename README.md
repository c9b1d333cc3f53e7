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

RESULTS_TABLE

## 3. Commands

Two commands serve the project:

```
make          # builds the cosimulation libraries and runs the whole transmitter at typical
make test     # measurement and logic tests, then signoff run on every configuration in signoff/
```

`make sim BENCH=pulse CORNER=slow_cold` runs one bench at one corner while designing.

## 4. Tools

The project needs, on PATH: `signoff` (the sign-off command), ngspice 45 with its XSPICE code
models and `vlnggen`, Verilator, Icarus Verilog, Tcl 8.6 and GNU make, and the IHP SG13G2 kit under
$PDK_ROOT. `signoff run` judges every row of signoff/serpa.toml at the three corners; only its last
line SIGNOFF PASS means signed off. Rows and parts not met or not built yet stand in
signoff/pending, with their reasons, and keep the verdict at SIGNOFF OPEN.
