# ----------------------------------------------------------------------
# wake.tcl  power-down release to the first full pulse
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# t_wake of one release: the first pulse counts if its settled amplitude is
# within 1 dB of the settled one; a weaker first pulse makes the wake-up one
# bit later.
proc wake_time {t_release pulses settled bit} {
    if {[llength $pulses] == 0} {
        error "wake: no pulse after the release at [format %.4g $t_release] s"
    }
    lassign [lindex $pulses 0] t_rise t_fall amplitude
    set t_wake [expr {$t_rise - $t_release}]
    if {abs(20.0 * log10($amplitude / $settled)) > 1.0} {
        set t_wake [expr {$t_wake + $bit}]
    }
    return $t_wake
}

# Pulses that rise between two times
proc wake_between {pulses t0 t1} {
    set result {}
    foreach pulse $pulses {
        if {[lindex $pulse 0] > $t0 && [lindex $pulse 0] < $t1} {
            lappend result $pulse
        }
    }
    return $result
}

# Columns: time, rfout and pd of the macro released twice (at two REF
# phases, with power-down set again between), then rfout and pd of the
# reference macro, whose pulses 1.5 us or more after its own release give
# the settled amplitude.
proc wake_figures {path vdda m_div} {
    lassign [wave::read $path 5] time rfout pd rf_ref pd_ref
    set half [expr {0.5 * $vdda}]

    set ref_releases [wave::edges $time $pd_ref $half fall]
    if {[llength $ref_releases] != 1} {
        error "wake: the reference macro has [llength $ref_releases] releases, expected one"
    }
    set envelope [wave::envelope $time $rf_ref]
    set peak [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    set late [wake_between [wave::pulses $envelope $peak] \
        [expr {[lindex $ref_releases 0] + 1.5e-6}] Inf]
    if {[llength $late] == 0} {
        error "wake: the reference macro has no pulse 1.5 us after its release"
    }
    set settled [lindex $late 0 2]

    set releases [wave::edges $time $pd $half fall]
    set sets     [wave::edges $time $pd $half rise]
    if {[llength $releases] != 2 || [llength $sets] != 1} {
        error "wake: expected two releases and one power-down between"
    }
    set pulses [wave::pulses [wave::envelope $time $rfout] $settled]
    set bit [expr {$m_div / 6e6}]
    set times [list \
        [wake_time [lindex $releases 0] \
            [wake_between $pulses [lindex $releases 0] [lindex $sets 0]] $settled $bit] \
        [wake_time [lindex $releases 1] \
            [wake_between $pulses [lindex $releases 1] Inf] $settled $bit]]

    return [dict create \
        t_wake_us        [expr {1e6 * [tcl::mathfunc::max {*}$times]}] \
        t_wake_first_us  [expr {1e6 * [lindex $times 0]}] \
        t_wake_second_us [expr {1e6 * [lindex $times 1]}] \
        settled_v        $settled]
}

if {[info exists argv0] && [file tail $argv0] eq "wake.tcl"} {
    set m_div [lindex $argv 0]
    if {![string is integer -strict $m_div]} {
        error "wake: give M"
    }
    set figures [wake_figures [wave::run_file wake.txt] [wave::env_number SIGNOFF_VDD] $m_div]
    dict for {name value} $figures { wave::print $name $value }
}
