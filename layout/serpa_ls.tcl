# ----------------------------------------------------------------------
# serpa_ls.tcl  level shifters, drawn
# ----------------------------------------------------------------------
# Run by `make layout`, which writes build/layout/serpa_ls.gds. All
# coordinates are in um. The cell sits between the logic and the analog
# blocks: pd, arm and vddd leave on the left edge, pdh, armh and armhb on
# the right edge (toward the buffer, pre-driver and array), and vdda and
# vssa are rails over the whole width along the top edge.

source layout/draw.tcl

# ---- floorplan -----------------------------------------------------------
# One row of devices under a channel of metal-3 tracks. Nets whose spans
# do not overlap share a track, and the two rails run over the whole
# width above the channel.
set device_top   0.0
set track_base   0.6
set track_pitch  0.7
set track_gap    1.0
set cell_left    0.0
set cursor       1.5


# A contact's strap or a gate's line to its net's track. Both are drawn
# once every track has its height.
proc join_track {kind x y0 net} {
    global joins
    reach $net $x
    lappend joins [list $kind $x $y0 $net]
}

proc track_y {net} {
    global level track_base track_pitch
    return [expr {$track_base + $level($net) * $track_pitch}]
}

# The detector's 0.15 um PMOS gets dogbone contacts, which come within
# 0.12 um of the generator's gate metal 1 (M1.b) when that spans the
# whole gate, as it does with conn_gates set. Its gate contact is cut to
# half the gate's length with conn_gates off, and the gate leaves upward
# from its middle.
proc narrow {kind w l x y} {
    global device_count
    incr device_count
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$kind dev$device_count w [format %.3f $w] \
        l $l nf 1 topc 1 botc 0 conn_gates 0 viagate 0 guard 0 doports 0 polycov 50
    select cell dev$device_count
    lassign [box values] x0 y0 x1 y1
    select clear
    set centre [expr {($x0 + $x1) / 2.0}]
    set half [expr {($l + 0.38) / 2.0}]
    set gate_y [expr {$y1 - 0.15}]
    set diff_top [expr {$gate_y - 0.235}]
    return [dict create contacts [list [expr {$centre - $half}] [expr {$centre + $half}]] \
        gate_y $gate_y diff_bottom [expr {$diff_top - $w}] diff_top $diff_top \
        box [list $x0 $y0 $x1 $y1] l $l nf 1]
}

# one device: kind, w, l, fingers, nets of drain, gate, source
proc place {kind w l nf drain gate source} {
    global cursor device_top
    set finger [snap [expr {double($w) / $nf}]]
    if {$kind eq "sg13_lv_pmos"} {
        set height [expr {$finger + 0.68}]
        set inset 0.46
    } else {
        set height [expr {$finger + 0.55}]
        set inset 0.15
    }
    if {$finger < 0.3} {
        set dev [narrow $kind $w $l [expr {$cursor - $inset}] [expr {$device_top - $height}]]
    } else {
        set dev [device $kind $w $l $nf [expr {$cursor - $inset}] [expr {$device_top - $height}]]
    }
    set bottom [dict get $dev diff_bottom]
    set k 0
    foreach x [dict get $dev contacts] {
        join_track contact $x [expr {$bottom + 0.03}] [expr {$k % 2 ? $source : $drain}]
        # a contact on a finger under 0.5 um holds too little metal 1 (M1.d);
        # under 0.3 um the contact pad reaches the gate strip, so the extra
        # metal goes below it
        if {$finger < 0.3} {
            rect m1 [expr {$x - 0.1}] [expr {$bottom - 0.45}] [expr {$x + 0.1}] [expr {$bottom + 0.05}]
        } elseif {$finger < 0.5} {
            rect m1 [expr {$x - 0.1}] [expr {$bottom - 0.25}] [expr {$x + 0.1}] [expr {$bottom + 0.25}]
        }
        incr k
    }
    set y [dict get $dev gate_y]
    set right [expr {[lindex [dict get $dev contacts] end] + 0.6}]
    if {$finger < 0.3} {
        set gate_x [expr {([lindex [dict get $dev contacts] 0] + $right - 0.6) / 2.0}]
    } else {
        set gate_x $right
        rect m1 [lindex [dict get $dev contacts] 0] [expr {$y - 0.08}] [expr {$gate_x + 0.1}] [expr {$y + 0.08}]
    }
    join_track gate $gate_x [expr {$y - 0.08}] $gate
    set cursor [expr {$right + 0.5}]
    return $dev
}

# substrate or well tap, 1 um square
proc tap {net} {
    global cursor device_top
    set x0 [expr {$cursor - 0.2}]
    set y1 [expr {$device_top - 0.4}]
    set x [tap_square $net $x0 $y1]
    join_track contact $x [expr {$y1 - 0.65}] $net
    set cursor [expr {$x0 + 1.9}]
}

# The well's top clears the narrow PMOS, whose dogbone contacts make
# its own well 0.09 um taller than the row's.
proc well {x0 x1} {
    global device_top
    rect nwell $x0 [expr {$device_top - 3.2}] $x1 [expr {$device_top + 0.15}]
}

# ---- start ---------------------------------------------------------------
drc off
load serpa_ls -force
box 0 0 0 0

# ======================================================================
# Devices, left to right from the logic side
# ======================================================================
# Each group: device type and the net of its taps, then drain, gate, source,
# w, l and fingers of each device as in spice/serpa_ls.spice: the input
# inverters, the latches with the detector, then the output gates. The
# VDDD PMOS have a well of their own, an NMOS group away from the VDDA
# wells.
set groups {
    nmos vssa {
        pdb   pd    vssa  0.5   0.13  1
        armb  arm   vssa  0.5   0.13  1
    }
    pmos vddd {
        pdb   pd    vddd  1     0.13  1
        armb  arm   vddd  1     0.13  1
    }
    nmos vssa {
        voff  vddd  vssa  0.3   0.13  1
        army  voff  vssa  0.5   0.13  1
        army  armb  vssa  1     0.13  1
        armx  arm   vssa  1     0.13  1
        pdx   pd    vssa  1     0.13  1
        pdy   pdb   vssa  1     0.13  1
        pdx   voff  vssa  0.5   0.13  1
    }
    pmos vdda {
        vo1   vddd  vdda  0.15  2     1
        voff  vddd  vo1   0.15  2     1
        army  armx  vdda  0.3   0.13  1
        armx  army  vdda  0.3   0.13  1
        pdx   pdy   vdda  0.3   0.13  1
        pdy   pdx   vdda  0.3   0.13  1
    }
    nmos vssa {
        pdh   pdx   vssa  1     0.13  1
        armh  armx  vssa  0.5   0.13  1
        armh  pdh   vssa  0.5   0.13  1
        armhb armh  vssa  1.5   0.13  1
    }
    pmos vdda {
        pdh   pdx   vdda  2     0.13  1
        ga    pdh   vdda  2     0.13  1
        armh  armx  ga    2     0.13  1
        armhb armh  vdda  3     0.13  2
    }
}

foreach {type tap_net devices} $groups {
    if {$type eq "pmos"} {
        set cursor [expr {$cursor + 1.0}]
        set well_x0 [expr {$cursor - 1.0}]
    }
    tap $tap_net
    foreach {drain gate source w l nf} $devices {
        place sg13_lv_$type $w $l $nf $drain $gate $source
    }
    tap $tap_net
    if {$type eq "pmos"} {
        well $well_x0 [expr {$cursor - 0.2}]
    }
    set cursor [expr {$cursor + 2.0}]
}
set cell_right [expr {$cursor - 0.5}]

# ======================================================================
# Tracks and ports
# ======================================================================
# logic ports at the left end of their tracks, VDDA-side outputs at the
# right end, rails over the whole width
foreach net {pd arm vddd vdda vssa} {
    reach $net [expr {$cell_left + 0.5}]
}
foreach net {pdh armh armhb vdda vssa} {
    reach $net [expr {$cell_right - 0.5}]
}

# left-edge packing: each net in order of its left end takes the lowest
# track that is free there
set order {}
foreach net [array names span] {
    if {$net ni {vdda vssa}} {
        lappend order [list $net [lindex $span($net) 0]]
    }
}
set ends {}
foreach entry [lsort -real -index 1 $order] {
    lassign $entry net x0
    set found -1
    for {set k 0} {$k < [llength $ends]} {incr k} {
        if {$x0 - [lindex $ends $k] >= $track_gap} {
            set found $k
            break
        }
    }
    if {$found < 0} {
        set found [llength $ends]
        lappend ends 0
    }
    set level($net) $found
    lset ends $found [lindex $span($net) 1]
}
set level(vssa) [llength $ends]
set level(vdda) [expr {[llength $ends] + 1}]

foreach net [array names span] {
    lassign $span($net) x0 x1
    set y [track_y $net]
    rect m3 [expr {$x0 - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
}
foreach entry $joins {
    lassign $entry kind x y0 net
    set y [track_y $net]
    if {$kind eq "contact"} {
        rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$y + 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        rect m1 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y
        stack $x $y 1 3
    }
}

foreach net {pd arm vddd vdda vssa} {
    label_port $net m3 [expr {$cell_left + 0.5}] [track_y $net]
}
foreach net {pdh armh armhb} {
    label_port $net m3 [expr {$cell_right - 0.5}] [track_y $net]
}

set cell_top [expr {[track_y vdda] + 0.5}]
puts [format "serpa_ls: %.2f um wide, %.2f um tall, %d tracks and the rails" \
    [expr {$cell_right - $cell_left}] [expr {$cell_top - ($device_top - 3.2)}] [llength $ends]]

# ---- write -------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/serpa_ls_magic.gds
quit -noprompt
