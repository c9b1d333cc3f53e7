# ----------------------------------------------------------------------
# serpa_predrv.tcl  gated pre-driver, drawn
# ----------------------------------------------------------------------
# Run by `make layout`, which writes build/layout/serpa_predrv.gds. All
# coordinates are in um. The cell (29.0 x 14.9 um) is placed left of the
# array, with g on its right side on metal 5, to meet the array's g port
# at the left end of its gate bus. clk, en and pd enter on metal 3 at the
# left side. vssa runs along the bottom and vdda along the top, each on
# metal 1 and 2.

# ---- device sizes ------------------------------------------------------
# total width, length, fingers, as in spice/serpa_predrv.spice
array set size {
    npd  {0.3  0.13  1}
    ppd  {0.6  0.13  1}
    na   {1.5  0.13  1}
    nb   {1.5  0.13  1}
    nc   {1.5  0.13  1}
    pa   {2    0.13  1}
    pb   {1    0.13  1}
    pc   {1    0.13  1}
    n1   {3    0.13  1}
    p1   {4    0.13  1}
    n2   {12   0.13  4}
    p2   {16   0.13  8}
    n3   {28   0.13  7}
    p3   {60   0.13  15}
}

# Columns from left to right, each an NMOS under a PMOS on one gate line:
# gate net, NMOS, PMOS, the nets of their drains (even contacts) and
# sources (odd contacts). A net named "-" is joined below the NMOS row.
set columns {
    pd   npd  ppd  {pdb vssa}  {pdb vdda}
    clk  na   pa   {nd  -}     {nd  vdda}
    en   nb   pb   {-   -}     {nd  vdda}
    pdb  nc   pc   {-   vssa}  {nd  vdda}
    nd   n1   p1   {d1  vssa}  {d1  vdda}
    d1   n2   p2   {d2  vssa}  {d2  vdda}
    d2   n3   p3   {g   vssa}  {g   vdda}
}

# horizontal metal-3 tracks between the rows, lowest first; nets that
# follow one another along the row share a track
array set track_of {
    pd 0  nd 0  d2 0
    pdb 1 d1 1  g 1
    clk 2
    en 3
}

# g is a bar over tracks 1 to 3, which clk and en leave before the
# output stage, for the output stage's peak current
set g_tracks {1 2 3}
set track_pitch  0.7
set column_gap   1.0

# ---- heights -------------------------------------------------------------
set rail_height  1.0
set nmos_gap     0.6
set channel_gap  0.6
set pmos_gap     0.6

source layout/draw.tcl

# ---- drawing helpers -----------------------------------------------------
# Kit MOS with its first contact at x: an NMOS with its gate contacts
# along the top at gate_y, a PMOS with them along the bottom.
proc mos {kind w l nf x gate_y} {
    global device_count
    incr device_count
    set finger [snap [expr {double($w) / $nf}]]
    if {$kind eq "nmos"} {
        set x0 [expr {$x - 0.15}]
        set y0 [expr {$gate_y + 0.15 - $finger - 0.55}]
        set diff_bottom [expr {$y0 + 0.18}]
        set flags {topc 1 botc 0}
    } else {
        set x0 [expr {$x - 0.46}]
        set y0 [expr {$gate_y - 0.15}]
        set diff_bottom [expr {$y0 + 0.37}]
        set flags {topc 0 botc 1}
    }
    box [snap $x0]um [snap $y0]um [snap $x0]um [snap $y0]um
    magic::gencell sg13g2::sg13_lv_$kind dev$device_count w [format %.3f $finger] \
        l $l nf $nf {*}$flags conn_gates 1 viagate 0 guard 0 doports 0
    set pitch [expr {$l + 0.38}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$x + $k * $pitch}]
    }
    # a contact on a finger under 0.5 um holds too little metal 1 (M1.d)
    if {$finger < 0.5} {
        foreach c $contacts {
            rect m1 [expr {$c - 0.1}] [expr {$diff_bottom - 0.25}] [expr {$c + 0.1}] \
                [expr {$diff_bottom + 0.25}]
        }
    }
    return [dict create contacts $contacts gate_y $gate_y diff_bottom $diff_bottom \
        diff_top [expr {$diff_bottom + $finger}]]
}

proc track_y {net} {
    global track_of track_base track_pitch
    return [expr {$track_base + $track_of($net) * $track_pitch}]
}

# each track runs only between the first and last points that join it
proc reach {net x} {
    global joins
    lappend joins($net) $x
}

proc span {net} {
    global joins
    set sorted [lsort -real $joins($net)]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# metal-2 strap of one contact from the diffusion to y
proc strap {x y0 y1} {
    rect m2 [expr {$x - 0.1}] [expr {min($y0, $y1)}] [expr {$x + 0.1}] [expr {max($y0, $y1)}]
}

# drain strap onto its net's track, or onto each track of the g bar
proc drain_via {net x} {
    global g_tracks track_of track_base track_pitch
    if {$net eq "g"} {
        set levels $g_tracks
    } else {
        set levels [list $track_of($net)]
    }
    set y0 [expr {$track_base + [lindex $levels 0] * $track_pitch}]
    set y1 [expr {$track_base + [lindex $levels end] * $track_pitch}]
    rect m2 [expr {$x - 0.15}] [expr {$y0 - 0.25}] [expr {$x + 0.15}] [expr {$y1 + 0.25}]
    foreach level $levels {
        stack $x [expr {$track_base + $level * $track_pitch}] 2 3
    }
    reach $net $x
}

# ---- heights from the devices --------------------------------------------
set n_tall 0.0
set p_tall 0.0
foreach {gate nkey pkey ndrain pdrain} $columns {
    lassign $size($nkey) w l nf
    set n_tall [expr {max($n_tall, double($w) / $nf)}]
    lassign $size($pkey) w l nf
    set p_tall [expr {max($p_tall, double($w) / $nf)}]
}
set track_count 0
foreach level [dict values [array get track_of]] {
    set track_count [expr {max($track_count, $level + 1)}]
}
set vssa_top    $rail_height
set n_gate_y    [expr {$vssa_top + $nmos_gap + $n_tall + 0.22}]
set track_base  [expr {$n_gate_y + $channel_gap}]
set p_gate_y    [expr {$track_base + ($track_count - 1) * $track_pitch + $channel_gap}]
set vdda_bottom [expr {$p_gate_y + 0.22 + $p_tall + $pmos_gap}]
set vdda_top    [expr {$vdda_bottom + $rail_height}]

# ---- start ---------------------------------------------------------------
drc off
load serpa_predrv -force
box 0 0 0 0
set device_count 0

# ======================================================================
# Devices and their straps
# ======================================================================
set cursor 2.0
set jumps {}
foreach {gate nkey pkey ndrain pdrain} $columns {
    set gate_x $cursor
    set first [expr {$gate_x + 0.6}]
    lassign $size($nkey) w l nf
    set nmos [mos nmos $w $l $nf $first $n_gate_y]
    lassign $size($pkey) w l nf
    set pmos [mos pmos $w $l $nf $first $p_gate_y]

    # gate line on metal 1 across the channel, the gate net's track on it
    rect m1 [expr {$gate_x - 0.1}] [expr {$n_gate_y - 0.08}] $first [expr {$n_gate_y + 0.08}]
    rect m1 [expr {$gate_x - 0.1}] [expr {$p_gate_y - 0.08}] $first [expr {$p_gate_y + 0.08}]
    rect m1 [expr {$gate_x - 0.1}] $n_gate_y [expr {$gate_x + 0.1}] $p_gate_y
    stack $gate_x [track_y $gate] 1 3
    reach $gate $gate_x

    # NMOS: drains up to their track, sources down to vssa, "-" below
    set k 0
    set bottom [dict get $nmos diff_bottom]
    foreach x [dict get $nmos contacts] {
        set net [lindex $ndrain [expr {$k % 2}]]
        if {$net eq "vssa"} {
            strap $x [expr {$bottom + 0.03}] [expr {$vssa_top - 0.3}]
        } elseif {$net eq "-"} {
            lappend jumps [list $x $bottom]
        } else {
            strap $x [expr {$bottom + 0.03}] [track_y $net]
            drain_via $net $x
        }
        incr k
    }

    # PMOS: drains down to their track, sources up to vdda
    set k 0
    set top [dict get $pmos diff_top]
    foreach x [dict get $pmos contacts] {
        set net [lindex $pdrain [expr {$k % 2}]]
        if {$net eq "vdda"} {
            strap $x [expr {$top - 0.03}] [expr {$vdda_bottom + 0.3}]
        } else {
            strap $x [expr {$top - 0.03}] [track_y $net]
            drain_via $net $x
        }
        incr k
    }

    set right [lindex [dict get $pmos contacts] end]
    set right [expr {max($right, [lindex [dict get $nmos contacts] end])}]
    set cursor [expr {$right + $column_gap}]
}
set cell_right [expr {$cursor + 1.5}]

# NAND3 stack: each source to the next drain, on metal 2 under the row
foreach {from to} $jumps {
    lassign $from x0 b0
    lassign $to x1 b1
    set y [expr {min($b0, $b1)}]
    rect m2 [expr {$x0 - 0.1}] [expr {$y - 0.35}] [expr {$x1 + 0.1}] [expr {$y - 0.05}]
    strap $x0 [expr {$b0 + 0.03}] [expr {$y - 0.35}]
    strap $x1 [expr {$b1 + 0.03}] [expr {$y - 0.35}]
}

# ======================================================================
# Rails, wells, tracks and ports
# ======================================================================

# ---- vssa: substrate tap under metal 1 and 2 ------------------------------
rect psd 0.3 0.3 [expr {$cell_right - 0.3}] 0.7
rect psc 0.5 0.4 [expr {$cell_right - 0.5}] 0.6
rect m1  0.2 0.2 [expr {$cell_right - 0.2}] 0.8
rect m2  0 0 $cell_right $vssa_top
for {set x 0.6} {$x < $cell_right - 0.5} {set x [expr {$x + 0.8}]} {
    rect via1 [expr {$x - 0.1}] 0.4 [expr {$x + 0.1}] 0.6
}

# ---- vdda: n-well tap under metal 1 and 2, the well under the PMOS row -----
set y0 $vdda_bottom
set y1 $vdda_top
rect nwell 0 [expr {$p_gate_y - 0.4}] $cell_right [expr {$y1 + 0.3}]
rect nsd 0.3 [expr {$y0 + 0.3}] [expr {$cell_right - 0.3}] [expr {$y1 - 0.3}]
rect nsc 0.5 [expr {$y0 + 0.4}] [expr {$cell_right - 0.5}] [expr {$y1 - 0.4}]
rect m1  0.2 [expr {$y0 + 0.2}] [expr {$cell_right - 0.2}] [expr {$y1 - 0.2}]
rect m2  0 $y0 $cell_right $y1
for {set x 0.6} {$x < $cell_right - 0.5} {set x [expr {$x + 0.8}]} {
    rect via1 [expr {$x - 0.1}] [expr {$y0 + 0.4}] [expr {$x + 0.1}] [expr {$y0 + 0.6}]
}

# ---- inputs from the left edge, g to the right edge ------------------------
foreach net {pd clk en} {
    reach $net 0.5
}
foreach net [array names joins] {
    if {$net eq "g"} continue
    lassign [span $net] x0 x1
    set y [track_y $net]
    rect m3 [expr {$x0 - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
}

# g: the bar, then metal 4 and 5 at the right edge through via arrays
set g_y0 [expr {$track_base + [lindex $g_tracks 0] * $track_pitch - 0.25}]
set g_y1 [expr {$track_base + [lindex $g_tracks end] * $track_pitch + 0.25}]
set g_x0 [expr {[lindex [span g] 0] - 0.3}]
set g_x1 [expr {$cell_right - 0.2}]
set pad_x0 [expr {$g_x1 - 1.6}]
rect m3 $g_x0 $g_y0 $g_x1 $g_y1
rect m4 $pad_x0 $g_y0 $g_x1 $g_y1
rect m5 $pad_x0 $g_y0 $g_x1 $g_y1
rect via3 [expr {$pad_x0 + 0.1}] [expr {$g_y0 + 0.1}] [expr {$g_x1 - 0.1}] [expr {$g_y1 - 0.1}]
rect via4 [expr {$pad_x0 + 0.1}] [expr {$g_y0 + 0.1}] [expr {$g_x1 - 0.1}] [expr {$g_y1 - 0.1}]
foreach net {pd clk en} {
    label_port $net m3 0.4 [track_y $net]
}
label_port g    m5 [expr {$g_x1 - 0.8}] [expr {($g_y0 + $g_y1) / 2.0}]
label_port vssa m2 0.5 [expr {$vssa_top / 2.0}]
label_port vdda m2 0.5 [expr {($vdda_bottom + $vdda_top) / 2.0}]

puts [format "predrv: %.2f x %.2f um" $cell_right $vdda_top]

# ---- write -------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/serpa_predrv_magic.gds
quit -noprompt
