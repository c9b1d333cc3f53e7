# ----------------------------------------------------------------------
# serpa_tx.tcl  macro: drawn leaves, pin buffers, wiring and pins
# ----------------------------------------------------------------------
# Run by `make layout` after the leaves, whose GDS it reads unchanged,
# with build/layout/ports.tcl (their outlines and port labels, from
# layout/ports.py). Writes build/layout/serpa_tx_magic.gds and the LEF
# abstract build/layout/serpa_tx.lef. Coordinates are in um, in the
# array's own frame.
#
# The array sits on the right with the match above its drain bus. The
# carrier path runs along one line into the array's g port: buffer,
# pre-driver, array. The level shifters sit under the buffer, and the
# seven kit buffers of the logic pins left of them. Leaves meet on metal
# 3 (across) and metal 4 (up and down), each net on a track of its own;
# the supplies run on two metal-5 bands over the left blocks.

source layout/draw.tcl
source build/layout/ports.tcl

# ---- spacing ---------------------------------------------------------------
set gap_array    7.0    ;# pre-driver to the array, room for g and VDDA
set gap_leaf     6.0    ;# buffer to pre-driver, room for four drops
set channel      5.5    ;# buffer to shifters, five tracks
set predrv_y    -4.0    ;# pre-driver's bottom, clear of the array's pd track
set row_gap      8.0    ;# pin buffers to the shifters
set edge_margin  5.0    ;# left edge past the pin buffers
set match_at     {165.0 40.0}   ;# C1 over the drain bus, C2 past its end

# kit buffer sg13g2_buf_2: width, and its A and X pins (SG13G2 LEF)
set kit_width    2.4
set kit_height   3.78
set kit_a        {1.95 1.68}
set kit_x        {1.105 1.2}

# ---- reading ---------------------------------------------------------------
drc off
gds readonly true
foreach leaf {serpa_pa serpa_predrv serpa_buf serpa_ls serpa_match} {
    gds read build/layout/$leaf.gds
}
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load serpa_tx -force
box 0 0 0 0

# ---- placing ------------------------------------------------------------------
proc place_leaf {leaf x y} {
    global origin
    set origin($leaf) [list $x $y]
    box 0 0 0 0
    getcell $leaf child 0 0 parent [snap $x]um [snap $y]um
}

# a port's place in the macro, and its metal level
proc pin_at {leaf name} {
    global port origin
    lassign $port($leaf,$name) x y layer
    lassign $origin($leaf) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}] [string range $layer 1 end]]
}

proc edge {leaf side} {
    global outline origin
    lassign $outline($leaf) x0 y0 x1 y1
    lassign $origin($leaf) dx dy
    switch $side {
        left   {return [expr {$x0 + $dx}]}
        bottom {return [expr {$y0 + $dy}]}
        right  {return [expr {$x1 + $dx}]}
        top    {return [expr {$y1 + $dy}]}
    }
}

place_leaf serpa_pa 0 0
set array_left [edge serpa_pa left]

# pre-driver: right of it the array, its bottom at predrv_y
lassign $outline(serpa_predrv) px0 py0 px1 py1
place_leaf serpa_predrv [expr {$array_left - $gap_array - $px1}] [expr {$predrv_y - $py0}]

# buffer: clk on the pre-driver's clk line
lassign $outline(serpa_buf) bx0 by0 bx1 by1
set clk_y [lindex [pin_at serpa_predrv clk] 1]
place_leaf serpa_buf [expr {[edge serpa_predrv left] - $gap_leaf - $bx1}] \
    [expr {$clk_y - [lindex $port(serpa_buf,clk) 1]}]

# shifters: under the buffer, left edges aligned
lassign $outline(serpa_ls) lx0 ly0 lx1 ly1
place_leaf serpa_ls [expr {[edge serpa_buf left] - $lx0}] \
    [expr {[edge serpa_buf bottom] - $channel - $ly1}]

# match
place_leaf serpa_match {*}$match_at

# pin buffers: one row left of the shifters, bottoms aligned
set kit_order {pd arm en b3 b2 b1 b0}
set row_x [expr {[edge serpa_ls left] - $row_gap - [llength $kit_order] * $kit_width}]
set row_y [edge serpa_ls bottom]
set k 0
foreach name $kit_order {
    set x [expr {$row_x + $k * $kit_width}]
    box 0 0 0 0
    getcell sg13g2_buf_2 child 0 0 parent [snap $x]um [snap $row_y]um
    set kit_pin($name,a) [list [expr {$x + [lindex $kit_a 0]}] [expr {$row_y + [lindex $kit_a 1]}]]
    set kit_pin($name,x) [list [expr {$x + [lindex $kit_x 0]}] [expr {$row_y + [lindex $kit_x 1]}]]
    incr k
}
set row_right [expr {$row_x + [llength $kit_order] * $kit_width}]
set left_edge [expr {$row_x - $edge_margin}]

# ---- wiring helpers ---------------------------------------------------------------
set wire_half 0.15

# into a kit cell's metal-1 pin: the cut alone, whose metal 1 the pin holds
proc kit_via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

proc hwire {layer x0 x1 y} {
    global wire_half
    rect $layer [expr {min($x0, $x1) - $wire_half}] [expr {$y - $wire_half}] \
        [expr {max($x0, $x1) + $wire_half}] [expr {$y + $wire_half}]
}

proc vwire {layer x y0 y1} {
    global wire_half
    rect $layer [expr {$x - $wire_half}] [expr {min($y0, $y1) - $wire_half}] \
        [expr {$x + $wire_half}] [expr {max($y0, $y1) + $wire_half}]
}

# a via stack between two metal levels, either way up
proc hop {x y a b} {
    if {$a == $b} return
    stack $x $y [expr {min($a, $b)}] [expr {max($a, $b)}]
}

# From a port out on metal 3 to x, then on metal 4 to y, then on metal 3
# to the far port. A port on another metal climbs or drops at its place.
proc dogleg {from x_turn y_turn to} {
    lassign $from x0 y0 l0
    lassign $to x1 y1 l1
    hop $x0 $y0 $l0 3
    hwire m3 $x0 $x_turn $y0
    hop $x_turn $y0 3 4
    vwire m4 $x_turn $y0 $y_turn
    hop $x_turn $y_turn 3 4
    hwire m3 $x_turn $x1 $y_turn
    if {$y_turn != $y1} {
        error "dogleg: the far port is at $y1, not on the track at $y_turn"
    }
    hop $x1 $y1 3 $l1
}

# ======================================================================
# Carrier path
# ======================================================================
# clk straight across on metal 3
set clk_from [pin_at serpa_buf clk]
set clk_to   [pin_at serpa_predrv clk]
hwire m3 [lindex $clk_from 0] [lindex $clk_to 0] [lindex $clk_to 1]

# g on metal 5: out of the pre-driver, down beside the array to its g bus
lassign [pin_at serpa_predrv g] gx gy
lassign [pin_at serpa_pa g] ax ay
set g_drop [expr {$array_left - 2.0}]
rect m5 [expr {$gx - 0.4}] [expr {$gy - 0.4}] [expr {$g_drop + 0.4}] [expr {$gy + 0.4}]
rect m5 [expr {$g_drop - 0.4}] [expr {min($gy, $ay) - 0.4}] [expr {$g_drop + 0.4}] [expr {max($gy, $ay) + 0.4}]
rect m5 [expr {$g_drop - 0.4}] [expr {$ay - 0.4}] [expr {$ax + 0.4}] [expr {$ay + 0.4}]

# ======================================================================
# Logic lines
# ======================================================================
# Tracks in the channel between the buffer and the shifters, top down
set channel_top [expr {[edge serpa_buf bottom] - 1.0}]
set k 0
foreach name {en b3 b2 b1 b0} {
    set track($name) [expr {$channel_top - $k * 0.7}]
    incr k
}

# drops: en in the gap before the pre-driver, the code lines beside the array
set gap_x [expr {[edge serpa_predrv left] - 1.5}]
set drop(en)    [expr {$gap_x - 1.0}]
set drop(pdpre) $gap_x
set drop(vssa)  [expr {$gap_x - 2.0}]
set k 0
foreach name {b3 b2 b1 b0} {
    set drop($name) [expr {$array_left - 15.0 + 2.0 * $k}]
    incr k
}

# kit outputs up on metal 2 to their track, then across
foreach name {en b3 b2 b1 b0} {
    lassign $kit_pin($name,x) x y
    kit_via $x $y
    vwire m2 $x $y $track($name)
    hop $x $track($name) 2 3
    if {$name eq "en"} {
        set to [pin_at serpa_predrv en]
    } else {
        set to [pin_at serpa_pa $name]
    }
    dogleg [list $x $track($name) 3] $drop($name) [lindex $to 1] $to
}

# pd and arm into the shifters, on metal 3 at their port heights
foreach name {pd arm} {
    lassign $kit_pin($name,x) x y
    lassign [pin_at serpa_ls $name] px py
    kit_via $x $y
    vwire m2 $x $y $py
    hop $x $py 2 3
    hwire m3 $x $px $py
}

# shifter outputs
# pdh to the array's pd and, from that track, back to the pre-driver
set out_x [expr {[edge serpa_ls right] + 4.0}]
set pa_pd [pin_at serpa_pa pd]
dogleg [pin_at serpa_ls pdh] $out_x [lindex $pa_pd 1] $pa_pd
set pre_pd [pin_at serpa_predrv pd]
hwire m3 $out_x $drop(pdpre) [lindex $pa_pd 1]
hop $drop(pdpre) [lindex $pa_pd 1] 3 4
vwire m4 $drop(pdpre) [lindex $pa_pd 1] [lindex $pre_pd 1]
hop $drop(pdpre) [lindex $pre_pd 1] 3 4
hwire m3 $drop(pdpre) [lindex $pre_pd 0] [lindex $pre_pd 1]

# armh to the array's arm
set pa_arm [pin_at serpa_pa arm]
dogleg [pin_at serpa_ls armh] [expr {$out_x + 2.0}] [lindex $pa_arm 1] $pa_arm

# armhb under the shifters and up the left side to the buffer's headers
lassign [pin_at serpa_ls armhb] hx hy
set under_y [expr {[edge serpa_ls bottom] - 1.5}]
set up_x    [expr {[edge serpa_buf left] - 2.5}]
set armb    [pin_at serpa_buf armb]
hwire m3 $hx [expr {$hx + 1.5}] $hy
hop [expr {$hx + 1.5}] $hy 3 4
vwire m4 [expr {$hx + 1.5}] $hy $under_y
hop [expr {$hx + 1.5}] $under_y 3 4
hwire m3 [expr {$hx + 1.5}] $up_x $under_y
dogleg [list $up_x $under_y 3] $up_x [lindex $armb 1] $armb

# ======================================================================
# Supplies
# ======================================================================
# Two metal-5 bands over the left blocks; each leaf's rail port leaves
# on metal 3 for a metal-4 riser into its band. VSSA joins the array's
# source bus, VDDA its VDDA gate bus.
set band_vssa {16.0 19.0}
set band_vdda {21.0 23.0}
set riser(vdda) [expr {[edge serpa_buf left] - 6.0}]
set riser(vssa) [expr {[edge serpa_buf left] - 5.0}]
set band_left [expr {$riser(vdda) - 0.5}]
rect m5 $band_left [lindex $band_vssa 0] [expr {$array_left + 2.0}] [lindex $band_vssa 1]
rect m5 $band_left [lindex $band_vdda 0] [expr {$array_left - 3.0}] [lindex $band_vdda 1]
proc band_y {net} {
    global band_vssa band_vdda
    lassign [set band_$net] y0 y1
    return [expr {($y0 + $y1) / 2.0}]
}

# array's VDDA bus: a metal-4 drop from the band, out on metal 5
lassign [pin_at serpa_pa vdda] vx vy
set vdda_drop [expr {$array_left - 3.5}]
hop $vdda_drop [band_y vdda] 4 5
vwire m4 $vdda_drop [band_y vdda] $vy
hop $vdda_drop $vy 4 5
rect m5 [expr {$vdda_drop - 0.3}] [expr {$vy - 0.4}] [expr {$vx + 0.4}] [expr {$vy + 0.4}]

# left risers
set lowest(vdda) [band_y vdda]
set lowest(vssa) [band_y vssa]
foreach leaf {serpa_buf serpa_ls} {
    foreach net {vdda vssa} {
        lassign [pin_at $leaf $net] x y layer
        hop $x $y $layer 3
        hwire m3 $x $riser($net) $y
        hop $riser($net) $y 3 4
        set lowest($net) [expr {min($lowest($net), $y)}]
    }
}

# pin buffers: VSS rail east to the VSSA riser, VDD rail to VDDD
set vss_y $row_y
set vdd_y [expr {$row_y + $kit_height}]
rect m1 $row_right [expr {$vss_y - 0.22}] [expr {$riser(vssa) + 0.3}] [expr {$vss_y + 0.22}]
hop $riser(vssa) $vss_y 1 4
set lowest(vssa) [expr {min($lowest(vssa), $vss_y)}]
foreach net {vdda vssa} {
    vwire m4 $riser($net) $lowest($net) [band_y $net]
    hop $riser($net) [band_y $net] 4 5
}

# pre-driver rails, up the gap
foreach net {vdda vssa} {
    lassign [pin_at serpa_predrv $net] x y layer
    if {$net eq "vdda"} {
        hop $x $y $layer 4
        vwire m4 $x $y [band_y vdda]
        hop $x [band_y vdda] 4 5
    } else {
        hop $x $y $layer 3
        hwire m3 $x $drop(vssa) $y
        hop $drop(vssa) $y 3 4
        vwire m4 $drop(vssa) $y [band_y vssa]
        hop $drop(vssa) [band_y vssa] 4 5
    }
}

# VDDD: the shifters' port and the pin buffers' VDD rail
lassign [pin_at serpa_ls vddd] dx dy
set vddd_x [expr {$row_right + 0.5}]
rect m1 $row_right [expr {$vdd_y - 0.22}] [expr {$vddd_x + 0.3}] [expr {$vdd_y + 0.22}]
vwire m1 $vddd_x $vdd_y $dy
hop $vddd_x $dy 1 3
hwire m3 $left_edge $dx $dy

# match: VSSA down its right side into the array's source bus
lassign [pin_at serpa_match vssa] mx my
set source_y 13.6
set match_drop [expr {[edge serpa_match left] + 63.5}]
rect m5 [expr {$match_drop - 1.5}] $source_y [expr {$match_drop + 1.5}] $my
rect m5 [expr {[edge serpa_pa left] + 200.0}] [expr {$source_y - 2.5}] [expr {$match_drop + 1.5}] [expr {$source_y + 2.5}]

# drain: the array's drain bus up to C1's pad on top metal 2
lassign [pin_at serpa_match drain] cx cy
rect m7 [expr {$cx - 8.0}] 36.0 [expr {$cx + 8.0}] $cy

# ======================================================================
# Pins
# ======================================================================
# logic pins: each kit buffer's A down on metal 2, out on metal 3 to the
# left edge
set pin_y [expr {$row_y - 2.0}]
foreach name $kit_order {
    lassign $kit_pin($name,a) x y
    kit_via $x $y
    vwire m2 $x $y $pin_y
    hop $x $pin_y 2 3
    hwire m3 $left_edge $x $pin_y
    label_port $name m3 [expr {$left_edge + 0.2}] $pin_y
    set pin_y [expr {$pin_y - 0.7}]
}

# RFIN on metal 3 at the left edge
lassign [pin_at serpa_buf rfin] rx ry
hwire m3 $left_edge $rx $ry
label_port rfin m3 [expr {$left_edge + 0.2}] $ry

label_port vddd m3 [expr {$left_edge + 0.2}] $dy
# Supply and RF pins: a label over a stretch of metal with no cut under
# it, which the LEF then gives as the pin's shape
proc label_area {name layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make
}
set pin_x [expr {$band_left + 4.0}]
foreach net {vdda vssa} {
    lassign [set band_$net] y0 y1
    label_area $net m5 $pin_x $y0 [expr {$pin_x + 6.0}] $y1
}

# DRAIN on the link below C1's cuts, RFOUT on a tab right of C2's pad
label_area drain m7 [expr {$cx - 8.0}] 38.0 [expr {$cx + 8.0}] 44.0
lassign [pin_at serpa_match out] ox oy
set tab_x [expr {$ox + 12.0}]
rect m7 [expr {$tab_x - 1.0}] [expr {$oy - 4.0}] [expr {$tab_x + 6.0}] [expr {$oy + 4.0}]
label_area rfout m7 [expr {$tab_x + 1.0}] [expr {$oy - 4.0}] [expr {$tab_x + 6.0}] [expr {$oy + 4.0}]

# ---- write -------------------------------------------------------------------
select top cell
lassign [box values] x0 y0 x1 y1
puts [format "macro: %.2f x %.2f um" [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
gds write build/layout/serpa_tx_magic.gds
lef write build/layout/serpa_tx.lef -hide
quit -noprompt
