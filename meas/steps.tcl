# ----------------------------------------------------------------------
# steps.tcl  output power against code, least step and span
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Code from the four pin columns, one value a sample
proc steps_codes {b3 b2 b1 b0 threshold} {
    set codes {}
    foreach v3 $b3 v2 $b2 v1 $b1 v0 $b0 {
        lappend codes [expr {8 * ($v3 > $threshold) + 4 * ($v2 > $threshold)
                             + 2 * ($v1 > $threshold) + ($v0 > $threshold)}]
    }
    return $codes
}

# Segments of constant code: {code t_start t_end}
proc steps_segments {time codes} {
    set segments {}
    set code  [lindex $codes 0]
    set start [lindex $time 0]
    foreach t [lrange $time 1 end] c [lrange $codes 1 end] {
        if {$c != $code} {
            lappend segments [list $code $start $t]
            set code $c
            set start $t
        }
    }
    lappend segments [list $code $start [lindex $time end]]
    return $segments
}

# Output power of codes 1 to 15 in dBm, in code order: the last 50 ns of
# each code's segment, in whole carrier cycles
proc steps_powers {path vddd} {
    lassign [wave::read $path 6] time rfout b3 b2 b1 b0
    set codes [steps_codes $b3 $b2 $b1 $b0 [expr {0.5 * $vddd}]]

    array set power {}
    foreach segment [steps_segments $time $codes] {
        lassign $segment code t_start t_end
        if {$code < 1 || $t_end - $t_start < 80e-9} {
            continue
        }
        if {[info exists power($code)]} {
            error "steps: code $code is held twice"
        }
        set cycles [expr {int(floor(50e-9 * $wave::f_carrier))}]
        set t0 [expr {$t_end - $cycles / $wave::f_carrier}]
        set power($code) [wave::dbm [wave::mean_power $time $rfout $t0 $t_end]]
    }

    set series {}
    for {set code 1} {$code <= 15} {incr code} {
        if {![info exists power($code)]} {
            error "steps: code $code is missing from the record"
        }
        lappend series $power($code)
    }
    return $series
}

proc steps_figures {path vddd} {
    set series [steps_powers $path $vddd]
    set power(1)  [lindex $series 0]
    set power(8)  [lindex $series 7]
    set power(15) [lindex $series 14]

    lassign [wave::least_step $series 1] least worst
    return [dict create \
        min_step_db    $least \
        min_step_code  $worst \
        span_db        [expr {$power(15) - $power(1)}] \
        p_code1_dbm    $power(1) \
        p_code8_dbm    $power(8) \
        p_code15_dbm   $power(15)]
}

if {[info exists argv0] && [file tail $argv0] eq "steps.tcl"} {
    set figures [steps_figures [wave::run_file steps.txt] [wave::env_number SIGNOFF_VDDD]]
    dict for {name value} $figures { wave::print $name $value }
}
