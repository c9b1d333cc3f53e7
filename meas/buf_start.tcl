# ----------------------------------------------------------------------
# buf_start.tcl  buffer start-up after arm rises
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Start-up runs from the arm pin rising through half of VDDD to the first of
# ten carrier cycles in a row whose clk swing exceeds 80% of VDDA.
proc buf_start_figures {path vdda vddd} {
    lassign [wave::read $path 3] time arm clk
    set rises [wave::edges $time $arm [expr {0.5 * $vddd}] rise]
    if {[llength $rises] != 1} {
        error "buf_start: expected one rise of arm, found [llength $rises]"
    }
    set t0 [lindex $rises 0]
    set period [expr {1.0 / $wave::f_carrier}]

    set run 0
    set cycle 0
    set low  Inf
    set high -Inf
    foreach t $time v $clk {
        if {$t < $t0} { continue }
        set k [expr {int(floor(($t - $t0) / $period))}]
        if {$k != $cycle} {
            if {$high - $low > 0.8 * $vdda} { incr run } else { set run 0 }
            if {$run == 10} {
                set t_start [expr {($cycle - 9) * $period}]
                return [dict create t_start_us [expr {1e6 * $t_start}]]
            }
            set cycle $k
            set low  Inf
            set high -Inf
        }
        set low  [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    error "buf_start: clk never reached ten full-swing cycles in a row"
}

if {[info exists argv0] && [file tail $argv0] eq "buf_start.tcl"} {
    set figures [buf_start_figures [wave::run_file buf_start.txt] \
                     [wave::env_number SIGNOFF_VDD] [wave::env_number SIGNOFF_VDDD]]
    dict for {name value} $figures { wave::print $name $value }
}
