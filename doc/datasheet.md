# Serpa datasheet

Serpa is a 922 MHz return-to-zero on-off-keying (RZ-OOK) transmitter macro on IHP SG13G2 LV MOS
at 1.2 V. It sends each one as a single RF burst of one reference period (166.67 ns) into a 50 ohm
antenna, at data rates from 0.3 to 3 Mb/s, and its output power is set in 15 steps by a 4-bit
code. Because the burst does not stretch with the bit, the analog supply's average power is a
standing floor plus a fixed energy per one. A power-down pin removes the analog supply current.

Every figure below comes from simulation, none from silicon. The figures against data rate and the
output spectrum come from the real-number model (rtl/serpa_model.sv), whose parameters are
characterised on the transistors at each corner (section 4.4).

## 1. Description

The RZ logic (rtl/serpa_rz.sv) divides the 6 MHz reference by M, from 2 to 20, and gates each
registered data bit with a pulse exactly one reference period long. Its outputs reach the analog
blocks through kit buffers on the logic supply. The carrier buffer squares the 922 MHz input, the
pre-driver gates it with the RZ signal, and the output array drives the off-core coil and the
tapped-capacitor match. The array has 15 identical legs in binary groups of 8, 4, 2 and 1, each
switched on by one bit of the code through its cascode gate, and a bias mirror that holds the leg
current to (VDDA - V_D) / R_ref.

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
The blocks are listed below with their sources.

| Block | Source | View in the figures |
|---|---|---|
| RZ logic | rtl/serpa_rz.sv | SystemVerilog, in the transient through d_cosim and Verilator |
| Level shifters | spice/serpa_ls.spice, layout/serpa_ls.tcl | extracted layout |
| Carrier buffer | spice/serpa_buf.spice, spice/serpa_buf_core.spice, layout/serpa_buf_core.tcl | extracted layout |
| Pre-driver | spice/serpa_predrv.spice, layout/serpa_predrv.tcl | extracted layout |
| Output array and bias | spice/serpa_pa.spice, layout/serpa_pa.tcl | extracted layout (doc/layout.md) |
| Match | spice/serpa_match.spice, layout/serpa_match.tcl | extracted layout; the coil as L and series R with the pads, in the benches (benches/offcore.inc) |
| Pin buffers | the kit's sg13g2_buf_2 | extracted from the kit's layout |
| Macro | spice/serpa_tx.spice, layout/serpa_tx.tcl | extracted layout (doc/macro_layout.md) |

## 2. Pins

Serpa's pins are those of the RZ logic (rtl/serpa_rz.sv) and of the hard macro serpa_tx
(spice/serpa_tx.spice), which holds the analog blocks and the kit buffers of its logic pins. The
logic is a digital block from the OpenROAD flow, placed beside the macro. The logic pins are on
VDDD and the RF pins on VDDA.

| Pin | Direction | Block net | Function |
|---|---|---|---|
| REF | in | refclk | 6 MHz reference, 50% duty |
| RST_N | in | rst_n | Asynchronous clear, active low |
| PD | in | pd | Power-down, active high: clears the logic, turns off the buffer headers and the bias, holds g and the group lines low |
| DATA | in | data | Bit to send, sampled at a bit boundary |
| M[4:0] | in | m | Reference periods a bit, clamped to 2..20 |
| CODE[3:0] | in | code | Output power code, 0 (off) to 15 |
| BCLK | out | bclk | Bit strobe, high for one REF period from each sample, low in power-down, reset and hold-off |
| RFIN | in | rfin | 922 MHz carrier from a 50 ohm source, AC-coupled |
| RFOUT | out | rfout | RF output into 50 ohm |
| DRAIN | analog | drain | Array drain, for the off-core 12.7 nH coil (TopMetal2) |
| VDDA, VSSA | supply | vdda, vssa | Analog supply, 1.08 to 1.32 V |
| VDDD | supply | vddd | Logic, kit buffer and level shifter input supply, 1.08 to 1.32 V whatever VDDA is; with VDDD off the analog blocks stay in power-down |

The logic's rz drives the macro's en pin, code_q[3:0] its b3..b0 pins, and arm and PD its arm
and pd pins, each through a kit buffer inside the macro; PD and arm then reach the level shifters
(serpa_ls). The shifters bring PD and arm into VDDA with no
static current, and the buffer's headers, the bias switches and the clamps take their VDDA-level
outputs, so a VDDD below VDDA leaves no PMOS of the analog blocks half on. arm is high through the
hold-off and, for each one, from the REF edge one period before its sample to the end of its
burst. The carrier buffer and the bias's replica feed run only while arm is high.

### 2.1 Outline

The macro is 532.71 um wide and 213.49 um high, 0.114 mm2 (LEF of commit 03d620d from `make
layout`; doc/macro_layout.md describes its floorplan). The logic pins and RFIN enter at its left
edge, and DRAIN and RFOUT are top-metal-2 shapes over the match. Its pins are listed below, from
the LEF, in um from the macro's lower left corner.

| Pin | Layer | x | y |
|---|---|---|---|
| pd | Metal3 | 0.00 to 7.00 | 62.81 to 63.11 |
| arm | Metal3 | 0.00 to 9.40 | 62.11 to 62.41 |
| en | Metal3 | 0.00 to 11.80 | 61.41 to 61.71 |
| b3 | Metal3 | 0.00 to 14.20 | 60.71 to 61.01 |
| b2 | Metal3 | 0.00 to 16.60 | 60.01 to 60.31 |
| b1 | Metal3 | 0.00 to 19.00 | 59.31 to 59.61 |
| b0 | Metal3 | 0.00 to 21.40 | 58.61 to 58.91 |
| vddd | Metal3 | 0.00 to 22.35 | 69.31 to 69.61 |
| rfin | Metal3 | 0.00 to 30.95 | 121.02 to 121.32 |
| vssa | Metal5 | 25.05 to 93.05 | 132.65 to 135.65 |
| vdda | Metal5 | 24.05 to 97.05 | 137.65 to 139.65 |
| drain | TopMetal2 | 317.08 to 333.08 | 152.36 to 174.32 |
| rfout | TopMetal2 | 389.71 to 396.96 | 172.11 to 180.11 |

The whole layout is shown below: the array and its bias on the right with the match above its
drain bus, and the buffer, pre-driver, level shifters and pin buffers on the left.

![serpa_tx layout](serpa_tx_layout.png)

## 3. Operating conditions

The macro is specified over the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 1.08 | 1.2 | 1.32 | V |
| VDDD, independent of VDDA | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| REF frequency | | 6 | | MHz |
| RFIN frequency | | 922 | | MHz |
| RFIN available power from 50 ohm | -16 | -10 | -4 | dBm |
| RFOUT load | | 50 | | ohm |
| M | 2 | | 20 | |
| Data rate, 6 MHz / M | 0.3 | | 3 | Mb/s |

The corners are tt (typical, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, worst-case passives) and
fast_hot (ff, 1.32 V, 85 C, best-case passives). The passives move with the transistors.

## 4. Electrical characteristics

The figures are the least, typical (tt) and greatest values over the three corners. Each row names
its view and its run. "Extracted" means every block from its drawn and extracted layout (the
level shifters, the carrier buffer, the pre-driver, the output array, the match and the kit's pin
buffers), and "model" means rtl/serpa_model.sv in Icarus with the parameters that the same run
characterised on the extracted view. The runs are:

| Run | What it is |
|---|---|
| CI | clean-clone CI run of commit 82801cf (`.ci/run`, every configuration in signoff/), extracted |

A blank typical value was not recorded at tt by the run named.

### 4.1 Output

The output figures are taken at code 15 unless a code is given.

| Parameter | Conditions | Min | Typ | Max | Unit | View, run |
|---|---|---|---|---|---|---|
| Pulse output power | code 15, settled part of one pulse | -0.95 | 1.85 | 4.16 | dBm | extracted, CI |
| Pulse output power | carrier at -16 and at -4 dBm available | -0.98 | 1.85 | 4.17 | dBm | extracted, CI |
| Pulse output power, ten mismatch samples | slow_cold at -20 C and 85 C | -1.41 | | | dBm | extracted, CI |
| Pulse output power, through the macro's own pin buffers and wiring | code 15, extracted macro | -0.94 | 1.86 | 4.16 | dBm | extracted macro, CI |
| Output power | code 1, continuous enable | -24.12 | -21.21 | -18.68 | dBm | extracted, CI |
| Output power | code 8, continuous enable | -6.46 | -3.53 | -0.89 | dBm | extracted, CI |
| Least step between codes | codes 1 to 15 | 0.51 | 0.58 | 0.62 | dB | extracted, CI |
| Least step between codes | ten mismatch samples at tt | 0.56 | | 0.60 | dB | extracted, CI |
| Span, code 1 to code 15 | | 22.8 | 23.1 | 23.2 | dB | extracted, CI |
| Drain efficiency | code 15, during a pulse | 28.5 | 33.9 | 39.6 | % | extracted, CI |
| Pulse width | M = 2 and M = 20 | 166.94 | 168.06 | 168.06 | ns | extracted, CI |
| Pulse width | carrier at -16 and at -4 dBm available | 166.62 | | 168.13 | ns | extracted, CI |
| First pulse after the longest idle, against a run of ones | vcas and lines from 0 V or VDDA | 0.00003 | 0.006 | 0.015 | dB | extracted, CI |
| Bit errors, whole circuit | M = 2, code 15, pattern 1011 0010 | | 0 | 0 | | extracted, CI |
| Drain load | 922 MHz | | 124.3 | | ohm | extracted, CI |
| Match resonance | | | 908.5 | | MHz | extracted, CI |
| Second harmonic at RFOUT | code 15, settled part of one pulse | -29.7 | -24.0 | -18.4 | dBc | extracted, CI |
| Third harmonic at RFOUT | code 15, settled part of one pulse | -24.6 | -21.1 | -19.4 | dBc | extracted, CI |

The pulse output power is the mean of v(RFOUT)^2 / 50 ohm over whole carrier cycles from 40 ns
after the envelope's rising 50% crossing to 10 ns before its falling one. Code 1 and code 8 are
read from the steps bench, which holds each code under continuous enable and takes the last
50 ns of whole cycles. Its code-15 figure is within 0.05 dB of the pulse bench's.

The output power against code at the three corners is plotted below, from the steps bench on the
extracted array. Each point is the settled part of one code, measured by the procedures of
meas/steps.tcl.

![Output power against code](plot_power_code.png)

One code-15 pulse at tt is plotted below with its envelope, the peak of |v(RFOUT)| in each carrier
cycle, from the pulse bench on the extracted array.

![One code-15 pulse](plot_pulse.png)

Both plots are drawn by `make plots` (plots/plots.tcl), which runs
`signoff sim signoff/serpa.toml steps --corner C --samples 0 -j 1` at each corner and the pulse
bench at tt, and prints the command and the commit in each image. They were drawn at commit
8818b6a, before arming and before the blocks other than the array were drawn, and `make plots` has
not been run again, so they show the first plan's circuits.

### 4.2 Supply

The supply figures count VDDA alone. VDDD, which feeds the logic, the kit buffers and the level
shifters' inputs, is not counted.

| Parameter | Conditions | Min | Typ | Max | Unit | View, run |
|---|---|---|---|---|---|---|
| Average power | 3 Mb/s, data 1010, code 15 | | 1.48 | | mW | extracted, CI |
| VDDA power during a pulse | code 15, settled part | 3.58 | 5.54 | 7.98 | mW | extracted, CI |
| Idle floor | arm, PD and enable low, code 15 | 0.015 | 0.022 | 0.032 | mW | extracted, CI |
| Idle floor, split supplies | VDDA 1.32 V with VDDD 1.08 V (fast_hot), VDDA 1.08 V with VDDD 1.32 V (slow_cold) | 0.015 | | 0.033 | mW | extracted, CI |
| Armed power | arm high, enable low, the REF period before a burst | 0.196 | 0.318 | 0.498 | mW | extracted, CI |
| Power-down current | 1.23 to 1.88 us into power-down, carrier and REF running | 0.034 | 0.053 | 0.576 | uA | extracted, CI |
| Power-down current, split supplies | as for the idle floor | 0.034 | | 0.581 | uA | extracted, CI |
| VDDA current with VDDD off | every logic pin low | 0.0006 | 0.0109 | 0.5504 | uA | extracted, CI |

### 4.3 Carrier buffer and internal limits

The figures below are not pin characteristics, but they bound the design and are signed off with
the rows above.

| Parameter | Conditions | Min | Typ | Max | Unit | View, run |
|---|---|---|---|---|---|---|
| Buffer loop phase margin | | 69.8 | 77.7 | 81.5 | deg | extracted, CI |
| Buffer start-up, arm to full-swing clk | | 0.005 | 0.017 | 0.049 | us | extracted, CI |
| Buffer supply current while armed | -10 dBm carrier | 70.7 | 98.6 | 157.7 | uA | extracted, CI |
| Pre-driver power during a pulse | code 15 | 0.56 | 0.71 | 0.92 | mW | extracted, CI |
| g rise and fall, 10 to 90% | into the extracted array, buf_start | 43 | 55, 52 | 72 | ps | extracted, CI |
| g rise and fall, slower of the two | pre-driver alone into the extracted array (signoff/serpa_predrv.toml) | 46.4 | 57.7 | 76.6 | ps | extracted, CI |
| Level shifter delay, slowest edge | PD and arm into VDDA (signoff/serpa_ls.toml) | 0.55 | 0.82 | 1.38 | ns | extracted, CI |
| Level shifter static current | both supplies, any static state (signoff/serpa_ls.toml) | 2.0 | 2.8 | 39.6 | nA | extracted, CI |
| Peak voltage across two terminals of an array device | code 15 pulse | 1.11 | 1.22 | 1.34 | V | extracted, CI |
| Code-15 drain swing | slow_cold, fast_hot at -20 and 85 C | 0.479 | | 0.867 | V | extracted, CI |
| Code-15 drain swing, ten mismatch samples | fast_hot | | | 0.855 | V | extracted, CI |
| Group line settling, changes 1 to 14, 14 to 1, 0 to 15, 7 to 15 | to 1% | 56.3 | 71.0 | 86.0 | ns | extracted, CI |
| Group currents against 8:4:2:1 | | | | 0.14 | % | extracted, CI |

The block benches were also run at the crossings that the ranges allow (slow and hot, fast and
cold, fast and hot at 1.08 V, and the passives crossed against the transistors) at commit b7ae1bf,
before arming, where every row was met (doc/crossings.md). `make crossings` has not been run on the
armed design and its drawn blocks yet.

### 4.4 Real-number model

The model (rtl/serpa_model.sv) holds the RZ logic itself, arm included. It draws each pulse as an
RF envelope at its code's characterised power, with the transistors' edge times and delays, and
the analog supply as the idle floor while arm is low, the armed power while arm is high, and each
burst's energy above it. The model bench (model/run.tcl) characterises it at one corner from
model/char.sp (wake-up, idle floor, the armed period and one code-15 pulse, and every code under
continuous enable), runs it in Icarus (model/model_tb.sv) and holds its pulse power at codes 1, 8
and 15 against a separate 3 Mb/s transient of the whole transmitter (model/stream.sp). Both decks
simulate every block extracted.

The model's figures over the three corners are listed below. An agreement figure is the magnitude
of the difference between the model's pulse power and the transistors'.

| Parameter | Conditions | Min | Typ | Max | Unit | View, run |
|---|---|---|---|---|---|---|
| Average power at 0.3 Mb/s over that at 3 Mb/s | code 15, data 1010 | 0.113 | 0.114 | 0.117 | | model, CI |
| Pulse power, model against transistors | code 1 | 0.004 | 0.102 | 0.263 | dB | model and extracted, CI |
| Pulse power, model against transistors | code 8 | 0.0009 | 0.0059 | 0.0059 | dB | model and extracted, CI |
| Pulse power, model against transistors | code 15 | 0.005 | 0.011 | 0.011 | dB | model and extracted, CI |
| Share of the 3 Mb/s spectrum inside 916 to 928 MHz | code 15, data 1010 | 90.70 | 90.70 | 90.80 | % | model, CI |

The specification's limits are 0.45 for the ratio and 1 dB for each agreement, and the project
holds the ratio to 0.15. The channel share is a stretch figure with no limit. The pulse powers
behind the agreement figures are listed below, in dBm, from the same run.

| Corner | Code 1, model | Code 1, transistors | Code 8, model | Code 8, transistors | Code 15, model | Code 15, transistors |
|---|---|---|---|---|---|---|
| tt | -21.29 | -21.19 | -3.56 | -3.55 | 1.85 | 1.86 |
| slow_cold | -24.39 | -24.12 | -6.45 | -6.45 | -0.96 | -0.96 |
| fast_hot | -18.66 | -18.66 | -0.87 | -0.86 | 4.17 | 4.18 |

The model's spectrum at RFOUT for 1010 at 3 Mb/s and code 15 is plotted below at tt, from the
table that the model bench prints in the plots run. It is taken over four repeats of the pattern,
so its lines are 1.5 MHz apart. Each burst lasts 166.67 ns, so its first nulls fall 6 MHz either
side of the carrier, on the channel's edges, and about 91% of the power stays inside the channel
at every corner. The plot is the model's, not the transistors'.

![Model spectrum, 3 Mb/s 1010, code 15, tt](plot_spectrum.png)

## 5. Timing

Every register of the RZ logic is clocked on the rising edge of REF. At the edge that starts a bit
the logic samples DATA, raises BCLK for one REF period and, for a one, raises rz for exactly one
REF period, so every burst is 166.67 ns long at every M. A zero sends nothing. M is taken only at a
bit boundary, and CODE only at an edge where rz is low, so a code never changes inside a pulse.

### 5.1 Input rule

DATA, CODE and M must change only on a BCLK rise, or before PD and RST_N are released. An input
that moves elsewhere can be sampled by a REF edge while it changes and taken as a wrong bit, code
or divide ratio. The data source presents bit 0 before release and the next bit on each BCLK rise,
a whole bit ahead of its sample. The rule's timing form is flow/serpa_rz.sdc, which constrains
each input from the REF edge that raises BCLK, as listed below.

| Input or output | Min | Max | Unit | Note |
|---|---|---|---|---|
| DATA, CODE[3:0], M[4:0] valid after the BCLK edge | 0 | 83.3 | ns | half a REF period; CODE is taken at the next edge, DATA and M at the next bit boundary |
| BCLK, rz, arm and code_q after the REF edge | 0 | 83.3 | ns | to the kit buffers and the data source |
| PD and RST_N to every register | | 83.3 | ns | asynchronous clear, released at any phase of REF, no hold check |

The divider meets these with 0.297 ns of slack at the slow corner and 0.095 ns at the fast
corner, with a 5% derate, 0.2 ns of setup and 0.05 ns of hold uncertainty, and no routing
violation (the flow bench of run CI, which runs `make flow`'s script).

### 5.2 Reference, power-down and arm

REF must run while PD is low. PD and RST_N clear the logic at once. Their release passes through
two REF flip-flops, and a hold-off of three REF periods (500 ns) then keeps rz and BCLK low while
the buffer, the bias and the group lines settle. CODE is loaded during the hold-off, so the first
pulse is sent at the code presented before release.

arm rises on the second REF rise after release and stays high to the first sample, so the bias
settles with its replica fed. After that it is high, for each one, from the REF rise one period
before the one's sample to the rise where its rz falls: two REF periods a one at every M. At M = 2
two ones in a row keep arm high without a gap. The buffer starts within the first period, and the
armed period before each burst restores vcas and the group lines from wherever leakage has left
them over a long run of zeros.

| Parameter | Conditions | Min | Typ | Max | Unit | View, run |
|---|---|---|---|---|---|---|
| PD or RST_N release to the first sample | Icarus release tests | 0.67 | | 0.83 | us | RZ logic, CI |
| Wake-up, PD release to a pulse within 1 dB of settled | M = 20, code 15, all ones, worst REF phase | 0.83 | 0.83 | 0.83 | us | extracted, CI |
| Armed time a one | every M | | 333.3 | | ns | RZ logic, CI |
| Level shifter delay, PD and arm into VDDA, slowest edge | supplies at the corner's voltage (signoff/serpa_ls.toml) | 0.55 | 0.82 | 1.38 | ns | extracted, CI |

The wake-up bench releases PD 5 ns after and 5 ns before a REF edge, which gives 0.67 and
0.83 us, and the longer is listed. The first pulse is within 1 dB of the settled amplitude at
every corner. The specification's limit is 2 us.

## 6. Power against data rate

Because each one costs the same burst and the same two armed REF periods at every rate, the
average VDDA power follows

P_avg = P_floor + E_one x (rate of ones),

where P_floor is the standing power while arm is low (the bias reference and leakage) and E_one
is the supply energy of one code-15 one above the floor: its burst, and two REF periods of the
armed buffer and replica feed. Data 1010 sends a one every other bit, so its rate of ones is half
the data rate. P_floor, the armed power and E_one come from the characterisation at each corner,
and the average power at 0.3 and 3 Mb/s from the model with those parameters. They are listed
below for code 15 and data 1010, from the model bench of run CI.

| Corner | P_floor | Armed power | E_one | P_avg, 3 Mb/s | P_avg, 0.3 Mb/s | Ratio, 0.3 over 3 Mb/s |
|---|---|---|---|---|---|---|
| tt | 22.8 uW | 0.311 mW | 0.966 nJ | 1.471 mW | 0.168 mW | 0.114 |
| slow_cold | 17.6 uW | 0.206 mW | 0.627 nJ | 0.959 mW | 0.112 mW | 0.117 |
| fast_hot | 31.8 uW | 0.481 mW | 1.405 nJ | 2.139 mW | 0.242 mW | 0.113 |

The specification's limit on the ratio is 0.45 at every corner, and the project's own row holds it
to 0.15. At 3 Mb/s and tt the transistors give 1.48 mW (avgpwr bench, extracted, CI) beside the
model's 1.471 mW, and the specification's limit there is 2.2 mW at the typical corner alone.

The floor bench (benches/floor.sp, run CI) splits the idle floor by block, and reads the armed
period with the enable low that comes before each burst.

| Corner | Bias (reference) | Buffer | Level shifters | Pre-driver | Array leakage | Floor | Armed power |
|---|---|---|---|---|---|---|---|
| tt | 22.3 uW | 0.7 nW | 0.5 nW | 5.1 nW | 3.6 nW | 0.0223 mW | 0.318 mW |
| slow_cold | 15.4 uW | 0.2 nW | 0.0 nW | 0.2 nW | 0.0 nW | 0.0154 mW | 0.196 mW |
| fast_hot | 31.0 uW | 50.3 nW | 36.1 nW | 349.0 nW | 287.4 nW | 0.0317 mW | 0.498 mW |

Average power against data rate at the three corners is plotted below, from the model with each
corner's parameter file, with the transistor figure at 3 Mb/s and tt. `make plots` runs the model
bench at each corner, then rtl/serpa_model.sv in Icarus at M = 2 to 20 (plots/rate_tb.sv) with
that corner's serpa_model.par, and the avgpwr bench at tt for the transistor point. It stops if
the model's 0.3 and 3 Mb/s figures differ from the model bench's, or if any point differs from
P_floor + E_one x (rate of ones) by more than 0.1%. The plot in doc/plot_power_rate.png was drawn at
commit 8818b6a, before arming, and shows the first plan's floor of 0.18 to 0.44 mW, so it is not
shown here until `make plots` is run again.

## 7. Application

The output network is a tapped-capacitor match. The coil sits off the drawn core, between VDDA
and the DRAIN pad, and the two capacitors are the kit's MIM (cap_cmim) on chip.

| Part | Value | Connection |
|---|---|---|
| L1 | 12.7 nH, Q 20 at 922 MHz (3.68 ohm series) | VDDA to DRAIN, off-core |
| C1 | 4.65 pF (cap_cmim, 55.64 x 55.64 um) | DRAIN to RFOUT |
| C2 | 2.14 pF (cap_cmim, 37.71 x 37.71 um) | RFOUT to VSSA |
| Antenna | 50 ohm | RFOUT to VSSA |

The match presents 124.3 ohm to the array at 922 MHz and resonates at 908.5 MHz with the extracted
array's 0.224 pF at the drain and its own extracted MIMs, whose bottom plates add 33 fF at RFOUT
(tt, run CI). The coil's loss costs 0.38 dB at tt, and a coil of lower Q
costs more. The DRAIN pad and its route to the coil are allowed 30 fF (benches/offcore.inc), and more capacitance there
moves the resonance down. The network is designed for a loaded Q of about 1.6, so it filters the
harmonics little. The second harmonic at RFOUT is -24.0 dBc at tt and -18.4 dBc at worst
(slow_cold), and the third -21.1 dBc at tt and -19.4 dBc at worst (fast_hot), from the
settled part of a code-15 pulse (pulse bench, run CI). An antenna filter is needed where a regulation
limits them. The carrier is fed to RFIN from a
50 ohm source at -16 to -4 dBm available, and RFIN is AC-coupled inside the buffer.

## 8. Not met or not built

Every row of the configurations in signoff/ is met in run CI, where every configuration ends SIGNOFF PASS. The stretch row
of drain efficiency reads 33.9% at tt against 35% and gates nothing. The pre-driver draws 0.92 mW
during a pulse at fast_hot, over the plan's 0.8 mW, which is a budget at tt, where it draws
0.71 mW (buf_start). The carrier buffer draws 97.9 uA while armed at tt against the plan's
100 uA.

The RZ logic is a digital block beside the macro, for the integrator to place: the macro's LVS
works with the kit's standard cells, but the macro's row would then simulate the logic's
transistors, which CI's budget cannot take (doc/macro_layout.md, section 5). signoff/pending lists
it, and CI's time, which is over its budgets.

The code-change rows of make long, at data 1010 at M = 2, are met on commit 82801cf (2026-12-25)
(doc/long_rows.md).
