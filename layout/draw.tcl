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

