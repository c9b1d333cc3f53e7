# ----------------------------------------------------------------------
# merge_fingers.tcl  one instance a multi-finger MOS in an extraction
# ----------------------------------------------------------------------
# Magic writes every gate finger as a MOS of its own, which makes a
# transient of the array nearly four times slower than the schematic.
# Fingers of one model and length that share their gate, bulk and pair
# of channel nets become one instance, with w, ad, as, pd and ps summed
# and ng counted. Every other line is kept as it is.

namespace eval merge {}

proc merge::value {text} {
    if {![regexp {^([-+0-9.eE]+?)([a-zA-Z]*)$} $text -> number suffix] || ![string is double -strict $number]} {
        error "merge: cannot read the value '$text'"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} { error "merge: unknown suffix in '$text'" }
    return [expr {$number * [dict get $scale $suffix]}]
}

# a finger: name, its group key and its sizes, or "" for another line
proc merge::finger {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || ![string match sg13_*_?mos [lindex $words 5]]} {
        return ""
    }
    lassign $words name drain gate source bulk model
    set params [dict create]
    foreach pair [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key text]} { error "merge: unparsed parameter '$pair' in: $line" }
        dict set params [string tolower $key] $text
    }
    foreach key {w l ad as pd ps} {
        if {![dict exists $params $key]} { error "merge: $name has no $key" }
    }
    foreach key {ng m} {
        if {[dict exists $params $key]} { error "merge: $name already has $key" }
    }
    set extra [dict remove $params w l ad as pd ps]

    # channel nets in a fixed order, the areas and perimeters with them
    set sizes [dict create w [value [dict get $params w]]]
    foreach key {ad as pd ps} { dict set sizes $key [value [dict get $params $key]] }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $sizes as] [dict get $sizes ad] [dict get $sizes ps] [dict get $sizes pd]] ad as pd ps
        dict set sizes ad $ad
        dict set sizes as $as
        dict set sizes pd $pd
        dict set sizes ps $ps
    }
    set key [list $model [dict get $params l] $drain $gate $source $bulk $extra]
    return [list $name $key $sizes]
}

proc merge::lines {lines} {
    set out {}
    set groups [dict create]
    foreach line $lines {
        set found [finger $line]
        if {$found eq ""} {
            lappend out [list line $line]
            continue
        }
        lassign $found name key sizes
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name ng 0 w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend out [list group $key]
        }
        set total [dict get $groups $key]
        dict for {size amount} $sizes {
            dict set total $size [expr {[dict get $total $size] + $amount}]
        }
        dict incr total ng
        dict set groups $key $total
    }

    set result {}
    foreach entry $out {
        lassign $entry kind item
        if {$kind eq "line"} {
            lappend result $item
            continue
        }
        lassign $item model length drain gate source bulk extra
        set total [dict get $groups $item]
        set text [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            [dict get $total name] $drain $gate $source $bulk $model \
            [expr {1e6 * [dict get $total w]}] $length [dict get $total ng] \
            [expr {1e12 * [dict get $total ad]}] [expr {1e12 * [dict get $total as]}] \
            [expr {1e6 * [dict get $total pd]}] [expr {1e6 * [dict get $total ps]}]]
        dict for {key text_value} $extra { append text " $key=$text_value" }
        lappend result $text
    }
    return [in_order $result]
}

# a device's place in the order: its line without its name, and with
# the nets that Magic names by their coordinates made alike
proc merge::order_key {line} {
    set words [regexp -all -inline {\S+} $line]
    regsub -all {\m(net|well)_[0-9_]+\M} [join [lrange $words 1 end]] {\1_} key
    return [list $key [join [lrange $words 1 end]]]
}

proc merge::compare {left right} {
    foreach a [order_key $left] b [order_key $right] {
        set sign [string compare $a $b]
        if {$sign != 0} { return $sign }
    }
    return 0
}

# devices of each subcircuit sorted into the slots they held
proc merge::in_order {lines} {
    set result {}
    set slots {}
    set devices {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set sorted [lsort -command merge::compare $devices]
            foreach slot $slots device $sorted { lset result $slot $device }
            set slots {}
            set devices {}
        }
        if {[string match -nocase x* $line]} {
            lappend slots [llength $result]
            lappend devices $line
        }
        lappend result $line
    }
    if {[llength $devices] > 0} { error "merge: a subcircuit has no .ends" }
    return $result
}

proc merge::file {source target} {
    set handle [open $source]
    set text [read $handle]
    close $handle

    # continuation lines joined first
    set text [string map [list "\n+" " "] $text]
    set lines [split [string trimright $text "\n"] "\n"]
    if {![regexp -nocase -line {^\s*\.subckt\s} [join $lines "\n"]]} { error "merge: $source holds no subcircuit" }
    set merged [lines $lines]
    set before [llength [lmap line $lines { expr {[finger $line] eq "" ? [continue] : 1} }]]
    set after  [expr {[llength $merged] - [llength $lines] + $before}]

    set handle [open $target w]
    puts $handle "* Generated by layout/merge_fingers.tcl from $source: do not edit."
    puts $handle "* $before MOS fingers written as $after instances."
    puts $handle [join $merged "\n"]
    close $handle
    return [list $before $after]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    lassign $argv source target
    if {$source eq "" || $target eq ""} { error "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice" }
    lassign [merge::file $source $target] before after
    puts "merge_fingers: $before fingers into $after instances, $target"
}
