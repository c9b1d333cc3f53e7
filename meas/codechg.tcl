# ----------------------------------------------------------------------
# codechg.tcl  first pulse after a code change against the next one
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Whole pulses of the record. wave::pulses finds them at half of the
# reference it is given, here a twentieth of the strongest, so that code 1
# beside code 15 counts; each is then measured at half its own amplitude.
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

# A change's place is the bit that first carries the new code, counted
# from the first strobe, or PART:BIT where the changes are shared among
# runs of one deck. Returns {name part bit} in order, part empty for a
# bare bit; a list mixing the two forms is refused.
proc codechg_places {changes} {
    if {[llength $changes] % 2 != 0 || [llength $changes] == 0} {
        error "codechg: give pairs of change name and place"
    }
    set places {}
    set forms {}
    foreach {name place} $changes {
        if {[regexp {^([0-9]+):([0-9]+)$} $place -> part bit]} {
            lappend forms part
            lappend places [list $name [scan $part %d] [scan $bit %d]]
        } elseif {[string is integer -strict $place] && $place >= 0} {
            lappend forms bare
            lappend places [list $name {} $place]
        } else {
            error "codechg: place '$place' of the change $name is neither a bit nor PART:BIT"
        }
    }
    if {[llength [lsort -unique $forms]] != 1} {
        error "codechg: the changes mix bare bits with PART:BIT places"
    }
    return $places
}

# The part that a record holds, from its constant part column
proc codechg_part {values} {
    set part [lindex $values 0]
    foreach value $values {
        if {abs($value - $part) > 1e-6} {
            error "codechg: the part column moves from $part to $value"
        }
    }
    if {abs($part - round($part)) > 1e-6 || $part < 1} {
        error "codechg: the part column holds $part, not a part number"
    }
    return [expr {int(round($part))}]
}

# The bit step bits after a change's first bit, the next one at data 1010,
# is the settled reference. Only the changes of the record's own part are
# measured, and a record whose part has none is refused.
proc codechg_figures {path vddd changes {step 1}} {
    if {![string is integer -strict $step] || $step < 1} {
        error "codechg: the reference step '$step' is not a whole number of bits"
    }
    set places [codechg_places $changes]
    if {[lindex $places 0 1] eq ""} {
        lassign [wave::read $path 3] time rfout bclk
        set part {}
    } else {
        lassign [wave::read $path 4] time rfout bclk column
        set part [codechg_part $column]
    }
    set strobes [wave::edges $time $bclk [expr {0.5 * $vddd}] rise]
    set pulses [codechg_pulses $time $rfout]
    set figures [dict create]
    set errors {}
    set widths {}
    foreach place $places {
        lassign $place name own bit
        if {$own ne $part} { continue }
        lassign [codechg_bit $time $rfout $pulses $strobes $bit] p_first w_first
        lassign [codechg_bit $time $rfout $pulses $strobes [expr {$bit + $step}]] p_next
        set error [expr {$p_first - $p_next}]
        dict set figures err_${name}_db $error
        dict set figures width_${name}_ns $w_first
        lappend errors [expr {abs($error)}]
        lappend widths $w_first
    }
    if {[llength $errors] == 0} {
        error "codechg: no change is listed for part $part"
    }
    dict set figures err_db [tcl::mathfunc::max {*}$errors]
    dict set figures width_ns [lindex [wave::farthest $widths 166.67] 0]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "codechg.tcl"} {
    set changes [lassign $argv step]
    set figures [codechg_figures [wave::run_file codechg.txt] [wave::env_number SIGNOFF_VDDD] \
        $changes $step]
    dict for {name value} $figures { wave::print $name $value }
}
