# ----------------------------------------------------------------------
# synth.tcl  known-answer waveforms for the measurement tests
# ----------------------------------------------------------------------
namespace eval synth {
    variable pi 3.14159265358979
    variable f  922e6
}

# Write a wrdata-style file: a header of names, then one row a step, each row
# from the command prefix called with t.
proc synth::write {path names t_end step generator} {
    set fh [open $path w]
    puts $fh [join $names " "]
    set n [expr {int(round($t_end / $step))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $step}]
        puts $fh [join [concat [format %.6e $t] [{*}$generator $t]] " "]
    }
    close $fh
    return $path
}

# Carrier of amplitude a gated on over [t_on, t_off)
proc synth::burst {t a t_on t_off} {
    variable pi
    variable f
    if {$t >= $t_on && $t < $t_off} {
        return [expr {$a * sin(2 * $pi * $f * $t)}]
    }
    return 0.0
}

# Sum of bursts: list of {amplitude t_on t_off}
proc synth::bursts {t list} {
    set v 0.0
    foreach b $list {
        lassign $b a on off
        set v [expr {$v + [burst $t $a $on $off]}]
    }
    return $v
}

proc synth::level {t high t_on t_off} {
    if {$t >= $t_on && $t < $t_off} { return $high }
    return 0.0
}

# Periodic strobe: high for width from each start
proc synth::strobe {t high starts width} {
    foreach s $starts {
        if {$t >= $s && $t < $s + $width} { return $high }
    }
    return 0.0
}
