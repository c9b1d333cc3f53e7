# ----------------------------------------------------------------------
# codechg.tcl  first pulse after a code change against the next one
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Whole pulses of the record. They are found at a tenth of the strongest,
# so that code 1 beside code 15 counts, and each is measured at half its own
# amplitude.
proc codechg_pulses {time rfout} {
    set envelope [wave::envelope $time $rfout]
    set peak [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    return [wave::pulses $envelope [expr {0.1 * $peak}]]
}

# Pulse power in dBm and width in ns of the one pulse that rises in a bit;
# the last bit runs to the end of the record
proc codechg_bit {time rfout pulses strobes bit} {
    if {$bit >= [llength $strobes]} {
        error "codechg: [llength $strobes] bit strobes, bit $bit has no strobe"
    }
    set t0 [lindex $strobes $bit]
    set t1 [lindex [concat $strobes [lindex $time end]] [expr {$bit + 1}]]
    # the strobe reaches its pin through a buffer and can cross after the
    # envelope has started to rise, so a pulse goes with the bit that holds its centre
    set found {}
    foreach pulse $pulses {
        set centre [expr {0.5 * ([lindex $pulse 0] + [lindex $pulse 1])}]
        if {$centre >= $t0 && $centre < $t1} { lappend found $pulse }
    }
    if {[llength $found] != 1} {
        error "codechg: bit $bit holds [llength $found] pulses, expected one"
    }
    lassign [lindex $found 0] t_rise t_fall
    lassign [wave::settled_window $t_rise $t_fall] w0 w1
    return [list [wave::dbm [wave::mean_power $time $rfout $w0 $w1]] [expr {1e9 * ($t_fall - $t_rise)}]]
}

# Each change is named with the bit that first carries the new code
# (counted from the first strobe); the bit step bits later, the next one
# at data 1010, is the settled reference.
proc codechg_figures {path vddd changes {step 1}} {
    if {![string is integer -strict $step] || $step < 1} {
        error "codechg: the reference step '$step' is not a whole number of bits"
    }
    lassign [wave::read $path 3] time rfout bclk
    set strobes [wave::edges $time $bclk [expr {0.5 * $vddd}] rise]
    set pulses [codechg_pulses $time $rfout]
    set figures [dict create]
    set errors {}
    set widths {}
    foreach {name bit} $changes {
        lassign [codechg_bit $time $rfout $pulses $strobes $bit] p_first w_first
        lassign [codechg_bit $time $rfout $pulses $strobes [expr {$bit + $step}]] p_next
        set error [expr {$p_first - $p_next}]
        dict set figures err_${name}_db $error
        dict set figures width_${name}_ns $w_first
        lappend errors [expr {abs($error)}]
        lappend widths $w_first
    }
    dict set figures err_db [tcl::mathfunc::max {*}$errors]
    dict set figures width_ns [lindex [wave::farthest $widths 166.67] 0]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "codechg.tcl"} {
    set changes [lassign $argv step]
    if {[llength $changes] % 2 != 0 || [llength $changes] == 0} {
        error "codechg: give the reference step, then pairs of change name and first bit"
    }
    foreach {name bit} $changes {
        if {![string is integer -strict $bit] || $bit < 0} {
            error "codechg: bit '$bit' of the change $name is not a bit number"
        }
    }
    set figures [codechg_figures [wave::run_file codechg.txt] [wave::env_number SIGNOFF_VDDD] \
        $changes $step]
    dict for {name value} $figures { wave::print $name $value }
}
