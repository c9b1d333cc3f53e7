# ----------------------------------------------------------------------
# wave.tcl  waveform reading and RF envelope measurement
# ----------------------------------------------------------------------
# Every proc raises an error on input it cannot measure, so a bench whose
# waveform is missing, short or garbled fails instead of printing a figure.

namespace eval wave {
    variable f_carrier 922e6
    variable r_load    50.0
}

# ---- reading ---------------------------------------------------------

# Read an ngspice wrdata file (wr_singlescale, wr_vecnames): one header line
# of names, then rows of numbers. Returns a list of columns, time first.
proc wave::read {path ncols} {
    if {![file exists $path]} {
        error "wave: no waveform file $path"
    }
    set fh [open $path r]
    set text [::read $fh]
    close $fh

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "wave: $path holds no waveform"
    }

    set header [lindex $lines 0]
    if {[llength $header] != $ncols} {
        error "wave: $path has [llength $header] columns, expected $ncols"
    }

    set columns [lrepeat $ncols {}]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $ncols} {
            error "wave: $path line $row has [llength $line] fields, expected $ncols"
        }
        set index 0
        foreach field $line {
            if {![regexp $number $field]} {
                error "wave: $path line $row: '$field' is not a number"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
    }

    set time [lindex $columns 0]
    set previous -Inf
    foreach t $time {
        if {$t < $previous} {
            error "wave: $path time runs backwards at $t"
        }
        set previous $t
    }
    return $columns
}

# Environment figures that every post script needs
proc wave::env_number {name} {
    if {![info exists ::env($name)]} {
        error "wave: environment variable $name is not set"
    }
    set value $::env($name)
    if {![string is double -strict $value]} {
        error "wave: $name = '$value' is not a number"
    }
    return $value
}

proc wave::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "wave: SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# ---- interpolation and integrals ---------------------------------------

# Index of the last sample at or before t (binary search)
proc wave::index_at {time t} {
    set low 0
    set high [expr {[llength $time] - 1}]
    if {$t <= [lindex $time 0]} { return 0 }
    if {$t >= [lindex $time $high]} { return $high }
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $time $mid] <= $t} { set low $mid } else { set high $mid }
    }
    return $low
}

proc wave::value_at {time values t} {
    set i [index_at $time $t]
    set n [llength $time]
    if {$i >= $n - 1} { return [lindex $values end] }
    set t0 [lindex $time $i]
    set t1 [lindex $time [expr {$i + 1}]]
    set y0 [lindex $values $i]
    set y1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean of a column over [t0, t1], trapezoidal, with the window's ends interpolated
proc wave::mean {time values t0 t1} {
    if {$t1 <= $t0} {
        error "wave: empty window $t0 to $t1"
    }
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "wave: window $t0 to $t1 lies outside the record"
    }
    set first [expr {[index_at $time $t0] + 1}]
    set last  [index_at $time $t1]
    set pt $t0
    set py [value_at $time $values $t0]
    set area 0.0
    for {set i $first} {$i <= $last} {incr i} {
        set t [lindex $time $i]
        set y [lindex $values $i]
        if {$t > $pt} {
            set area [expr {$area + 0.5 * ($py + $y) * ($t - $pt)}]
        }
        set pt $t
        set py $y
    }
    set y [value_at $time $values $t1]
    set area [expr {$area + 0.5 * ($py + $y) * ($t1 - $pt)}]
    return [expr {$area / ($t1 - $t0)}]
}

# Mean of v^2/R over the whole carrier cycles that fit in [t0, t1], in watts
proc wave::mean_power {time values t0 t1} {
    variable f_carrier
    variable r_load
    set cycles [expr {int(floor(($t1 - $t0) * $f_carrier + 1e-9))}]
    if {$cycles < 1} {
        error "wave: window $t0 to $t1 holds no whole carrier cycle"
    }
    set squares {}
    foreach v $values { lappend squares [expr {$v * $v / $r_load}] }
    return [mean $time $squares $t0 [expr {$t0 + $cycles / $f_carrier}]]
}

proc wave::dbm {watts} {
    if {$watts <= 0} {
        error "wave: power $watts W has no dBm value"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# ---- envelope and crossings ---------------------------------------------

# Peak of |v| in each carrier cycle: a list of {t_centre peak} pairs
proc wave::envelope {time values} {
    variable f_carrier
    set period [expr {1.0 / $f_carrier}]
    set start [lindex $time 0]
    set envelope {}
    set cycle 0
    set peak 0.0
    foreach t $time v $values {
        set k [expr {int(floor(($t - $start) / $period))}]
        if {$k != $cycle} {
            lappend envelope [list [expr {$start + ($cycle + 0.5) * $period}] $peak]
            set cycle $k
            set peak 0.0
        }
        set peak [expr {max($peak, abs($v))}]
    }
    if {[llength $envelope] < 2} {
        error "wave: record is shorter than two carrier cycles"
    }
    return $envelope
}

# Times at which the envelope crosses level, as {direction time} pairs,
# direction rise or fall, linearly interpolated between cycle centres
proc wave::crossings {envelope level} {
    set result {}
    lassign [lindex $envelope 0] pt pv
    foreach point [lrange $envelope 1 end] {
        lassign $point t v
        if {$pv < $level && $v >= $level} {
            lappend result [list rise [expr {$pt + ($level - $pv) * ($t - $pt) / ($v - $pv)}]]
        } elseif {$pv >= $level && $v < $level} {
            lappend result [list fall [expr {$pt + ($pv - $level) * ($t - $pt) / ($pv - $v)}]]
        }
        set pt $t
        set pv $v
    }
    return $result
}

# Mean envelope between two times
proc wave::envelope_mean {envelope t0 t1} {
    set sum 0.0
    set count 0
    foreach point $envelope {
        lassign $point t v
        if {$t >= $t0 && $t <= $t1} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "wave: no envelope point between $t0 and $t1"
    }
    return [expr {$sum / $count}]
}

# Largest envelope value between two times
proc wave::envelope_max {envelope t0 t1} {
    set peak 0.0
    set count 0
    foreach point $envelope {
        lassign $point t v
        if {$t >= $t0 && $t <= $t1} {
            set peak [expr {max($peak, $v)}]
            incr count
        }
    }
    if {$count == 0} {
        error "wave: no envelope point between $t0 and $t1"
    }
    return $peak
}

# ---- pulses ------------------------------------------------------------

# Whole pulses of the envelope: a list of {t_rise t_fall amplitude}. The
# amplitude is the mean envelope of the settled part (40 ns after the rise to
# 10 ns before the fall) and the crossings are at 50% of it; a first pass at
# half the reference finds the pulses, a second refines each one at half of
# its own settled amplitude.
proc wave::pulses {envelope reference} {
    set found {}
    set rise {}
    foreach crossing [crossings $envelope [expr {0.5 * $reference}]] {
        lassign $crossing direction t
        if {$direction eq "rise"} {
            set rise $t
        } elseif {$rise ne ""} {
            lappend found [list $rise $t]
            set rise {}
        }
    }

    set result {}
    foreach pulse $found {
        lassign $pulse t_rise t_fall
        if {$t_fall - $t_rise < 60e-9} {
            error "wave: pulse at [format %.4g $t_rise] s is too short to settle"
        }
        set amplitude [envelope_mean $envelope [expr {$t_rise + 40e-9}] [expr {$t_fall - 10e-9}]]
        set level [expr {0.5 * $amplitude}]
        set edges {}
        foreach crossing [crossings $envelope $level] {
            lassign $crossing direction t
            if {$t > $t_rise - 30e-9 && $t < $t_fall + 30e-9} {
                lappend edges $direction $t
            }
        }
        if {[llength $edges] != 4 || [lindex $edges 0] ne "rise" || [lindex $edges 2] ne "fall"} {
            error "wave: pulse at [format %.4g $t_rise] s has no clean edges at half amplitude"
        }
        lappend result [list [lindex $edges 1] [lindex $edges 3] $amplitude]
    }
    return $result
}

# Settled window of a pulse, whole carrier cycles from 40 ns after its rise
# to no later than 10 ns before its fall: {t0 t1}
proc wave::settled_window {t_rise t_fall} {
    variable f_carrier
    set t0 [expr {$t_rise + 40e-9}]
    set cycles [expr {int(floor(($t_fall - 10e-9 - $t0) * $f_carrier + 1e-9))}]
    if {$cycles < 1} {
        error "wave: pulse at [format %.4g $t_rise] s has no settled cycle"
    }
    return [list $t0 [expr {$t0 + $cycles / $f_carrier}]]
}

# ---- worst-case pickers --------------------------------------------------

# Least step of an ascending series: {step index}, index k for P(k+1) - P(k),
# counted from first
proc wave::least_step {values first} {
    if {[llength $values] < 2} {
        error "wave: a step needs two values"
    }
    set best {}
    set index $first
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        set step [expr {$b - $a}]
        if {$best eq "" || $step < [lindex $best 0]} {
            set best [list $step $index]
        }
        incr index
    }
    return $best
}

# The value farthest from a target: {value index}
proc wave::farthest {values target} {
    if {[llength $values] == 0} {
        error "wave: nothing to pick from"
    }
    set best {}
    set index 0
    foreach value $values {
        if {$best eq "" || abs($value - $target) > abs([lindex $best 0] - $target)} {
            set best [list $value $index]
        }
        incr index
    }
    return $best
}

# ---- logic-level edges ---------------------------------------------------

# Rising (or falling) crossings of a logic column through a threshold
proc wave::edges {time values threshold direction} {
    set result {}
    set pt [lindex $time 0]
    set pv [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$direction eq "rise" && $pv < $threshold && $v >= $threshold} {
            lappend result [expr {$pt + ($threshold - $pv) * ($t - $pt) / ($v - $pv)}]
        } elseif {$direction eq "fall" && $pv >= $threshold && $v < $threshold} {
            lappend result [expr {$pt + ($pv - $threshold) * ($t - $pt) / ($pv - $v)}]
        }
        set pt $t
        set pv $v
    }
    return $result
}

proc wave::print {name value} {
    puts [format "%s = %.6g" $name $value]
}
