# ----------------------------------------------------------------------
# serpa_buf_core.tcl  carrier buffer core, drawn
# ----------------------------------------------------------------------
# Run by `make layout`, which writes build/layout/serpa_buf_core.gds. All
# coordinates are in um. The feedback loop stays open in the drawing: fb
# (the feedback resistor's far end) and in1 (the first stage's gate) are
# ports at the left edge, 1.4 um apart with rfin's track between them.
# serpa_buf's drawing joins them by a short wire; benches/buf_loop.sp
# places this core, extracted, and drives the two apart. rfin enters on
# the left edge from the pad, clk leaves on the right edge for the
# pre-driver, and vdda, armb and vssa are rails across the whole width,
# labelled at the left edge.

# layout/serpa_buf.tcl sets closed_loop and draws the same core as the
# cell serpa_buf, with fb and in1 joined
if {![info exists closed_loop]} {set closed_loop 0}
set top_cell [expr {$closed_loop ? "serpa_buf" : "serpa_buf_core"}]

# ---- device sizes ------------------------------------------------------
# total width, length, fingers, as in spice/serpa_buf_core.spice
array set size {
    hdr1  {4    0.13  2}
    hdr2  {8    0.13  4}
    n1    {1.5  0.13  1}
    p1    {3    0.13  1}
    n2    {1    0.13  1}
    p2    {2    0.13  1}
    n3    {1    0.13  1}
    p3    {2    0.13  1}
    n4    {2    0.13  1}
    p4    {4    0.13  2}
    cl    {0.5  0.13  1}
}

# rhigh segment width and length; each resistor is three segments in
# series, the schematic's two bends
set res_w        0.5
array set res_l  {rf 11.5 rf2 12}
set res_pitch    2.0

# MIM sides, as in the schematic
array set mim_side {cc 18 cd1 14 cc2 6 cd2 20}

# ---- floorplan -----------------------------------------------------------
# Metal-3 tracks run between a PMOS row standing above them and an NMOS
# row hung below, a slot holding two nets where their spans lie apart.
# The supplies and armb are rails outside the rows (armb, vb2, vb1 and
# vdda over the PMOS, vssa under the NMOS), so that the rows stand close
# together. Neighbouring slots carry nets of one phase where their spans
# meet, since coupling across an inverting stage is multiplied by its gain.
set slots        {o1 in2 {in1 o3} {rfin o2} {fb clk}}
set track_top    0.0
set track_pitch  0.7
set device_top   -4.5
set pmos_bottom  1.6
array set rail_y {armb 6.6 vb2 7.3 vb1 8.0 vdda 8.7 vssa -7.9}
set left_edge    0.5

source layout/draw.tcl

# height of a net's slot or rail
proc track_y {net} {
    global slots track_top track_pitch rail_y
    if {[info exists rail_y($net)]} { return $rail_y($net) }
    set index 0
    foreach slot $slots {
        if {$net in $slot} { return [expr {$track_top - $index * $track_pitch}] }
        incr index
    }
    error "no track for $net"
}

# One device in its row: NMOS hung from device_top, PMOS standing on
# pmos_bottom. Each contact's strap starts at the column's far end from
# its track, and the gate line runs from the contact at the device's top
# down its right side, or up, to its track.
proc place_in_row {kind key drain gate source} {
    global size cursor device_top pmos_bottom
    lassign $size($key) w l nf
    set finger [snap [expr {double($w) / $nf}]]
    if {$kind eq "sg13_lv_pmos"} {
        set dev [device $kind $w $l $nf [expr {$cursor - 0.46}] $pmos_bottom]
    } else {
        set dev [device $kind $w $l $nf [expr {$cursor - 0.15}] [expr {$device_top - $finger - 0.55}]]
    }
    set bottom [expr {[dict get $dev diff_bottom] + 0.03}]
    set top    [expr {[dict get $dev diff_top] - 0.03}]
    set k 0
    foreach x [dict get $dev contacts] {
        set net [expr {$k % 2 ? $source : $drain}]
        rise $x [expr {[track_y $net] > $top ? $bottom : $top}] $net
        incr k
    }
    set gate_x [expr {[lindex [dict get $dev contacts] end] + 0.6}]
    set y [dict get $dev gate_y]
    set track [track_y $gate]
    rect m1 [lindex [dict get $dev contacts] 0] [expr {$y - 0.08}] [expr {$gate_x + 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$gate_x - 0.1}] [expr {min($y - 0.08, $track)}] [expr {$gate_x + 0.1}] [expr {max($y + 0.08, $track)}]
    stack $gate_x $track 1 3
    reach $gate $gate_x
    set cursor [expr {$gate_x + 0.7}]
}

# a substrate tap in the NMOS row and an NWell tap in the PMOS row, 1 um
# squares at one x
proc taps {} {
    global cursor device_top pmos_bottom
    set x0 [expr {$cursor - 0.2}]
    set x [expr {$x0 + 0.5}]
    foreach net {vssa vdda} y0 [list [expr {$device_top - 1.4}] [expr {$pmos_bottom + 0.4}]] {
        if {$net eq "vssa"} {
            rect psd $x0 $y0 [expr {$x0 + 1.0}] [expr {$y0 + 1.0}]
            rect psc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + 0.8}] [expr {$y0 + 0.8}]
        } else {
            rect nsd $x0 $y0 [expr {$x0 + 1.0}] [expr {$y0 + 1.0}]
            rect nsc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x0 + 0.8}] [expr {$y0 + 0.8}]
        }
        rect via1 [expr {$x - 0.1}] [expr {$y0 + 0.4}] [expr {$x + 0.1}] [expr {$y0 + 0.6}]
        rise $x [expr {$net eq "vssa" ? $y0 + 0.65 : $y0 + 0.35}] $net
    }
    set cursor [expr {$x0 + 1.9}]
}

# rhigh in three segments hung from the device row's top, the first
# segment's top head on net 'first', the last one's bottom head on 'last'
# through a jog to its right, clear of the top link
set res_bottom $device_top
proc resistor {key first last} {
    global cursor device_top res_w res_l res_pitch res_bottom
    set l $res_l($key)
    set heads {}
    for {set i 0} {$i < 3} {incr i} {
        set x [expr {$cursor + $i * $res_pitch}]
        set y [expr {$device_top - $l - 0.86}]
        box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        magic::gencell sg13g2::rhigh ${key}_$i w $res_w l $l bar 0 guard 0 doports 0
        select cell ${key}_$i
        lassign [box values] x0 y0 x1 y1
        select clear
        if {abs($y1 - $device_top) > 0.01} {error "rhigh ${key}_$i: top at $y1, not $device_top"}
        set res_bottom [expr {min($res_bottom, $y0)}]
        lappend heads [list [expr {($x0 + $x1) / 2.0}] [expr {$y1 - 0.19}] [expr {$y0 + 0.19}]]
    }
    foreach i {0 1} {
        lassign [lindex $heads $i] x top bottom
        set x_next [lindex $heads [expr {$i + 1}] 0]
        set y [expr {$i % 2 ? $top : $bottom}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x_next + 0.18}] [expr {$y + 0.15}]
    }
    lassign [lindex $heads 0] x top bottom
    rise $x $top $first
    lassign [lindex $heads 2] x top bottom
    set jog [expr {$x + 1.0}]
    rect m2 [expr {$x - 0.18}] [expr {$bottom - 0.15}] [expr {$jog + 0.1}] [expr {$bottom + 0.15}]
    rise $jog [expr {$bottom - 0.15}] $last
    set cursor [expr {$jog + 1.0}]
}

# MIM with its left edge at x and its top edge at mim_top; both plates
# drop on metal 4 to their tracks (the top plate up from top metal 1,
# the bottom plate from metal 5 at its left edge)
proc mim {key top_net bottom_net x mim_top} {
    global mim_side
    set side $mim_side($key)
    set plate [expr {$side + 1.2}]
    box [snap $x]um [snap [expr {$mim_top - $plate}]]um [snap $x]um [snap [expr {$mim_top - $plate}]]um
    magic::gencell sg13g2::cap_cmim c_$key w $side l $side doports 0
    set xt [expr {$x + $plate / 2.0}]
    set y [expr {$mim_top - $plate / 2.0}]

    rect m6 [expr {$xt - 1.0}] [expr {$y + $side / 2.0 - 1.0}] [expr {$xt + 1.0}] [expr {$mim_top + 3.0}]
    rect m5 [expr {$xt - 1.0}] [expr {$mim_top + 1.2}] [expr {$xt + 1.0}] [expr {$mim_top + 3.0}]
    rect via5 [expr {$xt - 0.6}] [expr {$mim_top + 1.6}] [expr {$xt + 0.6}] [expr {$mim_top + 2.6}]
    rect via4 [expr {$xt - 0.3}] [expr {$mim_top + 1.8}] [expr {$xt + 0.3}] [expr {$mim_top + 2.4}]
    drop $xt [expr {$mim_top + 1.2}] $top_net

    set xb [expr {$xt - $side / 2.0 + 0.2}]
    rect m5 [expr {$xb - 0.6}] [expr {$mim_top - 0.5}] [expr {$xb + 0.6}] [expr {$mim_top + 2.5}]
    rect via4 [expr {$xb - 0.3}] [expr {$mim_top + 1.6}] [expr {$xb + 0.3}] [expr {$mim_top + 2.2}]
    drop $xb [expr {$mim_top + 1.3}] $bottom_net
    return [expr {$x + $plate}]
}

proc drop {x y net} {
    reach $net $x
    set track [track_y $net]
    rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$track + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
}

# ---- start ---------------------------------------------------------------
drc off
load $top_cell -force
box 0 0 0 0

# ======================================================================
# Devices
# ======================================================================
# Each stage's NMOS and PMOS stand side by side, one under the tracks and
# one over them, so that its nets run a few um. The stages have little gain
# to spare at 922 MHz at slow_cold: with 10 to 12 fF of wiring on each of
# o1, in2, o2 and o3, clk stopped short of full swing at -16 dBm (run
# bf_pulse_slow_cold_drawn).

# ---- first stage, its feedback resistor and vb1's header -------------------
set cursor 1.5
set well_x0 0.5
taps
resistor rf o1 fb
place_in_row sg13_lv_nmos n1 o1 in1 vssa
place_in_row sg13_lv_pmos p1 o1 in1 vb1

# Cc2 under the tracks, the headers over it
set slot $cursor
set after_cc2 [expr {[mim cc2 in2 o1 $slot [expr {$device_top - 3.0}]] + 1.0}]
set cursor $slot
place_in_row sg13_lv_pmos hdr1 vb1 armb vdda
place_in_row sg13_lv_pmos hdr2 vb2 armb vdda
set cursor [expr {max($cursor, $after_cc2)}]

# ---- second stage, slicer, output and clamp ---------------------------------
resistor rf2 o2 in2
place_in_row sg13_lv_nmos n2 o2 in2 vssa
place_in_row sg13_lv_pmos p2 o2 in2 vb2
place_in_row sg13_lv_nmos n3 o3 o2 vssa
place_in_row sg13_lv_pmos p3 o3 o2 vb2
place_in_row sg13_lv_nmos n4 clk o3 vssa
place_in_row sg13_lv_pmos p4 clk o3 vb2
place_in_row sg13_lv_nmos cl clk armb vssa
taps
rect nwell $well_x0 $pmos_bottom [expr {$cursor - 0.2}] [expr {$pmos_bottom + 4.5}]
set row_right $cursor

# ======================================================================
# MIMs
# ======================================================================
# Cc under the first stage, then the rails' decaps
set mim_top [expr {$res_bottom - 4.0}]
set x $left_edge
set x [mim cc  in1 rfin $x $mim_top]
set x [mim cd1 vb1 vssa [expr {$x + 2.0}] $mim_top]
set x [mim cd2 vb2 vssa [expr {$x + 2.0}] $mim_top]
set right_edge [expr {max($x, $row_right) + 0.5}]

# ======================================================================
# Tracks and ports
# ======================================================================
foreach net {vdda armb vssa} {
    reach $net $left_edge
    reach $net $right_edge
}
foreach net {rfin fb in1} {
    reach $net $left_edge
}
reach clk $right_edge
foreach slot [concat $slots [list {armb vb2 vb1 vdda vssa}]] {
    set ends {}
    foreach net $slot {
        if {![info exists span($net)]} {error "track $net joins nothing"}
        lassign $span($net) x0 x1
        set y [track_y $net]
        rect m3 [expr {$x0 - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
        lappend ends [list $x0 $x1]
    }
    if {[llength $ends] == 2 && [lindex $ends 0 1] + 1.0 > [lindex $ends 1 0]} {
        error "slot $slot: spans overlap"
    }
}
foreach net {rfin vdda armb vssa} {
    label_port $net m3 $left_edge [track_y $net]
}
label_port clk m3 $right_edge [track_y clk]

# the loop: two ports, or joined on metal 4 at the left edge, where the
# name in1 stays for the benches' probes
if {$closed_loop} {
    foreach net {fb in1} {
        set y [track_y $net]
        rect via3 [expr {$left_edge - 0.1}] [expr {$y - 0.1}] [expr {$left_edge + 0.1}] [expr {$y + 0.1}]
    }
    rect m4 [expr {$left_edge - 0.15}] [expr {[track_y fb] - 0.15}] \
        [expr {$left_edge + 0.15}] [expr {[track_y in1] + 0.15}]
    box [snap $left_edge]um [snap [track_y in1]]um [snap $left_edge]um [snap [track_y in1]]um
    label in1 c m3
} else {
    foreach net {fb in1} {
        label_port $net m3 $left_edge [track_y $net]
    }
}

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "%s: %.2f x %.2f um" $top_cell [expr {$x1 - $x0}] [expr {$y1 - $y0}]]

# ---- write -------------------------------------------------------------------
file mkdir build/layout
gds write build/layout/${top_cell}_magic.gds
quit -noprompt
