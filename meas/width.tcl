# ----------------------------------------------------------------------
# width.tcl  RF envelope pulse width, worst pulse of the record
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

proc width_figures {path} {
    lassign [wave::read $path 2] time rfout
    set envelope  [wave::envelope $time $rfout]
    set reference [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    set widths {}
    foreach pulse [wave::pulses $envelope $reference] {
        lassign $pulse t_rise t_fall
        lappend widths [expr {1e9 * ($t_fall - $t_rise)}]
    }
    if {[llength $widths] == 0} {
        error "width: no whole pulse in the record"
    }
    lassign [wave::farthest $widths 166.67] worst
    return [dict create width_ns $worst pulses [llength $widths]]
}

if {[info exists argv0] && [file tail $argv0] eq "width.tcl"} {
    set figures [width_figures [wave::run_file width.txt]]
    dict for {name value} $figures { wave::print $name $value }
}
