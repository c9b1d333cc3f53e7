# ----------------------------------------------------------------------
# tx.tcl  bit reader on the RF envelope
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Envelope value at a time, between cycle centres
proc tx_envelope_at {envelope t} {
    set times {}
    set values {}
    foreach point $envelope {
        lappend times  [lindex $point 0]
        lappend values [lindex $point 1]
    }
    return [wave::value_at $times $values $t]
}

# Read each slot as 1, 0 or x. A one reads above half the settled amplitude
# at its pulse centre (bit start + 83 ns) and back below half at bit start +
# 250 ns; a zero stays below 10% over its whole slot.
proc tx_read {envelope starts count slot amplitude} {
    if {[llength $starts] < $count} {
        error "tx: [llength $starts] bit strobes for $count bits"
    }
    set read {}
    foreach start [lrange $starts 0 [expr {$count - 1}]] {
        set centre [tx_envelope_at $envelope [expr {$start + 83e-9}]]
        set after  [tx_envelope_at $envelope [expr {$start + 250e-9}]]
        set peak   [wave::envelope_max $envelope $start [expr {$start + $slot}]]
        if {$centre > 0.5 * $amplitude && $after < 0.5 * $amplitude} {
            lappend read 1
        } elseif {$peak < 0.1 * $amplitude} {
            lappend read 0
        } else {
            lappend read x
        }
    }
    return $read
}

# Settled power into 50 ohm of the pulse that starts in each one's slot,
# averaged in watts over the ones sent at each code: a dict code -> {dBm n}
proc tx_code_powers {pulses starts bits codes slot} {
    set sums [dict create]
    foreach bit $bits code $codes start $starts {
        if {$bit ne "1"} { continue }
        set found {}
        foreach pulse $pulses {
            lassign $pulse t_rise t_fall amplitude
            if {$t_rise >= $start && $t_rise < $start + $slot} { set found $amplitude }
        }
        if {$found eq ""} { continue }
        dict lappend sums $code [expr {$found * $found / 100.0}]
    }
    set powers [dict create]
    foreach code [lsort -integer [dict keys $sums]] {
        set watts [dict get $sums $code]
        set mean [expr {[tcl::mathop::+ {*}$watts] / [llength $watts]}]
        dict set powers $code [list [wave::dbm $mean] [llength $watts]]
    }
    return $powers
}

# Figures, the bits read and each code's power. The settled amplitude is
# that of the strongest whole pulse in the record.
proc tx_figures {path vddd pattern m_div {code_list {}}} {
    set bits [split [string map {" " "" _ ""} $pattern] ""]
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "tx: pattern '$pattern' is not binary"
        }
    }
    set codes [split $code_list ,]
    if {[llength $codes] && [llength $codes] != [llength $bits]} {
        error "tx: [llength $codes] codes for [llength $bits] bits"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 1 || $code > 15} {
            error "tx: code '$code' is not 1 to 15"
        }
    }
    lassign [wave::read $path 3] time rfout bclk
    set envelope [wave::envelope $time $rfout]
    set peak [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    set pulses [wave::pulses $envelope $peak]
    set amplitude 0.0
    foreach pulse $pulses {
        set amplitude [expr {max($amplitude, [lindex $pulse 2])}]
    }
    if {$amplitude <= 0} {
        error "tx: no settled pulse to read against"
    }
    set starts [wave::edges $time $bclk [expr {0.5 * $vddd}] rise]
    set slot [expr {$m_div / 6e6}]
    if {[llength $starts] < [llength $bits]} {
        error "tx: [llength $starts] bit strobes for [llength $bits] bits"
    }
    if {[lindex $starts [expr {[llength $bits] - 1}]] + $slot > [lindex $time end]} {
        error "tx: the record ends before the last bit's slot"
    }
    set read [tx_read $envelope $starts [llength $bits] $slot $amplitude]
    set errors 0
    foreach bit $bits got $read {
        if {$got ne $bit} { incr errors }
    }
    set figures [dict create bit_errors $errors amplitude_v $amplitude]
    set powers {}
    if {[llength $codes]} {
        set powers [tx_code_powers $pulses $starts $bits $codes $slot]
        dict for {code entry} $powers {
            dict set figures p_code${code}_dbm [lindex $entry 0]
        }
    }
    return [list $figures $bits $read $powers]
}

# What a user reads at the end of the main job
proc tx_report {bits read powers errors} {
    set lines {}
    lappend lines "bits sent  [join $bits { }]"
    lappend lines "bits read  [join $read { }]   ($errors wrong)"
    if {[dict size $powers]} {
        lappend lines "pulse power into 50 ohm, settled part of each pulse:"
        dict for {code entry} $powers {
            lassign $entry dbm count
            lappend lines [format "  code %2d  %6.2f dBm  (%d %s)" $code $dbm $count \
                               [expr {$count == 1 ? "pulse" : "pulses"}]]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "tx.tcl"} {
    lassign $argv pattern m_div code_list
    if {![string is integer -strict $m_div]} {
        error "tx: give the pattern, M and the code of each bit"
    }
    lassign [tx_figures [wave::run_file tx.txt] [wave::env_number SIGNOFF_VDDD] \
                 $pattern $m_div $code_list] figures bits read powers
    set fh [open [wave::run_file tx_report.txt] w]
    puts $fh [tx_report $bits $read $powers [dict get $figures bit_errors]]
    close $fh
    dict for {name value} $figures { wave::print $name $value }
}
