# Serpa macro layout

The macro, serpa_tx, is drawn by layout/serpa_tx.tcl. The script reads the GDS of the five drawn
leaves and of the kit's sg13g2_buf_2 unchanged, places them, wires them on metal 3 to metal 7,
labels the pins and writes the GDS and Magic's LEF abstract (build/layout/serpa_tx.gds and
serpa_tx.lef, from `make layout`, never committed). Each leaf is drawn by a script of its own from
the kit's device generators, in the manner of the output array (doc/layout.md). The macro holds
the analog blocks and the seven kit buffers of its logic pins. The RZ logic is a digital block
from the OpenROAD flow, which the integrator places beside the macro (section 5).

The layout is shown in doc/datasheet.md, section 2.1.

## 1. Floorplan

The macro is 532.71 um by 213.49 um (113,728 um2 drawn). The output array fills its right side,
and the match sits over the array's drain bus, C1 over its end and C2 past it. The carrier path
runs along one line into the array's g port at its left end: the carrier buffer, then the
pre-driver, 7 um from the array. The level shifters sit under the buffer, and the kit buffers in
one row left of them, with the logic pins at the macro's left edge.

The leaves are listed in the following table, with their sizes and the rows of their own
configurations in the clean-clone CI run of commit 82801cf.

| Leaf | Script | Size | Fingers into instances | Configuration and row | Tt | Slow_cold | Fast_hot |
|---|---|---|---|---|---|---|---|
| Output array | layout/serpa_pa.tcl | 400.1 x 153.5 um | 574 into 140 | pa_core: group currents against 8:4:2:1, at most 2% | 0.003 | 0.00005 | 0.145 % |
| Pre-driver | layout/serpa_predrv.tcl | 29.0 x 14.9 um | 44 into 14 | serpa_predrv: slower of g's rise and fall into the extracted array, at most 80 ps | 57.7 | 76.6 | 46.4 ps |
| Carrier buffer | layout/serpa_buf_core.tcl, layout/serpa_buf.tcl | 60.7 x 51.4 um | 16 into 11 | serpa_buf, serpa_buf_core: start-up from arm, at most 100 ns | 17.4 | 48.8 | 5.4 ns |
| Level shifters | layout/serpa_ls.tcl | 81.0 x 10.6 um | 26 into 25 | serpa_ls: slowest edge, at most 5 ns; static current, at most 100 nA | 0.82 ns, 2.8 nA | 1.38 ns, 2.0 nA | 0.55 ns, 39.6 nA |
| Match | layout/serpa_match.tcl | 101.8 x 58.8 um | none | serpa_match: resonance with the array's typical drain capacitance, 903.6 to 940.4 MHz, at tt | 908.5 MHz | | |

The buffer is drawn twice from one script: serpa_buf_core with the feedback resistor's end (fb)
and the first stage's gate (in1) as two ports, which the loop bench opens, and serpa_buf with them
joined by a metal-4 wire, which the macro places. Its rhigh resistors are three straight segments
each, since Magic reads the kit's bent resistor as one wide body. layout/extblock.py adds the
EXTBlock layer over every poly resistor and nSD over the rhigh ones, which Magic leaves out.

The level shifters keep their two VDDD PMOS in an n-well of their own on VDDD and the VDDA PMOS
in two n-wells on VDDA. They draw 39.6 nA at most from both supplies in any static state (fast_hot).
The pre-driver's output stage meets the array's g bus through a metal-5 jog, and the MIMs of the
match sit on the drain and RFOUT pins, their bottom plates extracted with the rest.

## 2. Wiring

Each net between the leaves runs on a track of its own: across on metal 3 and up or down on metal
4, so that no two nets share a layer where they cross. clk runs 6 um straight from the buffer to
the pre-driver, and g on metal 5 from the pre-driver to the array's g bus. The code lines leave
their kit buffers on metal 2, run east on tracks in the channel between the buffer and the shifters,
and rise beside the array to its code ports. armhb runs under the shifters and up the left side to
the buffer's headers. The drain bus rises on top metal 2 to C1's pad.

The two supplies run on metal-5 bands over the left blocks: VSSA joins the array's source bus
and VDDA its VDDA gate bus, and each leaf's rail reaches its band by a metal-4 riser. The kit
buffers' VSS rail joins VSSA and their VDD rail VDDD. The match's bottom plate reaches VSSA on
metal 5 down its right side into the source bus.

The macro's extraction puts 8 fF of wiring and crossings on clk beyond the two leaves' own, and
under 1 fF on g. The benches that place the blocks (benches/core.inc and the block benches) load
clk with 10 fF for that route, since the macro's LVS refuses a wire load in its schematic.

## 3. Pins

The pins are labelled on metal in the top cell, each supply and RF label over a stretch of metal
with no cut under it, so that the LEF gives each pin as one shape on its own metal. The pin
places from the LEF are listed in doc/datasheet.md, section 2.1.

## 4. Checks

`signoff run signoff/serpa_tx.toml` holds the whole macro's DRC in the kit's KLayout deck, its
LVS against spice/serpa_tx.spice with the leaves' schematics and the kit's buffer, its LEF and
one row on its extraction: the code-15 pulse power through the macro's own pin buffers and
wiring, at least -2 dBm. In the same run it reads 1.86 dBm at tt, -0.94 dBm at slow_cold and
4.16 dBm at fast_hot, with 2629 fF of wiring, and ends SIGNOFF PASS. The extraction is merged
by layout/merge_fingers.tcl (702 fingers into 218 instances) before it is simulated.

The planted fault tests/faults/macro_b1_b2_swap.patch crosses the b1 and b2 lines between their
kit buffers and the array's tracks. The crossing is drawn clean, metal 3 over metal 4, and the
macro's row runs code 15, so the macro's LVS is what must catch it, and it does: it reports the
4-leg and 2-leg lines' switches wired to the other buffer.

## 5. The RZ logic

The macro's LVS works with the kit's standard cells (its seven sg13g2_buf_2), and the flow's routed
logic (6_final.gds of the CI run of 58622b2, 182 cells, 112 by 112 um) passes signoff's DRC and
LVS as a cell of its own against its netlist, converted to SPICE with the kit's cells (a trial
configuration, run in /work/runs/rz_trial, not kept). The logic is still kept beside the macro.
Inside it, the macro's row would simulate the logic's 1,640 transistors, 7.5 times the macro's 218,
through a reset, REF cycles and the 500 ns hold-off before its first pulse, about four times the
pulse bench's simulated time, which CI's budget has no room for. signoff/pending lists it.
