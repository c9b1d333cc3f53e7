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

# Count the bits read wrongly. A one reads above half the settled amplitude at
# its pulse centre (bit start + 83 ns) and back below half at bit start +
# 250 ns; a zero stays below 10% over its whole slot.
proc tx_errors {envelope starts bits slot amplitude} {
    if {[llength $starts] < [llength $bits]} {
        error "tx: [llength $starts] bit strobes for [llength $bits] bits"
    }
    set errors 0
    foreach bit $bits start $starts {
        if {$bit eq ""} { break }
        if {$bit == 1} {
            set centre [tx_envelope_at $envelope [expr {$start + 83e-9}]]
            set after  [tx_envelope_at $envelope [expr {$start + 250e-9}]]
            if {$centre <= 0.5 * $amplitude || $after >= 0.5 * $amplitude} {
                incr errors
            }
        } else {
            set peak [wave::envelope_max $envelope $start [expr {$start + $slot}]]
            if {$peak >= 0.1 * $amplitude} {
                incr errors
            }
        }
    }
    return $errors
}

# The settled amplitude is that of the strongest whole pulse in the record.
proc tx_figures {path vddd pattern m_div} {
    set bits [split [string map {" " "" _ ""} $pattern] ""]
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "tx: pattern '$pattern' is not binary"
        }
    }
    lassign [wave::read $path 3] time rfout bclk
    set envelope [wave::envelope $time $rfout]
    set peak [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    set amplitude 0.0
    foreach pulse [wave::pulses $envelope $peak] {
        set amplitude [expr {max($amplitude, [lindex $pulse 2])}]
    }
    if {$amplitude <= 0} {
        error "tx: no settled pulse to read against"
    }
    set starts [wave::edges $time $bclk [expr {0.5 * $vddd}] rise]
    set slot [expr {$m_div / 6e6}]
    if {[lindex $starts [expr {[llength $bits] - 1}]] + $slot > [lindex $time end]} {
        error "tx: the record ends before the last bit's slot"
    }
    return [dict create bit_errors [tx_errors $envelope $starts $bits $slot $amplitude] \
        amplitude_v $amplitude]
}

if {[info exists argv0] && [file tail $argv0] eq "tx.tcl"} {
    lassign $argv pattern m_div
    if {![string is integer -strict $m_div]} {
        error "tx: give the pattern and M"
    }
    set figures [tx_figures [wave::run_file tx.txt] [wave::env_number SIGNOFF_VDDD] $pattern $m_div]
    dict for {name value} $figures { wave::print $name $value }
}
