# Serpa design failures

Each entry is a failure met while designing, with its cause and its fix. Figures in this record
come from design runs on the schematic, `signoff sim signoff/serpa.toml BENCH --corner C` with the
bench and corner named in the entry (2026-12-22); the signed figures are in README.md, section 2.

## 1. Carrier buffer and pre-driver

| # | Failure | Cause | Fix |
|---|---|---|---|
| B1 | ngspice stopped with "unknown parameter (cparasitic)" | The kit's wire load is a subcircuit, so an instance named C is read as a plain capacitor | Wire loads are X instances |
| B2 | The buffer's loop gain read 0.4 (-7.9 dB) where gm/gds predicts about 13 | The gain stages drew their current through the first stage's header, whose source moved and closed a second loop around R_f | The first stage has a header and decoupling of its own; loop gain is now 24.7 dB at tt |
| B3 | clk duty 47.6% and g duty 39.5% at slow_cold | A 2 um first-stage header dropped 16 to 30 mV against the gain stages' rail | A 4 um header with 0.29 pF decoupling; clk duty is 49.8% at every corner |
| B4 | g duty 53.6% at tt and 54.7% at slow_cold from a 50% clk | Balanced gates, and a weak NAND pull-up delayed g's fall | The NAND3's pull-up and the first inverter are skewed to bring g near 45% |
| B5 | g duty 33 to 36% and g rise 85 to 98 ps | Skew put in the second inverter overshot and slowed the final stage | The skew stays in the NAND3 and the first inverter |
| B6 | A bench with only serpa_buf_core failed with "unknown subckt" | signoff copies a cell's file only when that cell itself is instantiated | The loop bench places a closed serpa_buf beside the opened core and uses it as the bias reference |
| B7 | A g fall time of -1031 ps | A trig/targ measure caught an edge already in progress | Chained `when` measures from 1.3 us |
| B8 | Nanoampere errors on power-down and idle currents | Averaging windows were not whole carrier cycles | Whole-cycle windows |

## 2. RZ logic and its cosimulation

| # | Failure | Cause | Fix |
|---|---|---|---|
| L1 | vlnggen wrote a library named `.so` | It names its output after a `.v` source, and the sources are `.sv` | Each library is built in a folder of its own and relinked to its name (mk/logic.mk) |
| L2 | The data source ran the logic's code and rz never rose, with no error | d_cosim loads libraries RTLD_GLOBAL and both define class Vlng | Each library is relinked with -Wl,-Bsymbolic |
| L3 | Segfault with two d_cosim instances | Both used the default irreversible=1 | irreversible=1 and 2 |
| L4 | Segfault from an adc_bridge | Input and output vectors of unequal length, which ngspice does not report | Vectors counted |
| L5 | Icarus tests started in X | A level set in a declaration gives no clear edge at time 0 | The testbenches assert the clear at 1 ns; m_q resets to 0 as in Verilator |
| L6 | 20 REF periods were 13 ps short in Icarus | 1000/6 ns rounded to 83.333 ns halves | A period of 166.666 ns |
| L7 | A test of the CODE rule passed on a design that loads CODE at every edge | Under the input rule both designs look the same | Runs with CODE free-running were added |
| L8 | `.meas ... param=` failed under signoff ("insertnumber: fails") | Netlist-level measures with expressions | Measures with let and echo in .control |
| L9 | Optional parameters kept their include's defaults | The last .param wins in ngspice | Optional parameters are set after the include |
| L10 | A set flip-flop for m_q in synthesis | m_q reset to 2 | m_q resets to 0 and is loaded at the first sample |

## 3. Output array, bias and match

| # | Failure | Cause | Fix |
|---|---|---|---|
| A1 | Code 15 gave -2.42 dBm at slow_cold (row: -2 dBm) and the drain swung 0.884 V at fast_hot (window: 0.87 V) | The unit current moved 2.10x from slow_cold to fast_hot against the plan's 1.7: the low-density reference diode's V_D fell 140 mV towards fast_hot (I_ref alone moved 1.78x) and the copy and replica chain added 1.17x | A long diode at high density (2.5/8 um), whose V_D rises 90 mV towards fast_hot (0.60 to 0.69 V) and offsets part of the supply and poly terms; a protection device in the replica (A8). Code 15 now gives -1.02 dBm at slow_cold and the swing ratio is 1.71 |
| A2 | The weak-inversion copy of I_ref ran 1.3 to 1.5x high, more at fast_hot | Its drain sat near 0.64 V while the diode's was at 0.23 V; a longer L did not help | A cascode on the copy, whose gate comes from a stacked-diode branch that holds the copy's drain at V_D (within 3%) |
| A3 | A cascode gate taken from a tap on R_ref did not track over corners | The tap follows the resistor, not the diode | Dropped for the stacked-diode branch of A2 |
| A4 | The 8-leg group line settled in 190 ns at tt | The 50 uA replica had to slew 3.5 pC into 5.33 pF | 0.62 of each line's decoupling waits at VDDA while its group is off and is shared onto the line as the group turns on; settling is now 40 to 83 ns |
| A5 | pa_stress reads 1.82 V at tt and 2.16 V at fast_hot | The drain peaks at VDDA plus the swing and the protection device's bulk is at VSSA, so its drain-to-bulk junction exceeds 1.5 V; gate, drain and source pairs stay at 1.35 V or less | Open: an isolated p-well for the protection devices (signoff/pending) |
| A6 | ngspice control scripts misread | `>` inside `let` is output redirection; `meas avg` takes no expression; a `define` with parameters named like vectors clashes; a vector is lost at the next analysis | `gt` and `lt`; vectors built with `let` first; other parameter names; values carried in `set` variables |
| A8 | The copy chain added 1.17x to the unit current's spread | The replica's cascode drain sat at vcas while each unit's sat below its protection device, 0.34 V at slow_cold | A 1/12 protection device, gate at VDDA, in the replica; the chain now adds 1.06x |
| A9 | The copy cascode of A2 had no headroom once V_D was 0.6 V | It must hold its node above the PMOS mirror's gate | Removed; the copy is 8 um long instead (found by hand before simulation) |
| A10 | Two design runs of one bench stopped with "another run is using" its folder | Runs of one configuration share a folder per bench | Each design run gets its own --out folder |
| A7 | A design run of the steps bench started ten mismatch samples at once | `signoff sim` runs a row's samples too | `--samples 0` while designing |

## 4. Benches and measurement

| # | Failure | Cause | Fix |
|---|---|---|---|
| M1 | The power-down current read -2 nA at slow_cold | The bench toggled en in power-down, and the 0.5 us window held one more rising edge than falling ones, so gate charge pumped into VDDA; in use the logic holds rz low in power-down | en is held low in the bench, and tolerances are tightened there; it now reads 0.8 nA at slow_cold |
| M2 | The code-change bench found four of seven pulses | Pulses were found at half the strongest pulse, and code 7 is under half of code 15 | They are found at 20% of the strongest and each is then measured at half its own amplitude |
| M3 | Two design runs of one bench at two corners wiped each other's folder | `signoff sim` empties a bench's folder when it starts | Each design run gets its own --out folder |
| M4 | A transient of the whole macro took 7.4 minutes for 1.2 us | reltol=1e-4 and a carrier running from time 0 | Default reltol with Gear integration (the M = 20 pulse width moved from 166.91 to 166.88 ns), and a carrier that starts 184 ns before the first sample in benches that do not measure start-up |
