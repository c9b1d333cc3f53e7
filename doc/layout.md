# serpa_pa layout

serpa_pa, the output array with its cascode switches, group-line switches, line decoupling, bias
mirror and arm switches, is drawn by layout/serpa_pa.tcl from the IHP SG13G2 device generators of Magic. The
script places every device, draws the straps and buses, labels the ports and writes the GDS.
layout/extblock.py then adds the EXTBlock layer over the rppd bodies, which Magic leaves out.
`make layout` builds build/layout/serpa_pa.gds (never committed), and `make layout-png` draws
doc/serpa_pa_layout.png from it. The device sizes sit in one table at the top of the script and
equal those of spice/serpa_pa.spice.

![serpa_pa layout](serpa_pa_layout.png)

## 1. Floorplan

The cell is 400.1 um by 153.5 um (61,392 um2). It is built in three bands, from the top:

| Band | Contents | Height |
|---|---|---|
| Array | drain bus, 18 columns of 11 um (15 legs, the replica, 2 dummies), source bus, 8 gate buses | 37 um |
| Switches and bias | one row of devices under a channel of 47 metal-3 tracks, one a net, with R_ref's segments below the bias devices | 67 um |
| Decoupling | the eight line MIMs, each line's pair under its own switch | 48 um |

The bias row is wider than the array, since the reference diode and its copy are 15/16 um each and
the mirror's output device has 30 fingers. Each track runs only between the first and last points
that join it, so a line switch's own nets stay beside that switch, and only the nets that reach the
array or a port run to the left end.

Each array column stacks the switch, the code cascode and the protection device on one centre
line. Sources run down and drains up on metal 2 into metal-2 and metal-3 bars between the devices
(the nets src and mid). The gates leave on metal 1 into a 3 um margin at the column's left, and
drop on metal 4 to their buses, which run under the source bus. The column order is

    D A B A C A B A E R A B A C A B A D

with A the 8-leg group (line3), B the 4-leg group (line2), C the 2-leg group (line1), E the single
leg (line0), R the replica and D a dummy. The inner nets of each leg carry its schematic name
(xu0_mid, xu0_src and so on) as a label, so that the benches' probes find them in the extracted
netlist.

Every protection device (Xpr in the legs and dummies, Xrpr in the replica) stands in an isolated
p-well of its own. nBuLay lies under the device, an NWell ring over the edge of the nBuLay closes
the well, and a p-tap strip under the device is joined to its sources through Via1 under their
metal-2 straps. The well therefore sits at mid (rmid in the replica), and the drain junction sees
the drain less mid. The n-tap of the ring runs up its left side, where the gate line of the device
crosses it, which puts the ring at VDDA in the legs and the replica. The wells fit the 11 um pitch, so the row keeps its
width. The protection device and everything above it were moved up 1.2 um to keep the nBuLay
clear of the cascode below.

The well follows the kit's isolbox section (an NWell ring of 1.05 um with the nBuLay edge 0.4 um
inside its outer edge) and the rules below, from the SG13G2 Layout Rules Rev. 0.4, sections 5.3
and 6.5.

| Rule | Minimum | Drawn |
|---|---|---|
| nmosi.b, nBuLay enclosure of the well's Activ | 1.24 um | 1.27 um |
| nmosi.c, NWell space to the well's Activ | 0.39 um | 0.62 um |
| nmosi.d, NWell-nBuLay ring width | 0.62 um | 0.65 um |
| NBL.e, nBuLay space to unrelated N+ Activ (the cascode) | 1.00 um | 1.05 um |
| NBL.c, PWell between nBuLay regions of different nets | 3.20 um | 4.08 um |

The ports are labelled in the top cell as follows.

| Port | Layer | Place |
|---|---|---|
| drain | TopMetal2 | drain bus, array centre, for the off-core coil |
| g | Metal5 | g bus, left end |
| vdda | Metal5 | vdda bus, left end |
| vssa | Metal5 | source bus, array centre |
| b3, b2, b1, b0, pd, arm | Metal3 | their tracks, left end |

## 2. Matching

Every group's legs are placed symmetrically about the row's centre: the centroid of A, B and C is
exactly the centre (column 8.5), and E and R stand on either side of it, E at column 8 and R at
column 9. A linear gradient along the row therefore cancels in every code. The dummies give the
end legs the same neighbours as the inner ones, isolated wells included. Their devices are wired
as in the schematic, every terminal at VSSA but the inner mid and src nets, and their wells follow
those terminals, with the p-well at the dummy's mid and the ring at VSSA with the gate.

The replica (Xrpr, Xrcas, Xrsw: 4/0.13 um in 2 fingers, 4/0.2 um in 3 fingers, 2/0.13 um in 2
fingers) is drawn in a column of its own beside E, with the unit's finger widths (1.33 um for the
cascode), so it runs at the unit's current density. Its switch sources drop into the source bus at
the centre, beside the vssa port.

The PMOS mirror is common-centroid: Xpout (120/1 um, 30 fingers) is split into two halves of 15
fingers on either side of Xpdi's two fingers, with a dummy finger at each end and n-taps between
the halves and the diode. The reference diode Xdio and its copy Xcpy (15/16 um each) are each
drawn as two halves of 7.5/16 um, placed A B B A between two dummies of the same size, with a
substrate tap between every pair, which keeps each long diffusion within the latch-up distance of a
tap (LU.b). R_ref (Xref, 0.5/168.9 um) is six series rppd segments of 0.5/28.15 um, drawn with
'bar 0'. The mirror's and the diodes' dummies have all their terminals on one supply, so LVS drops
them.

## 3. Arm switches

The replica's switch Xrsw takes its gate from a gate bus of its own, arm, the lowest of the eight
under the source bus, which reaches the arm track at the left end as the other buses do. The arm
inverter (Xamp, Xamn) stands beside the PD inverter, and the feed switch Xfsw (24/0.13 um in 6
fingers of 4 um, the mirror's finger width, so that it fits the row's NWell) stands after it in the
same well as the mirror. Both halves of Xpout drain onto the feed track, and Xfsw joins feed to
vcas. Each line switch gains its share gate, a NOR2 of enb and armb and an inverter, placed with
the NAND2 and inverter of that line and wired through three tracks of its own (sh, shb and the
NOR's inner node).

## 4. Buses

The drain and source buses are sized for the code-15 peak at fast_hot, 11.7 mA (15 legs of 0.78 mA
in the bias bench), by the current
densities of the SG13G2 Process Specification, section 2.15 (11 years at 105 C).

| Bus | Layers | Width | Limit of one layer | Peak |
|---|---|---|---|---|
| drain | Metal4, Metal5, TopMetal1, TopMetal2 | 8 um | 16 mA (Metal4) | 11.7 mA |
| source | Metal2, Metal3, Metal5, with Metal4 between the margins | 6 um | 12 mA (Metal2) | 11.7 mA |

Each layer alone carries the peak. A leg reaches the drain bus through a 7 um by 0.8 um Via3 array
of 34 cuts (13.6 mA at 0.4 mA a cut, against 0.78 mA) and its five Metal2 drain straps (0.6 mA each at
0.2 um). The switch sources join the source bus on Metal2 itself, with no via in between.

## 5. Ground return

The worst drop between the replica's source and any leg's switch source at the code-15 peak is
1.38 mV, against 3 mV (design review R11). The script computes it on every build from the drawn
straps and prints it as ground_drop_mv. The figures below are from `make layout`
(ground_drop_mv = 1.377), which the arm switches left unchanged.

| Quantity | Value |
|---|---|
| Peak current, code 15 at fast_hot | 11.7 mA, 0.78 mA a leg |
| Source bus | Metal2, Metal3 and Metal5 in parallel, 6 um: 0.0049 ohm/um |
| A leg's source straps | three Metal2 straps of 0.2 um by 1.08 um in parallel: 0.158 ohm |
| A leg's via arrays | Via2 (297 cuts), Via3 and Via4 (252 cuts each) of its column: 0.102 ohm |
| Worst drop, replica to leg | 1.38 mV (an end leg) |

Each layer's sheet resistance and each cut's resistance are the targets of the Process
Specification, sections 2.13 and 2.14 (88 mohm/sq for Metal2 to Metal5, 9 ohm a Via2 to Via4 cut).
The current of every leg enters the bus at its column and leaves at the vssa port at the array's
centre. The drop at a leg is the sum, over the bus between it and the centre, of the bus resistance
times the current of the legs beyond. The leg's own straps and the via arrays of its column,
through which its whole current is taken to climb from Metal2 to Metal5, add its current times
0.260 ohm. Metal4, which is cut at each column margin, is left out, which makes the figure high. At
the maximum sheet and cut resistances (103 mohm/sq, 20 ohm) the drop is 1.69 mV. The contacts and
Via1 cuts inside each device are part of the device and are not counted.

## 6. Checks

The layout is signed off by `signoff run signoff/pa_core.toml` (kind analog, corners tt, slow_cold
and fast_hot). Its results in the clean-clone CI run of commit 82801cf (verdict SIGNOFF PASS), with
R_ref at 168.9 um, are listed below.

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks | no violation |
| LVS | 147 devices and 10 ports match, sizes within 1%, each protection device's bulk on its mid (rmid) |
| Extraction | capacitance only, 2175 fF of wiring |
| group_weights_extracted (max 2%) | 0.14% at fast_hot |
| Fault layout_line_swap | caught by LVS |
| Fault pa_group_swap | caught by LVS |

The planted fault tests/faults/layout_line_swap.patch ties the cascode gate of the first A leg
right of the replica to line2, so that the groups draw 7 and 5 legs, and LVS reports line3 and line2
unmatched. tests/faults/pa_group_swap.patch makes the same slip in the schematic, which LVS against
the drawing also reports.

serpa_pa's cell in signoff/serpa.toml names the same GDS and the merged extraction
(build/layout/serpa_pa_merged.spice, from `make layout`), so every bench there simulates the
extracted array, and `--schematic` runs the schematic for comparison. The merge writes each
multi-finger device as one instance and the devices in the order of their nets, so that a fixed
mismatch seed gives every device the same draw after a redrawing.

Magic extracts neither a device nor a capacitance for the junctions of the isolated wells. The
junction between a leg's p-well and its nBuLay and ring is therefore in no simulated netlist. By
the kit's isolbox diode model (0.97 fF/um2 over the 23 um2 inside the ring, 0.44 fF/um along its
edge) it adds about 25 fF from mid to VDDA at the 0.55 V across it.

The extracted array gives more than its schematic. With R_ref at 163 um (commit 9edc159), the
extracted array's code-15 drain swing at fast_hot was 0.860 V against 0.839 V for its schematic,
and its code-15 power at slow_cold -1.08 dBm against -1.41 dBm (`signoff sim signoff/serpa.toml
pulse swing bias`, with and without `--schematic`). README.md, section 2 gives both netlists'
figures at the signed commit side by side.
