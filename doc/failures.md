# Serpa design failures

Each entry is a failure met while designing, with its cause and its fix. Figures in this record
come from design runs, `signoff sim signoff/serpa.toml BENCH --corner C` with the bench and corner
named in the entry, on the schematic (2026-12-22, and section 4 to A15 on 2026-12-23) or on the
extracted array (A16 to A18, 2026-12-23); the signed figures are in README.md, section 2.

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
| B9 | With the carrier at -16 dBm available, clk swung 0.89 V with a duty of 37.4% and g's duty fell to 20.9% at slow_cold (buf_start) | The second stage was DC-coupled to the first and its trip point sat 78 mV above the first stage's bias, so with a DC gain near 24 clk idled at the rail and only the carrier's peaks crossed. The first stage's gain at 922 MHz was only 1.4, loaded by the 200 um rppd feedback resistor | The second stage is self-biased behind a 54 fF coupling and a slicer of the same devices follows it, and both feedback resistors are rhigh. The first stage's gain is 2.3, and clk swings 1.15 V with a duty of 50.4% at -16 dBm at slow_cold (buf_start) |
| B10 | Two coupled stages of 0.5 and 1 um had a gain of 0.9 to 1.1 at slow_cold | Each drew about 1 uA there, and the wire, resistor and coupling loads outweighed their own capacitance | The extra stages are 1 and 2 um, and one was enough once the first stage lost its rppd load |
| B11 | The buffer with two coupled stages drew 102 to 109 uA at tt, over its 100 uA | The later stages swing rail to rail at tt and their switching current adds up | One coupled stage; the buffer draws 81 uA at tt |
| B12 | The test meant to catch the arm pin read against half of VDDA failed on the right script | Its arm level of 0.58 V crossed half of the 1.08 V VDDD it was given too | The refused case takes VDDD 1.2 V and VDDA 1.08 V, so only the wrong half is crossed |
| B13 | Drawn and loaded by the extracted array, the pre-driver's g rose in 107.9 ps and fell in 103.7 ps at slow_cold against the plan's 80 ps (bench predrv_edge, clk with the buffer's slowest edges) | The last stage alone could not be sped up: 1.5 times its width gave a rise of 105.3 ps (pd_var_A_slow_cold), since g follows d2, and three times the middle stage alone 93.2 ps (pd_var_P_slow_cold). Larger pairs met the edges but not the power: Xn3 27, Xp3 84, Xn2 12, Xp2 20 um gave 71.1 and 77.8 ps for 0.87 mW at tt (pd_var_H), and Xn3 32, Xp3 64 um 76.1 and 71.0 ps for 0.825 mW (pd_var_X) | The first inverter 3 and 4 um, the middle 12 and 16 um, the last 28 and 60 um (taper 3.1 and 4): 76.4 and 72.1 ps at slow_cold and 0.79 mW at tt in that bench; buf_start reads 0.71 mW at tt and 0.92 mW at fast_hot, where the 0.8 mW budget, set at tt, was already 0.78 mW. About 0.34 mW of the tt power goes into the array's g (pd_var_Xi_tt) |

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
| A5 | pa_stress reads 1.82 V at tt and 2.16 V at fast_hot | The drain peaks at VDDA plus the swing and the protection device's bulk is at VSSA, so its drain-to-bulk junction exceeds 1.5 V; gate, drain and source pairs stay at 1.35 V or less | Each protection device sits in an isolated p-well (nBuLay under an n-well ring at VDDA) tied to its own source at mid, as does the replica's (section 4, A14) |
| A6 | ngspice control scripts misread | `>` inside `let` is output redirection; `meas avg` takes no expression; a `define` with parameters named like vectors clashes; a vector is lost at the next analysis | `gt` and `lt`; vectors built with `let` first; other parameter names; values carried in `set` variables |
| A8 | The copy chain added 1.17x to the unit current's spread | The replica's cascode drain sat at vcas while each unit's sat below its protection device, 0.34 V at slow_cold | A 1/12 protection device, gate at VDDA, in the replica; the chain now adds 1.06x |
| A9 | The copy cascode of A2 had no headroom once V_D was 0.6 V | It must hold its node above the PMOS mirror's gate | Removed; the copy is 8 um long instead (found by hand before simulation) |
| A10 | Two design runs of one bench stopped with "another run is using" its folder | Runs of one configuration share a folder per bench | Each design run gets its own --out folder |
| A7 | A design run of the steps bench started ten mismatch samples at once | `signoff sim` runs a row's samples too | `--samples 0` while designing |
| A19 | With the feed switched by arm, a 4 um feed switch dropped 170 mV at slow_cold, and the first pulse after a long idle came out 0.55 dB low there (first bench, lines from 0 V) | The switch's gate drive is only the feed node's 0.85 V, which pushed Xpout towards triode. With the switch widened, the lines still lagged vcas by 40 mV at the enable, since the feed charges the 10 pF of line decoupling through the pass gates, with a time constant of about 70 ns at slow_cold | A 24 um switch in six fingers (40 to 50 mV across it), and each line's precharged share now waits at VDDA while arm is low and is shared onto the line as arm rises (a NOR2 of enb and armb a line), so a line that leaked to 0 V starts near vcas. The first pulse is within 0.021 dB of the next on the schematic and 0.014 dB on the extracted array, at every corner from either rail |

## 4. Bias over corners and mismatch

One cascode finger of the replica set every leg's current, so its offset moved code 15 by a sigma
of about 0.4 dB, the same samples high or low at every corner. At slow-hot (slow_cold at 85 C) the
pulse bench gave -1.59 dBm nominal and -0.93 to -2.21 dBm over ten samples, and the fast_hot
swing sat at 0.845 V against 0.87 V, so the level could not simply be raised. The attempts below
were run with `signoff sim signoff/serpa.toml BENCH --corner C [--at temp=T] -j 3`, with
`--samples 0` for the nominal runs. Fast-cold is fast_hot at -20 C.

| # | Change | Runs and figures | Outcome |
|---|---|---|---|
| A11 | Replica at a quarter of a unit (Xrpr 4u ng=2, Xrcas 4u ng=3, Xrsw 2u ng=2), Xpout 15x (120u, ng=30) for 150 uA | pulse at slow-hot -1.70 dBm, at fast-cold +4.92 dBm; bias at fast_hot swing 0.838 V. An operating-point deck of the array alone (not kept) gave a unit-current sigma of 2.2% over ten seeds at tt, against 3.5% before | Short: the offset fell, but slow-hot lost 0.11 dB and the unit current at fast_hot stayed 1.82 times that at slow-hot (operating-point deck), leaving no room for mismatch at either end |
| A12 | Reference diode from 2.5/8 um to 15/16 um, near its zero-temperature point (V_D about 0.40 V at every corner), R_ref 108 to 162 um | pulse at slow_cold -1.29 dBm, at slow-hot -1.19 dBm; swing at fast_hot 0.840 V | Current ratio fast_hot over the weaker slow corner 1.82 to 1.72. The high-density diode's V_D rose 33 mV from cold to hot at ss, which cost slow-hot 0.6 dB; the longer copy also cuts its drain-voltage error. Slow corners gained 0.4 to 0.5 dB, but fast_hot kept too little room for a high sample |
| A13 | R_ref 162 to 165 um, the rows over ten samples added | pulse at slow_cold -1.42 dBm, over ten samples -1.92 to -0.90 dBm (sigma 0.37 dB); at slow-hot -1.31 dBm, over ten samples -1.69 to -0.85 dBm; swing at fast_hot over ten samples 0.809 to 0.860 V | Met, with 0.08 dB and 10 mV to spare. The pulse power's sigma is nearly twice what the replica alone gives, so other devices in the pulse path share it |
| A14 | Protection devices into isolated p-wells tied to mid (A5), with the kit's isolbox model for the wells | pulse over ten samples at slow_cold: one sample started from a false operating point (group lines at -0.5 V, 2.7 A from VDDA) and gave -2.82 dBm | The isolbox model, which the kit marks as an initial model for reverse bias, upset the operating point. Without it the same deck found the right one. Each well's capacitance to its ring is now a wire load (20 fF a unit, 8 fF for the replica) |
| A15 | R_ref 165 to 163 um, for the 1.5% that the source-tied wells took from the unit current | pulse at tt +1.74 dBm, slow_cold -1.41 dBm, fast_hot +4.05 dBm, fast-cold +4.30 dBm; over ten samples -1.92 to -0.88 dBm at slow_cold, -1.71 to -0.87 dBm at slow-hot, +4.00 to +4.72 dBm at fast-cold; swing 0.472 V at slow_cold, 0.826 V at fast_hot, 0.801 to 0.859 V over ten samples there; stress 1.34 V at fast_hot and 1.35 V at fast-cold over ten samples | Met, with 0.08 dB and 11 mV to spare. Code 15 now spans 5.7 dB from slow_cold to fast-cold, against 6.5 dB before, so the 3 dB aim is not reached. A tighter spread needs an R_ref that moves against the supply term (the plan's switched-capacitor fallback) |
| A16 | The array drawn and extracted, R_ref 163 um | pulse over ten samples at slow_cold -1.54 dBm worst; swing at fast_hot 0.860 V nominal and 0.827 to 0.872 V over ten samples (`signoff sim signoff/serpa.toml pulse swing lines bias weights -j 7`, extracted array) | Missed by 2 mV: the extracted array swings 21 mV more than its schematic at fast_hot (0.838 V), and gives 0.3 dB more at slow_cold |
| A17 | R_ref 163 to 165 um, drawn and extracted again | swing at fast_hot 0.854 V nominal, over ten samples 0.829 to 0.873 V; pulse over ten samples -1.76 dBm worst at slow_cold | Missed by 3 mV. The samples were dealt out afresh, since Magic numbered the devices in a new order and the kit draws mismatch in netlist order |
| A18 | The extracted devices written in the order of their nets (layout/merge_fingers.tcl), R_ref 165 um | swing at fast_hot over ten samples 0.834 to 0.866 V; pulse over ten samples -1.57 dBm worst at slow_cold and -1.40 dBm at slow-hot; pulse at tt +1.90 dBm, drain efficiency 35.0% (`signoff sim signoff/serpa.toml pulse swing -j 5`, commit d9f16ff) | Met, with 4 mV and 0.43 dB to spare. A redrawing that keeps the circuit now keeps every device's draw |
| A20 | The replica feed (Xpout) and the replica's switch follow arm, the reference stays on | The array's VDDA current with arm low, code 15 and the enable low, on the extracted array: 18.9 uA at tt, 14.6 uA at slow_cold, 24.1 uA at fast_hot and 25.3 uA there with VDDD at 1.08 V; armed it draws 163, 122 and 209 uA | The bias's share of the idle floor is 22.7, 15.7 and 31.9 uW (33.4 uW at the split supplies), against 196 and 276 uW before at tt and fast_hot. The reference's two branches draw about 23 uA of it at fast_hot, and leakage the rest |
| A21 | The array redrawn with the arm switches and share gates, extracted | pulse at slow_cold -1.27 dBm against -1.16 dBm before, over ten samples -1.76 dBm worst at -20 C and -1.58 dBm at 85 C; swing at fast_hot 0.850 V nominal, 0.836 to 0.867 V over ten samples (after D7); the single leg's DC current 0.65% lower at slow_cold and 0.27% at fast_hot (weights bench, before and after) | Met, with 0.24 dB and 2.8 mV to spare, but short of 15 mV under the window at fast_hot and of -1.5 dBm at slow_cold in every sample. The feed switch's drop takes Xpout nearer the edge of saturation at slow_cold, and the added devices change the order of the mismatch draws |
| A22 | Reference diode and copy 15/16 to 20/16 um, R_ref 165 to 176 um, to lower V_D and with it the reference's share of the supply, which the fast corner has most of (swing at fast_hot 0.874 V at -20 C against 0.87 V) | swing at fast_hot 0.869 V at -20 C and 0.852 V at 85 C; at slow_cold 0.477 V at -20 C against 0.479 V before (`signoff sim long/serpa_long.toml swing bias --corner fast_hot,slow_cold --at temp=-20,85 --samples 0`, extracted array, 2026-12-24) | Not kept. The cold fast corner came inside the window only because every corner lost 0.4% of its current; held at slow_cold's swing, it reads about 0.872 V |
| A23 | Diode and copy 40/16 um, R_ref 198 um | swing at fast_hot 0.868 V at -20 C and 0.863 V at 85 C; at slow_cold 0.480 V at -20 C and 0.495 V at 85 C (same command) | Not kept. The cold fast corner is in with slow_cold's power held, but the lower V_D turns the current's temperature term positive, so fast_hot at 85 C rose 13 mV, which the ten mismatch samples there (0.863 V before) cannot take |
| A24 | A23 with 5% of R_ref in rsil (0.5 by 420 um, +3100 ppm/K) and rppd at 188 um, to turn the temperature term back | on the schematic, against A23's schematic: swing at fast_hot +0.27% at -20 C and -0.77% at 85 C, slow_cold +0.02% at -20 C (`signoff sim long/serpa_long.toml swing --schematic`, same corners) | Not kept. Applied to A23's extracted figures, -20 C reads about 0.871 V: the resistor's term turns the fast and slow corners together, so fast-cold rises as fast_hot falls. The diode's V_D rises 10 mV from -20 to 85 C at ff and falls 7 mV at ss (bias bench, the design as landed), and no mix of the diode's and the resistors' temperature terms brings fast-cold down without taking slow_cold's current or raising fast_hot's. swing_window_fast_hot stays open at 0.874 V (signoff/pending) |
| A25 | With the drawn pre-driver and buffer, R_ref 165 to 168.9 um (167.7 um first) | The drawn blocks raised the swing at slow_cold more than at fast-cold: 0.488 V at slow_cold and 0.880 V at fast_hot, -20 C (CI run of 560256d), against 0.479 and 0.874 V. At 167.7 um: 0.871 V at fast_hot, -20 C, 0.849 V at 85 C and 0.482 V at slow_cold, -20 C (a25_swing), and code 15 at -0.90 dBm at slow_cold (a25_pulse_sc). At 168.9 um: 0.867 V at fast_hot, -20 C, 0.845 V at 85 C, 0.479 V at slow_cold at -20 C and 0.478 V at 85 C (a25b_swing) | Kept. With slow_cold held at its former swing of 0.479 V, the fast-cold swing is inside the window, as A22's reading asked, and code 15 at slow_cold stays above its former -1.17 dBm. swing_window_fast_hot is met |

The swing's spread over the ten samples at fast_hot was split by switching the kit's mismatch off
(mm_ok=0) in all devices but one group, in copies of the sample decks of A17 run by hand (not
kept). The replica alone spread the swing by a sigma of about 9.5 mV, the PMOS mirror and the
reference diode pair by 5.5 mV, the fifteen legs by 2 mV, and the buffer and pre-driver by less
than 1 mV. A replica of half a unit would cut its share by 1.4 times, for 0.18 mW more in the
idle floor.

## 5. Benches and measurement

| # | Failure | Cause | Fix |
|---|---|---|---|
| M1 | The power-down current read -2 nA at slow_cold | The bench toggled en in power-down, and the 0.5 us window held one more rising edge than falling ones, so gate charge pumped into VDDA; in use the logic holds rz low in power-down | en is held low in the bench, and tolerances are tightened there; it now reads 0.8 nA at slow_cold |
| M2 | The code-change bench found four of seven pulses | Pulses were found at half the strongest pulse, and code 7 is under half of code 15 | They are found at 20% of the strongest and each is then measured at half its own amplitude |
| M3 | Two design runs of one bench at two corners wiped each other's folder | `signoff sim` empties a bench's folder when it starts | Each design run gets its own --out folder |
| M4 | A transient of the whole macro took 7.4 minutes for 1.2 us | reltol=1e-4 and a carrier running from time 0 | Default reltol with Gear integration (the M = 20 pulse width moved from 166.91 to 166.88 ns), and a carrier that starts 184 ns before the first sample in benches that do not measure start-up |
| M5 | The code-change bench at slow_cold stopped with "bit 3 holds 2 pulses" on the extracted array | The bit strobe reaches its pin through a kit buffer, and at slow_cold the next pulse's envelope crossed a tenth of the peak 0.4 ns before the strobe did, so it fell in the bit before | A pulse goes with the bit that holds its centre; a test with bursts that lead their strobe by 1 ns |
| M6 | The power-down bench printed no current at tt on the extracted array | Its two windows read 42 and 36 nA: the current was still falling 2.9 us into power-down, by more than the bench's 10% | A current that still falls is printed from the later window, which bounds the settled current from above; one that rises is still refused |
| M7 | CI took about 353 CPU-minutes on the extracted array, against 200 | Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the five benches with the logic took several times the steps of the others; the wake bench also ran 2.9 us with two macros | `set xtrtol=7` for every bench (signoff/serpa.toml), twice ngspice's reltol there and in steps, the KLU solver, shorter lead-ins and tails; the serpa.toml sign-off came to about 140 CPU-minutes by one tt run of each bench (`signoff sim signoff/serpa.toml BENCH --corner tt -j 1`) times the runs its rows need, and the clean-clone CI run of 9b60046 took 153 CPU-minutes in all |
| M8 | A second `tran` in the wake bench, for its settled reference, left the data source stuck and en never rose | After alterparam and reset, or a second tran, the d_cosim output of the data source stays where it was | The reference macro stays in the same transient |
| M9 | A 120 ns hold a code in the steps bench moved steps 7 and 8 by up to 0.1 dB at slow_cold | The 8-leg line had not settled; code 8 still rises 0.04 dB every 10 ns at the end of a 140 ns hold there | The hold stays 140 ns; the least step (0.62 dB at slow_cold) is far from its 0.2 dB limit |
| M10 | The first-pulse bench stopped at tt with "timestep too small" on vddd's source as the enable rose, in both starting states | Twice ngspice's reltol, set to save CPU time (9% at slow_cold) | The bench keeps ngspice's own reltol |
| M11 | A sign-off run of the armed macro took 273 CPU-minutes against 200 (`signoff run signoff/serpa.toml` at commit bd8ff7e, eight runs at once) | The level shifters, the buffer's new stages and the lines' share gates add 56 devices to the 166 of a macro, and each transistor bench's time per step grew with them (steps at tt, 269 against 364 CPU-seconds run side by side); the new rows added 17 runs | Four sign-off runs at once (eight side by side took about 14% more CPU a run), the pulse bench 35 ns shorter (code 15 within 0.001 dB at slow_cold), power-down read with 100 ps steps (within 0.01% at fast_hot), the wake-up bench's releases moved 0.36 us earlier, and the bias bench's settling row and the two rows over mismatch moved to make long. That run of CI at commit 9b9fa9c still took 210 CPU-minutes, so the first-pulse rows moved to make long too. Holding each code 110 or 120 ns in the steps bench, ascending or descending, was tried and not kept: code 1 read 0.2 dB low at slow_cold after 120 ns (as M9) |
| M12 | The first-pulse bench stopped at slow_cold with the carrier at -16 dBm, from either rail, with "Timestep too small" on vddd's source at 176.67 ns, where the enable's edge begins (`signoff sim signoff/serpa.toml first --corner slow_cold --at held=0 --at rfin_dbm=-16`, with KLU and without) | The kit buffers' switching current runs straight into the ideal VDDD source, and ngspice's convergence test on that source's branch current failed at the edge's breakpoint down to a step of 2.5e-23 s. It is a matter of the step history: an edge 13 ps later, a 19 ps step ceiling, or reltol 1e-4 each ran the same case through, and a 50 ohm source resistance on the pins did not | VDDD reaches the buffers through 0.2 ohm and 20 pF of decoupling in the first-pulse and pulse benches. The first-pulse bench then ran at the three corners, from either rail, with the carrier at -16 and -4 dBm (12 runs, first_range): 0.0186 dB worst (slow_cold, from 0 V, -4 dBm), swing 0.852 V worst (fast_hot). At -10 dBm its figures moved by at most 0.0002 dB and 0.1 mV at tt and slow_cold (first_before, first_after) |
| M13 | The pulse bench, shortened from 260 to 225 ns with its enable 20 ns earlier, read the pulse width 0.66 ns shorter at tt and 1.05 ns at slow_cold | The envelope is the peak of each carrier cycle counted from the record's start, so a width moves by up to a cycle with the carrier's phase at the enable's edges, and 20 ns is 18.44 cycles | The enable moves 18 whole cycles (19.52 ns) earlier, keeping its phase. With the VDDD route of M12 the 225 ns bench reads every figure as the 260 ns one within 0.0003 dB, 0.02 ns and 0.4 mV at tt and slow_cold, with the carrier at -16, -10 and -4 dBm (pulse_before, pulse_after2), and it ran at slow_cold at -16 and -4 dBm, where 225 ns had stopped (M11) |
| M14 | The floor bench refused a good run at ss, 85 C ("clk swings 0.565 V in some armed cycle"), found by the fourth review | The carrier check read the armed window's second half from its midpoint, which could fall half a cycle off the window's grid, so its last cycle was a half cycle holding one edge | meas/floor.tcl reads clk over whole cycles counted from the window's start, and a known-answer test gives it an armed window of 183 cycles whose extra half cycle holds only one lobe |
| M15 | A steps bench of 1840 ns in place of 2120, each code held only as long as its lines need, in an order that never turns the 8-leg line on, and read over its last nine carrier cycles, moved code 8 by 0.0247 dB at tt and code 14 by 0.0214 dB at slow_cold against the 0.02 dB allowed (steps_tt_before, steps_tt_after, steps_slow_cold_before, steps_slow_cold_after) | The 140 ns holds of the bench in use end on lines still settling (M9): read over its last nine cycles in place of its last 50 ns, the same record moves by up to 0.014 dB at tt and 0.017 dB at slow_cold, so any bench that reads settled lines moves its figures by about the allowance | Not taken: the steps bench keeps its 140 ns holds and its 50 ns reading. It would have saved 13% of the bench's CPU time |
| M16 | A coarser time-step ceiling saved no CPU time and moved the powers: steps at 33 ps in place of 25 ps took 442 CPU-s at tt against 317 and moved code powers by up to 0.057 dB at slow_cold; the first-pulse bench at 40 ps in place of 20 ps moved its pulses by 0.046 dB and its swing by 4.4 mV at tt; the pulse bench at 40 ps moved code 15 by 0.046 dB and the efficiency by 0.6 points at tt (steps_*_s33, first_*_f40, pulse_*_p40 against steps_*_before and price_main) | The ceiling binds through the carrier's cycles (about 43 points a cycle at 25 ps); above it ngspice rejects more steps, and the integration error of the match's resonance shows in the power | Not taken: every bench keeps its ceiling |
| M17 | The bias bench took 180 to 230 CPU-s for 290 ns, three times the pulse bench's time a nanosecond | A DC copy of the extracted array, held for the unit current alone, doubled the transistors: 12 ms a time step against 3.6 ms (bias_tt_b1 against bias_tt_b2) | The copy is gone; the unit current is bench weights', from an operating point. Settling, bias current and V_D read the same at tt, slow_cold and fast_hot (56.2818 against 56.2773 ns at tt, the others equal to the last digit printed) in 53 to 70 CPU-s (bias_tt_b2, bias_sc_b2, bias_fh_b2 against price_main) |
| M18 | The clean-clone CI run of cf74fd3 took 258.5 CPU-minutes against 200, after the savings of M11 to M17 | A run's cost is its transistors times Newton iterations times time points. The steps bench carries 218 transistors (140 in the extracted array, 28 in the seven kit buffers), and ngspice evaluates every compiled (OSDI) model at every iteration, with no bypass: 100 ns of steps at tt spent 80% of its time in the PSP model and libm (perf), and 91% of its analysis time in loading. It took 3.9 iterations a time point, and relaxing vntol to 1e-4 and abstol to 1e-8 cut only 6% of them, vntol 1e-3 10% (150 ns runs in /work/runs/prof). At the 25 ps ceiling the steps bench takes 43 time points a carrier cycle, which its powers need (M16), and its 140 ns holds are fixed by its unsettled lines (M9, M15), so its 13 runs keep about 36% of CI | Every bench whose simulated time could shrink without moving a figure was cut (the table below). The solver's tolerances are kept. The clean-clone CI run of 84a9504 still took 259.3 CPU-minutes and 36.5 minutes, with the steps bench, which was left alone, 13% slower than at faac1e6 (6080 against 5392 s), so ci_budget stays in signoff/pending |
| M19 | The model's wake-up settling time read 78.87 ns at tt where the bias had settled by 75.07 ns, found while making the model bench cheaper | In the characterisation's wake-up run, b0's first edge of the code sweep (690 ns) fell inside the last 20 ns that give the settled line, so the 8-leg line dipped there and moved the reference | b0's first edge waits past the wake-up run. t_settle reads 75.07 ns at tt, 19.50 ns at slow_cold and 58.94 ns at fast_hot, against 78.87, 19.10 and 62.14 ns, and every other figure moved by at most 0.0013 dB (runs h3_model_*_after against mo_*_fix) |
| M20 | A width bench with the carrier 84 ns ahead of the first sample in place of 184 read the M = 20 width 0.37 ns shorter at tt | The envelope is the largest sample of each cycle on the 100 ps grid, and one cycle at the falling edge read 0.219 V against 0.127 V: a change of the carrier's lead-in moves the grid, and with it a width by up to about 0.4 ns and a pulse by about 0.015 dB | The carrier starts 54 ns ahead, 120 whole cycles after the old start, which held every width within 0.06 ns at the three corners; widths in these benches carry this much sampling error |
| M21 | A power-down record that ended on the 10 ps grid of its steps stopped at tt with VDDD at 0 ("Timestep too small") | The steps reached the end 2e-19 s short, and that last step was too small | The record ends at 2.102005 us, 5 ps off the grid, as the deck says |
| M22 | The power-down bench at slow_cold with VDDD off found no operating point once the level shifters were drawn: gmin and source stepping failed, and ngspice's own settling transient stalled under KLU, stopped after 1268 CPU-s (ls_v1/ls_pdown_slow_cold_v0_after) | The junction areas of the extraction: with them stripped the operating point converges in 4.5 s, no single device causes it, and under the Sparse solver the fallback converges in 5 s. A wider abstol, itl1 and gminsteps, a .nodeset, noopiter and `optran 0 0 0` did not help | `optran 1 1 1 1n 10u 0` in benches/pdown.sp: a settling transient of 1 ns steps over 10 us, used only when stepping fails. That run takes 116 s and reads 1.94 nA, still falling by 0.19 nA, which the drift rule accepts; the other power-down runs read as before within 0.1% (ls_pdown_*_before against ls_pdown_*_after) |
| M23 | The first-pulse bench stopped at slow_cold, from either rail, with "Timestep too small" on vcode's branch at 166.91 ns, the first enable's edge, once the kit buffers were simulated from their extraction (clean-clone CI run of 03d620d); with vcode behind 50 ohm it stopped the same way on varm's branch (m23_first_sc_0) | As M12: ngspice's convergence test on an ideal source's branch current at the edge's breakpoint, which the buffers' extracted capacitance to their input turned against | Every pin source reaches its buffer through 50 ohm, as the logic's do (benches/logic.inc): 0.0147 dB from 0 V and 0.0086 dB from VDDA at slow_cold (m23b_first_sc_0, m23b_first_sc_1); at tt from 0 V 0.0011 dB against 0.0009 dB before (m23_first_tt_0, with vcode alone behind 50 ohm) |

### Cost of the benches, before and after

A bench whose length, time step, options or circuit changed to cost less was run before and after
at tt and slow_cold, one run at each corner, on the same machine (design runs of 2026-12-24,
named by their run folders). A change is taken only where powers moved by at most 0.02 dB, widths
by 0.2 ns, swings by 3 mV, and currents and times by 2%. CPU seconds are those of the run,
`time` on `signoff sim`, with up to nine runs side by side. The load moved by 10 to 15% while
the later rows were run, so where a before and an after were run side by side those are given.

| Bench | Change | Largest move, tt / slow_cold | CPU-s a run, before and after | Runs | Taken |
|---|---|---|---|---|---|
| wake | second release one REF period earlier (1162.13 ns), the reference carrier on 500 ns ahead of its pulse, 2.025 us in place of 2.19 | t_wake +0.02 ns / -0.001 ns; settled amplitude -0.95 mV / +1.15 mV | 443 to 331 / 374 to 281 | wake_{tt,slow_cold}_{before,after} | yes |
| pulse | 225 ns in place of 260, the enable 18 whole carrier cycles earlier | 0.0003 dB, 0.02 ns, 0.4 mV, with the carrier at -16, -10 and -4 dBm | 13% less, by length | pulse_before, pulse_after2 (M13) | yes |
| bias | no DC copy of the array | settling +0.0045 ns / 0; bias current and V_D unchanged | 213 to 53 at tt (each alone) / 180 to 62 | bias_tt_b1, bias_tt_b2, bias_sc_b2, price_main | yes |
| codechg | two runs of three changes, 100 ps ceiling, KLU, in place of one 10.42 us run at 20 ps | error of the first pulse 0.0046 / 0.0098 dB; widths 0.09 / 0.06 ns | 1796 to 908 / 1871 to 802, both parts | codechg_{tt,slow_cold}_{long,parts} | yes, in make long |
| steps | holds cut to 1840 ns, reordered, read over nine cycles | 0.0247 / 0.0214 dB (M15); line ripple 0.01 / 0.03 mV | 317 to 276 / 304 to 264 | steps_{tt,slow_cold}_{before,after} | no |
| steps | 33 ps ceiling | 0.020 / 0.057 dB (M16) | 317 to 442 / 304 to 352 | steps_{tt,slow_cold}_s33 | no |
| first | 40 ps ceiling | 0.046 dB, 4.4 mV at tt (M16) | 141 to 161 at tt | first_{tt,slow_cold}_f40 | no |
| pulse | 40 ps ceiling | 0.046 dB, efficiency +0.6 points at tt (M16) | 44 to 55 at tt | pulse_{tt,slow_cold}_p40 | no |
| swing | read 60 to 110 ns after the enable, 150 ns in place of 220 | -0.37 / -0.93 mV; fast_hot -0.02 mV at 85 C and -0.01 mV at -20 C | 164 to 139 / 132 to 116, three temperatures a corner | sw_{tt,sc,fh}, sw_*_after | yes |
| pulse | 205 ns in place of 225 | none, at -16, -10 and -4 dBm, also at fast_hot | 9% less by length; the runs' CPU times moved with the load | pu_*_before, pu_*_205 | yes |
| model | codes 10, 6 and 7 held 130, 150 and 120 ns in place of 200, 200 and 150; the stream's enables 50 ns earlier, 905 ns; the wake-up run at 200 ps | err_code1 -0.0014 / -0.0033 dB; t_settle +0.07% / -0.36%; code powers of the fit within 0.013 dB | 614 to 491 / 559 to 474 (9.6% fewer time points) | h3_model_{tt,slow_cold}_{base,after} | yes |
| model | code sweep 106 ns earlier | code 15 +0.25 dB at tt: arm low between the pulse and the sweep charges the lines | not priced | h3_x_a98_tt | no |
| model | codes 10, 6 and 7 at 130, 130 and 120 ns | code 6 0.017 dB at tt, too near the allowance | not priced | h3_x_v2_* | no |
| tx, width_m2, width_m20 | carrier 54 ns ahead of the first sample (780.15 ns, 120 whole cycles after 650 ns), records 20 to 30 ns shorter | tx 0.0096 / 0.0050 dB, no bit errors; widths 0.029 / 0.001 ns (M = 2), 0.029 / 0.005 ns (M = 20) | side by side at tt: tx 360 to 358, width_m2 183 to 178, width_m20 72 to 61 | h1_*_{before,a1}, h1_*_{pairb,paira} | yes |
| width_m20 | carrier 84 ns ahead | width -0.373 ns at tt (M20) | not priced | h1_scan/tt_n92 | no |
| tx, width_m20, avgpwr | 200 or 400 ps ceiling | width -0.356 ns at 400 ps; at 200 ps rejected steps took the saving (tx 347 against 358) | as given | h1_scan/*_c200, tt_c400 | no |
| avgpwr | the first repeat, which the mean leaves out, without the carrier; carrier 54 ns ahead of the second | +0.057% / +0.007% | side by side at tt 322 to 203 | h1_avgpwr_*_{before,v2} | yes |
| first | code pins from one kit buffer, every edge 9 whole cycles earlier, 673 ns in place of 690 | 0.0004 dB, 0.05 mV | side by side 172 to 163 (tt, held 0), 149 to 144 (slow_cold, held 1) | h2_first_*_{b0,c1}* | yes |
| buf_start | the pre-driver's window from 0.55 us, 0.70 us in place of 0.75 | p_predrv -0.00004 mW; g duty -0.022 points at fast_hot; the rest unchanged | side by side at tt 149 to 136 | h2_buf_start_*_{b0,c1} | yes |
| buf_start | every edge 46 cycles earlier | i_predrv_off -4.1% at tt; g fall +1.2 ps | not priced | h2_buf_start_*_c2 | no |
| floor | PD and enable from one kit buffer, code from another, 296.7 ns in place of 300 | leakage +0.38% at slow_cold; clk swing 0.7 mV | unchanged within the load's noise | h2_floor_*_{b0,c1}* | yes |
| pdown | code pins from one kit buffer, 2.102005 us (M21) | currents within 0.09%, drift within 0.04% | side by side at tt 156 to 144 | h2_pdown_*_{b0,c8}* | yes |
| pdown | 200 ps ceiling | +3.4% at tt with VDDD at 0, +4.8% at slow_cold with VDDD at 1.32 V | 88 to 88, 134 to 140 | h2_pdown_*_c1* | no |
| pdown | every edge 18 cycles earlier | drift -15% at slow_cold with VDDD at 0 | 1.5% fewer time points | h2_pdown_*_{c4,c5,c7}* | no |
| steps | vntol 1e-4 and abstol 1e-8 | output amplitude at code 1 within 0.002 dB after 150 ns | 6% fewer iterations (M18) | prof/base, prof/r2v | no, too small a saving for a change to the solver in every bench |

The code-change bench costs 2500 to 3450 CPU-s over the three corners as two parts, a quarter of
CI's budget alone, so it stays in make long.

## 6. Layout

| # | Failure | Cause | Fix |
|---|---|---|---|
| D1 | The line MIMs could not be drawn at their sizes | The kit's cap_cmim generator stops at 30 um a side, while the layout rules allow 5625 um2 a MIM | The generator is called with lmax and wmax of 50 um |
| D2 | Metal-1 area errors (M1.d) on fingers narrower than 0.5 um | A contact on such a finger holds too little metal 1 | A 0.2 by 0.5 um metal-1 pad on each such contact |
| D3 | Latch-up distance errors (LU.b) once the reference diode and its copy were 15/16 um | Long diffusions put parts of the devices beyond the distance to a substrate tap | Each device in two halves as A B B A with a tap between every pair, and taps beside the mirror's diode |
| D4 | The pulse bench found no mid or src node in the extracted array | Magic names the inner nets by their coordinates | Each leg's inner nets carry the schematic's names as labels (xu0_mid, xu0_src) |
| D5 | A transient of the extracted array ran nearly four times slower than the schematic | Magic writes each gate finger as a MOS of its own (542 of them) | layout/merge_fingers.tcl writes the fingers of one device as one instance (113), which signoff's LVS holds to the schematic |
| D6 | Mismatch samples of the extracted array changed with every redrawing (A17) | Magic numbers devices in an order that follows the geometry | The merge writes the devices in the order of their nets and sizes (A18) |
| D7 | With the share gates drawn, the extracted lines settled from 0 to 15 in 98.9 ns at tt against 67.7 ns before, while the schematic's moved from 63.8 to 64.5 ns | Every track ran the whole 400 um of the row, so each line's cpk lay between its en and sh tracks, 42 and 43 fF to each, and both rising kicked cpk up; the shared line overshot to 0.78 V against 0.72 V | Each track runs only between the points that join it. Wiring fell from 3965 to 2174 fF, and the lines settle in 68.8 ns at tt and 86.8 ns at slow_cold |
| D8 | The first drawing of the carrier buffer (one device row under 13 long tracks, 69.9 by 48.2 um, runs bf_*_drawn) put 10 to 12 fF of wiring on each of o1, in2, o2 and o3: the first stage's gain at 922 MHz fell from 2.3 to 1.4 at slow_cold, start-up from arm rose from 39 to 76 ns there, the buffer drew 126 uA at tt against 81, the phase margin fell to 64.7 deg, and the pulse bench at -16 dBm at slow_cold found a pulse too short to settle | The stage nodes ran beside every other net of the row. Scaling only those four nodes' extracted wiring to 0.7 and 0.5 times brought start-up at -16 dBm back to 77 and 69 ns | Two device rows, PMOS over NMOS, each stage's pair side by side, the rails outside the rows and the tracks shared by nets of the same phase: 4.8 to 7.0 fF on those nodes, start-up 48.8 ns at slow_cold, 97.9 uA at tt (bf_*_v3) |
| D9 | The buffer's feedback resistors, drawn as the kit's bent rhigh, extracted as l = 72.7 um and w = 5.2 um | Magic reads the serpentine's outline as one body | Three straight segments of the schematic's l each, which LVS accepts against b = 2; they simulate about 4% lower than the bent schematic resistor (102 against 106 kohm) |
| D10 | The level shifters with a track for every net were 86 by 17 um, and their slowest edge 1.56 ns at slow_cold | The latch nodes ran the whole channel, and grouping the latches beside their PMOS took only 0.07 ns off at tt | Nets whose spans do not overlap share a track: 81 by 10.6 um, 1.38 ns at slow_cold. Extraction still doubles the schematic's delays (0.62 to 1.38 ns at slow_cold), since the latch nodes carry 11 to 16 fF through 0.3 um PMOS |
| D11 | The detector's 0.15 by 2 um PMOS broke the metal-1 spacing rule | The generator's contacts at its ends come within 0.12 um of the gate's metal 1 | The shifters' script draws that device with half a gate contact and takes the gate up from its middle |
| D12 | The pre-driver failed metal-2 spacing (M2.b) at 32 notches on g's straps | Stacked via pads on neighbouring tracks left gaps under the rule | One metal-2 pad over all three tracks |
| D13 | The macro's LVS refused its schematic: "the schematic holds ideal elements, which can't be drawn" for the wire loads in the buffer, the pre-driver and clk's route | A leaf's LVS passes a cparasitic, but the macro's flattened schematic refuses one held in a subcircuit | The leaves lose the wire loads their drawing now holds, and clk's route load moves to the benches' core (benches/core.inc); the macro's extraction gives that route 8 fF |
| D14 | The macro's extraction came back with the fingers of every device already merged and stale | Its configuration names the merged netlist as its extraction, so `signoff extract` returned the project's own file from the run before | The extraction is read with that key set empty (`-D macro_netlist=`) |
| D15 | Metal-1 spacing errors (M1.b) at 21 places in the row of kit buffers | A via stack's metal-1 pad on each buffer's A and X pins reached within 0.12 um of the cell's own metal 1 | A cut alone inside each pin's metal 1, with its metal-2 pad |
| D16 | The macro's LEF gave VDDA as a 0.2 um square of metal 4 and DRAIN and RFOUT as 1.9 um squares of top metal 1 | Magic's LEF takes a pin from the shape under its label, and each label sat on a via | Each supply and RF label covers a stretch of cut-free metal: the LEF gives the two metal-5 bands and top-metal-2 shapes |

## 7. Logic flow

The RZ logic goes through ORFS by flow/flow.tcl. Each entry was met while that script was built:
F1 in a run of the flow's synthesis alone with a copy of the SDC whose period was a variable, F2 in
an OpenROAD session of its own on the routed database, and F3 and F4 in the flow's reports and
OpenROAD's help. None of those runs is kept.

| # | Failure | Cause | Fix |
|---|---|---|---|
| F1 | ABC mapped the logic against a clock period of 0 ps, with no error | The platform takes ABC's period from the word after `-period` in the SDC, and a period held in a Tcl variable reads as 0 | The period is a number in create_clock, and the SDC takes ref_period from the clock |
| F2 | check_setup listed PD and RST_N as inputs without an input delay | The asynchronous clears had only their max-delay bound | Both get an input delay of 0 on REF beside the bound and the hold false path |
| F3 | The route metrics of 5_2_route.json hold two antenna counts | The router checks antennas itself, and the flow runs check_antennas after it | The script reads the last entry of each count |
| F4 | report_worst_slack gives one figure over both corners | OpenSTA in this OpenROAD times the corners as scenes, and the command has no -corner | slack.tcl calls sta::worst_slack -corner for each corner and each check |

## 8. Model

| # | Failure | Cause | Fix |
|---|---|---|---|
| R1 | The characterisation refused its idle window, with the 8-leg line still 2% from its value at 240 ns (tt) | After PD release the bias overshoots, the line dips to 0.43 V at 100 ns and settles only about 300 ns after release | The wake-up is a run of its own in char.sp, and the idle window and the pulse come from a second run that starts settled |
| R2 | Icarus rejected the model's bench with syntax errors | A task was named `release`, a SystemVerilog keyword | The task is named start |
| R3 | The model's bench found no pulse at any code | The data source started with PD already high, saw no clear edge and sent X (as L5) | PD rises at 1 ns in every model bench |
| R4 | The model's pulses would have begun before the rz edge that starts them | The envelope delay from enable (0.5 ns at tt) is shorter than half of a 10-90% ramp of 1.9 ns | A ramp starts no earlier than its rz edge, and the 50% crossings, the width and the supply's pulse window follow from that |
| R5 | The model read code 8 0.41 dB below the transistor stream at slow_cold, then code 1 0.28 dB below once code 8 was mended | Under continuous enable a group line that turns on from 0 settles for well over 50 ns at slow_cold, and the steps held 90 ns, then 70 ns | The steps never turn the 8-leg line on, reach code 1 by turning lines off, and hold longer the codes that turn on the 2- and 4-leg lines |
| R6 | One model run took 422 CPU seconds at fast_hot, over its 400 | Both decks ran the carrier for 3.1 us in all, 0.5 us of it waiting for the bias after release | The wake-up run has no carrier, the steps hold 70 ns where no large line turns on, and the time step may reach 30 ps, which moves no pulse power by more than 0.03 dB; a run takes 364 CPU seconds at fast_hot |
| R7 | The logic's bench passed with the planted slip rz_holdoff_short (hold-off one REF period short) | It checked only that the first sample came 500 ns or more after release, and the logic samples first on the fifth REF rise (two through the synchroniser, three of hold-off), so the fourth still cleared 500 ns | The bench counts REF rises from release to the first BCLK and requires exactly five; the slip now gives one miss in each case |
| R8 | A known-answer test of the armed window stopped tests/model/measure.tcl with a Tcl error in place of a counted failure, when the armed power was read over the enable to try the test | Its message named the second window's result, which was never set once the first read had been refused | Both windows are read before the verdict, so a refusal is counted and its message printed |

## 9. Idle floor

The floor bench (benches/floor.sp, `signoff sim signoff/serpa.toml floor --corner C --samples 0`,
extracted array) reads 0.280 mW at tt, 0.184 mW at slow_cold and 0.436 mW at fast_hot against the
budget of 0.25 mW. The bias reference, its mirror and the replica draw 0.196 mW of it at tt and
0.276 mW at fast_hot, so fast_hot cannot be brought within budget by the carrier buffer and the
pre-driver, which are the blocks without layout. Each attempt below changed the buffer alone and was
run with `signoff sim signoff/serpa.toml BENCH --corner C --samples 0 -j 2` for the benches floor,
buf_loop, buf_start, pulse and width_m2 at tt, slow_cold and fast_hot.

| # | Change | Runs and figures | Outcome |
|---|---|---|---|
| P1 | Four smaller inverters in place of three: first stage 0.5/1 um (14 uA at tt), two gain stages 0.35/0.7 um, output stage 0.75/1.5 um | floor 0.249 mW at tt, 0.164 mW at slow_cold, 0.362 mW at fast_hot; phase margin 86.1 to 89.2 deg; start-up 0.021 to 0.073 us; code 15 -0.95 dBm at slow_cold; drain efficiency 34.91% at tt; width_m2 at slow_cold gave no figure | Not kept. At slow_cold the second and third pulses of width_m2 begin with a runt, a gap of three carrier cycles and then the pulse, so the measurement refuses a pulse too short to settle. clk edges (20 to 80%) at slow_cold slowed from about 57 to 111 ps, and the stretch row of drain efficiency fell 0.09% under its 35% |

The planted fault tests/faults/predrv_no_enable.patch ties the NAND3's enable input to VDDA, so
the switches follow the carrier between pulses. On a copy with the patch, the floor bench read
5.30 mW at tt, 3.23 mW at slow_cold and 7.70 mW at fast_hot, so idle_floor fails at slow_cold,
where the clean copy meets it. At commit 0458341, `signoff sim signoff/serpa.toml model --corner tt
-j 2` gave p_ratio 0.266 on the clean copy, with an idle power of 0.281 mW. With the patch the
characterisation refused its record ("expected one pulse, found 0"), because the output carries
code 15 from the start of its run, so p_ratio had no value and avg_power_ratio failed as not
measured. The idle window of that record read 5.30 mW.

Arming closed the floor. With the buffer's headers and the bias's replica feed and path on only
while arm is high, the floor is the bias reference's two branches and leakage: 0.023 mW at tt,
0.016 mW at slow_cold and 0.032 mW at fast_hot (0.034 mW with VDDD at 1.08 V), from
`signoff run signoff/serpa.toml` at commit bd8ff7e. That run gave avg_power_ratio 0.118 at worst. With the buffer off between bursts the
pre-driver's missing enable no longer shows in the floor, so predrv_no_enable is now caught by
armed_power, the supply power in the armed period before a burst with the enable low: the
faulty pre-driver drives the array through that period. On the model's stand-in circuit the
characterisation read 5.36 mW there against 0.28 mW clean, and it still refuses the faulty
record ("expected one pulse, found 0"), so the model's rows get no figure under that fault.
