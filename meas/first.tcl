# ----------------------------------------------------------------------
# first.tcl  first pulse after idle against a pulse in a run
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Both pulses are measured over the same part of themselves, whole
# carrier cycles from 10 ns after the rise to 10 ns before the fall, so
# that a slow restore of the bias shows in the first pulse's early cycles.
proc first_window {t_rise t_fall} {
    set t0 [expr {$t_rise + 10e-9}]
    set cycles [expr {int(floor(($t_fall - 10e-9 - $t0) * $wave::f_carrier + 1e-9))}]
    if {$cycles < 1} {
        error "first: pulse at [format %.4g $t_rise] s has no whole cycle to measure"
    }
    return [list $t0 [expr {$t0 + $cycles / $wave::f_carrier}]]
}

# Largest |value| between two times
proc first_peak {time values t0 t1} {
    set peak {}
    foreach t $time v $values {
        if {$t < $t0} { continue }
        if {$t > $t1} { break }
        if {$peak eq "" || abs($v) > $peak} { set peak [expr {abs($v)}] }
    }
    if {$peak eq ""} {
        error "first: no sample between $t0 and $t1"
    }
    return $peak
}

# Columns: time, rfout, drain less VDDA, vcas, the rail it was set to.
# A failed operating point falls back to a transient one that drops the
# initial conditions, so a run whose vcas starts off the rail is refused.
proc first_figures {path} {
    lassign [wave::read $path 5] time rfout swing vcas held
    set start [lindex $vcas 0]
    if {abs($start - [lindex $held 0]) > 0.02} {
        error "first: vcas starts at [format %.3f $start] V, not at the drooped [format %.3f [lindex $held 0]] V"
    }

    set envelope  [wave::envelope $time $rfout]
    set reference [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    set pulses    [wave::pulses $envelope $reference]
    if {[llength $pulses] != 2} {
        error "first: expected two pulses, found [llength $pulses]"
    }

    set powers {}
    set swings {}
    foreach pulse $pulses {
        lassign $pulse t_rise t_fall
        lassign [first_window $t_rise $t_fall] t0 t1
        lappend powers [wave::mean_power $time $rfout $t0 $t1]
        lappend swings [first_peak $time $swing $t_rise $t_fall]
    }
    lassign $powers p_first p_run
    set delta [expr {10.0 * log10($p_first / $p_run)}]

    return [dict create \
        first_err_db   [expr {abs($delta)}] \
        first_delta_db $delta \
        first_dbm      [wave::dbm $p_first] \
        run_dbm        [wave::dbm $p_run] \
        first_swing_v  [lindex $swings 0] \
        run_swing_v    [lindex $swings 1]]
}

if {[info exists argv0] && [file tail $argv0] eq "first.tcl"} {
    set figures [first_figures [wave::run_file first.txt]]
    dict for {name value} $figures { wave::print $name $value }
}
