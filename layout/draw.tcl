# ----------------------------------------------------------------------
# draw.tcl  drawing procedures shared by the leaf scripts
# ----------------------------------------------------------------------
# Sourced by each layout/serpa_*.tcl inside Magic. All coordinates are
# in um and snap to the 5 nm grid.

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# stacked vias from metal 'from' up to metal 'to' on a pad at (x, y)
proc stack {x y from to {half 0.15} {tall 0.25}} {
    for {set level $from} {$level < $to} {incr level} {
        rect m$level [expr {$x - $half}] [expr {$y - $tall}] \
            [expr {$x + $half}] [expr {$y + $tall}]
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] \
            [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m$to [expr {$x - $half}] [expr {$y - $tall}] \
        [expr {$x + $half}] [expr {$y + $tall}]
}

proc label_port {name layer x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    port make
}

# Place one kit device with its bounding box's lower left at (x, y).
# Returns a dict: contact x (drains at even index), diffusion bottom,
# gate contact y and bounding box.
set device_count 0
proc device {kind w l nf x y} {
    global device_count
    incr device_count
    set finger [expr {double($w) / $nf}]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$kind dev$device_count w [format %.3f $finger] \
        l $l nf $nf topc 1 botc 0 conn_gates 1 viagate 0 guard 0 doports 0
    select cell dev$device_count
    lassign [box values] x0 y0 x1 y1
    select clear
    set pitch [expr {$l + 0.38}]
    set centre [expr {($x0 + $x1) / 2.0}]
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$centre + ($k - $nf / 2.0) * $pitch}]
    }
    set gate_y [expr {$y1 - 0.15}]
    set diff_top [expr {$gate_y - 0.22}]
    set finger [snap $finger]
    return [dict create contacts $contacts gate_y $gate_y \
        diff_bottom [expr {$diff_top - $finger}] diff_top $diff_top \
        box [list $x0 $y0 $x1 $y1] l $l nf $nf]
}

# ---- tracks ------------------------------------------------------------------
# A script that routes on metal-3 tracks defines track_y {net}, the height
# of the net's track; span holds each track's extent, for the script to draw.

# Each track runs only between the first and last points that join it,
# so that a net does not lie beside every other net of the row.
proc reach {net x} {
    global span
    if {[info exists span($net)]} {
        lassign $span($net) x0 x1
        set span($net) [list [expr {min($x0, $x)}] [expr {max($x1, $x)}]]
    } else {
        set span($net) [list $x $x]
    }
}

# metal-2 strap from y0 to the net's track, above or below it
proc rise {x y0 net} {
    reach $net $x
    set y [track_y $net]
    set end [expr {$y0 < $y ? $y + 0.15 : $y - 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {min($y0, $end)}] [expr {$x + 0.1}] [expr {max($y0, $end)}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# ---- taps ----------------------------------------------------------------------
# A 1 um square substrate tap (vssa) or n-well tap (any other net) whose
# top left is at (x0, y1), with a Via1 near its top; returns the via's x.
proc tap_square {net x0 y1} {
    if {$net eq "vssa"} {
        rect psd $x0 [expr {$y1 - 1.0}] [expr {$x0 + 1.0}] $y1
        rect psc [expr {$x0 + 0.2}] [expr {$y1 - 0.8}] [expr {$x0 + 0.8}] [expr {$y1 - 0.2}]
    } else {
        rect nsd $x0 [expr {$y1 - 1.0}] [expr {$x0 + 1.0}] $y1
        rect nsc [expr {$x0 + 0.2}] [expr {$y1 - 0.8}] [expr {$x0 + 0.8}] [expr {$y1 - 0.2}]
    }
    set x [expr {$x0 + 0.5}]
    rect via1 [expr {$x - 0.1}] [expr {$y1 - 0.6}] [expr {$x + 0.1}] [expr {$y1 - 0.4}]
    return $x
}
