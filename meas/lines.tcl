# ----------------------------------------------------------------------
# lines.tcl  group line settling after each code change
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] steps.tcl]

# Time from t_on to the last moment the line lies outside 1% of its final
# value, the mean of the segment's last 10 ns
proc lines_settling {time line t_on t_end} {
    set final [wave::mean $time $line [expr {$t_end - 10e-9}] $t_end]
    if {$final <= 0} {
        error "lines: line ends at [format %.4g $final] V, it never turned on"
    }
    set band [expr {0.01 * $final}]
    set last $t_on
    set outside 0
    set pt {}
    set pv {}
    foreach t $time v $line {
        if {$t < $t_on} { continue }
        if {$t > $t_end} { break }
        set off [expr {abs($v - $final) > $band}]
        if {$off} {
            set last $t
        } elseif {$outside} {
            # interpolated to the band's edge
            set edge [expr {$pv > $final ? $final + $band : $final - $band}]
            set last [expr {$pt + ($edge - $pv) * ($t - $pt) / ($v - $pv)}]
        }
        set outside $off
        set pt $t
        set pv $v
    }
    return [expr {$last - $t_on}]
}

# Each code change between segments held at least 50 ns (shorter ones are
# pins crossing a few picoseconds apart); every line whose bit turns on is
# timed from its own pin's rising crossing.
proc lines_figures {path vddd} {
    lassign [wave::read $path 9] time b3 b2 b1 b0 l3 l2 l1 l0
    set half [expr {0.5 * $vddd}]
    set codes [steps_codes $b3 $b2 $b1 $b0 $half]
    set held {}
    foreach segment [steps_segments $time $codes] {
        lassign $segment code t_start t_end
        if {$t_end - $t_start >= 50e-9} { lappend held $segment }
    }

    set pins  [list $b0 $b1 $b2 $b3]
    set lines [list $l0 $l1 $l2 $l3]
    set figures [dict create]
    set worst {}
    foreach before [lrange $held 0 end-1] after [lrange $held 1 end] {
        set from [lindex $before 0]
        lassign $after to t_start t_end
        set rising [expr {$to & ~$from}]
        if {$rising == 0} { continue }
        set settle 0.0
        for {set bit 0} {$bit < 4} {incr bit} {
            if {!($rising & (1 << $bit))} { continue }
            set edges [wave::edges $time [lindex $pins $bit] $half rise]
            set t_on {}
            foreach t $edges {
                if {$t > [lindex $before 2] - 50e-9 && $t <= $t_start} { set t_on $t }
            }
            if {$t_on eq ""} {
                error "lines: no rising edge of bit $bit at the change $from to $to"
            }
            set settle [expr {max($settle, [lines_settling $time [lindex $lines $bit] $t_on $t_end])}]
        }
        dict set figures settle_${from}to${to}_ns [expr {1e9 * $settle}]
        lappend worst [expr {1e9 * $settle}]
    }
    if {[llength $worst] == 0} {
        error "lines: no code change turns a line on"
    }
    dict set figures settle_ns [tcl::mathfunc::max {*}$worst]
    return $figures
}

if {[info exists argv0] && [file tail $argv0] eq "lines.tcl"} {
    set figures [lines_figures [wave::run_file lines.txt] [wave::env_number SIGNOFF_VDDD]]
    dict for {name value} $figures { wave::print $name $value }
}
