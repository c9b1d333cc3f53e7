# ----------------------------------------------------------------------
# codechg.tcl  first pulse after a code change against the next one
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Pulse power of each whole pulse in dBm, with its width in ns
proc codechg_pulses {time rfout} {
    set envelope  [wave::envelope $time $rfout]
    set peak [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]

    # found at 20% of the strongest, so that code 7 beside code 15 counts
    set result {}
    foreach pulse [wave::pulses $envelope [expr {0.4 * $peak}]] {
        lassign $pulse t_rise t_fall
        lassign [wave::settled_window $t_rise $t_fall] t0 t1
        lappend result [list [wave::dbm [wave::mean_power $time $rfout $t0 $t1]] \
            [expr {1e9 * ($t_fall - $t_rise)}]]
    }
    return $result
}

# Each change is named by the pulse that first carries the new code
# (counted from 0); the pulse after it is the settled reference.
proc codechg_figures {path firsts} {
    lassign [wave::read $path 2] time rfout
    set pulses [codechg_pulses $time $rfout]
    set figures [dict create]
    set errors {}
    set widths {}
    foreach {name first} $firsts {
        if {$first + 1 >= [llength $pulses]} {
            error "codechg: [llength $pulses] pulses, the change $name needs pulse [expr {$first + 1}]"
        }
        lassign [lindex $pulses $first] p_first w_first
        lassign [lindex $pulses [expr {$first + 1}]] p_next
        set error [expr {$p_first - $p_next}]
        dict set figures err_${name}_db $error
        lappend errors [expr {abs($error)}]
        lappend widths $w_first
    }
    dict set figures err_db [tcl::mathfunc::max {*}$errors]
    dict set figures width_ns [lindex [wave::farthest $widths 166.67] 0]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "codechg.tcl"} {
    if {[llength $argv] % 2 != 0 || [llength $argv] == 0} {
        error "codechg: give pairs of change name and first pulse"
    }
    set figures [codechg_figures [wave::run_file codechg.txt] $argv]
    dict for {name value} $figures { wave::print $name $value }
}
