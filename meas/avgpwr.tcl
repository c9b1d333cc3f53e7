# ----------------------------------------------------------------------
# avgpwr.tcl  average analog supply power over whole pattern repeats
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# The first bclk rise samples bit 0; the mean runs over every whole repeat
# after the first.
proc avgpwr_figures {path vdda vddd bits} {
    lassign [wave::read $path 3] time i_vdda bclk
    set rises [wave::edges $time $bclk [expr {0.5 * $vddd}] rise]
    set repeats [expr {([llength $rises] - 1) / $bits}]
    if {$repeats < 2} {
        error "avgpwr: [llength $rises] bit strobes hold no whole repeat after the first"
    }
    set t0 [lindex $rises $bits]
    set t1 [lindex $rises [expr {$repeats * $bits}]]
    set power [expr {$vdda * [wave::mean $time $i_vdda $t0 $t1]}]
    return [dict create p_avg_mw [expr {1e3 * $power}] repeats [expr {$repeats - 1}]]
}

if {[info exists argv0] && [file tail $argv0] eq "avgpwr.tcl"} {
    set bits [lindex $argv 0]
    if {![string is integer -strict $bits] || $bits < 1} {
        error "avgpwr: give the pattern's length in bits"
    }
    set figures [avgpwr_figures [wave::run_file avgpwr.txt] \
        [wave::env_number SIGNOFF_VDD] [wave::env_number SIGNOFF_VDDD] $bits]
    dict for {name value} $figures { wave::print $name $value }
}
