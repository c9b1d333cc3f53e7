# ----------------------------------------------------------------------
# measure.tcl  known-answer tests of model/measure.tcl
# ----------------------------------------------------------------------
# From the project root: tclsh tests/model/measure.tcl [build folder]
source meas/wave.tcl
source model/measure.tcl

set out [expr {$argc > 0 ? [lindex $argv 0] : "build/model-test"}]
file mkdir $out
set passed 0
set failed 0

proc verdict {name ok detail} {
    global passed failed
    if {$ok} { incr passed; puts "ok   $name" } else { incr failed; puts "FAIL $name  ($detail)" }
}

# A stream record: enables of 166.67 ns, each with a burst of the given
# power (dBm, or {} for none) that lags it by 0.5 ns and has 2 ns edges
proc write_stream {path starts powers} {
    set f 922e6
    set fh [open $path w]
    puts $fh "time v(rfout) v(en)"
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 25e-12}]
        set en 0.0
        set amplitude 0.0
        foreach start $starts power $powers {
            set stop [expr {$start + 166.67e-9}]
            if {$t >= $start && $t < $stop} { set en 1.2 }
            if {$power ne ""} {
                set peak [expr {sqrt(100.0 * 1e-3 * pow(10.0, $power / 10.0))}]
                set rise [expr {min(1.0, max(0.0, ($t - $start - 0.5e-9) / 2e-9))}]
                set fall [expr {min(1.0, max(0.0, ($stop + 0.5e-9 - $t) / 2e-9))}]
                set amplitude [expr {$amplitude + $peak * min($rise, $fall)}]
            }
        }
        puts $fh [format "%.6e %.6e %.3f" $t [expr {$amplitude * sin(2 * 3.141592653589793 * $f * $t)}] $en]
    }
    close $fh
}

set starts {70e-9 403.33e-9 736.67e-9}

# three pulses at their powers
set path [file join $out stream_good.txt]
write_stream $path $starts {-21.1 -3.5 1.9}
if {[catch {model::stream_powers $path 1.2} powers]} {
    verdict "stream: three pulses" 0 $powers
} else {
    set worst 0.0
    foreach got $powers want {-21.1 -3.5 1.9} { set worst [expr {max($worst, abs($got - $want))}] }
    verdict "stream: three pulses" [expr {[llength $powers] == 3 && $worst < 0.01}] "read $powers"
}

# an enable with no burst is refused
set path [file join $out stream_missing.txt]
write_stream $path $starts {-21.1 {} 1.9}
verdict "stream: a missing pulse" [catch {model::stream_powers $path 1.2}] "no error"

# a parameter file round trip holds every name
set path [file join $out round.par]
model::write_params $path [dict create p_code1_w 1.5e-05 t_on_ns 0.47] tt
set fh [open $path]
set text [read $fh]
close $fh
verdict "params: written" [expr {[regexp {(?n)^p_code1_w +1\.500000e-05$} $text]
                                 && [regexp {(?n)^t_on_ns +4\.700000e-01$} $text]}] $text

# An armed record: floor current i_floor, and for each window {arm_rise
# i_armed i_burst} arm high two REF periods and the enable for the
# second of them, both 1.2 V, currents added with 0.5 ns edges
proc ramp {t t_on t_off} {
    return [expr {min(1.0, max(0.0, ($t - $t_on) / 0.5e-9)) * min(1.0, max(0.0, ($t_off - $t) / 0.5e-9 + 1.0))}]
}

proc write_armed {path i_floor windows {lead 1.0}} {
    set t_ref [expr {1.0 / 6e6}]
    set fh [open $path w]
    puts $fh "time i_supply v(en) v(arm)"
    for {set i 0} {$i <= 3200} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set current $i_floor
        set en 0.0
        set arm 0.0
        foreach window $windows {
            lassign $window arm_rise i_armed i_burst
            set arm_fall [expr {$arm_rise + 2.0 * $t_ref}]
            set en_rise  [expr {$arm_rise + $lead * $t_ref}]
            set a [ramp $t $arm_rise $arm_fall]
            set e [ramp $t $en_rise $arm_fall]
            set current [expr {$current + $i_armed * $a + $i_burst * $e}]
            set arm [expr {$arm + 1.2 * $a}]
            set en  [expr {$en + 1.2 * $e}]
        }
        puts $fh [format "%.6e %.9e %.4f %.4f" $t $current $en $arm]
    }
    close $fh
}

# Armed figures of a record from t0, or the error message
proc armed_of {path t0} {
    set columns [wave::read $path 4]
    lassign $columns time i_vdda en arm
    return [model::armed_energy $time $i_vdda $en $arm 1.2 1.2 [expr {1.2 * 25e-6}] $t0]
}

proc within {got want share} {
    return [expr {abs($got - $want) <= $share * abs($want)}]
}

# A record's armed figures against wanted ones, each within share
proc expect_armed {name path t0 wanted share} {
    if {[catch {armed_of $path $t0} figures]} {
        verdict $name 0 $figures
        return
    }
    set ok 1
    dict for {key want} $wanted {
        set ok [expr {$ok && [within [dict get $figures $key] $want $share]}]
    }
    verdict $name $ok $figures
}

# 25 uA floor, 200 uA armed, 3 mA burst: 0.27 mW armed, 680 pJ in the
# window above the floor, 600 pJ in the burst; twice the armed current
# leaves the burst where it was
set path [file join $out armed_good.txt]
write_armed $path 25e-6 {{130e-9 200e-6 3e-3}}
expect_armed "armed: one window" $path 100e-9 \
    {p_armed 0.27e-3 e_window 680e-12 e_burst 600e-12 arm_rise 130.25e-9 en_rise 296.92e-9} 0.002
set path [file join $out armed_double.txt]
write_armed $path 25e-6 {{130e-9 400e-6 3e-3}}
expect_armed "armed: twice the armed current" $path 100e-9 \
    {p_armed 0.51e-3 e_window 760e-12 e_burst 600e-12} 0.002

# two windows of unequal bursts, in both orders: each is read where it lies
foreach order {{3e-3 1.5e-3} {1.5e-3 3e-3}} {
    lassign $order first second
    set path [file join $out armed_two.txt]
    write_armed $path 25e-6 [list [list 130e-9 200e-6 $first] [list 700e-9 200e-6 $second]]
    set ok [expr {![catch {armed_of $path 100e-9} one] + ![catch {armed_of $path 600e-9} two] == 2}]
    if {$ok} {
        set ok [expr {[within [dict get $one e_burst] [expr {1.2 * $first / 6e6}] 0.005]
                      && [within [dict get $two e_burst] [expr {1.2 * $second / 6e6}] 0.005]}]
    }
    verdict "armed: two windows, bursts of $first then $second A" $ok "first $one, second $two"
}

# arm with the enable, or arm rising after it, is refused
set path [file join $out armed_late.txt]
write_armed $path 25e-6 {{130e-9 200e-6 3e-3}} 0.0
verdict "armed: arm rises with the enable" [catch {armed_of $path 100e-9}] "no error"
set path [file join $out armed_swapped.txt]
write_armed $path 25e-6 {{130e-9 200e-6 3e-3}}
set columns [wave::read $path 4]
lassign $columns time i_vdda en arm
verdict "armed: arm and enable swapped" \
    [catch {model::armed_energy $time $i_vdda $arm $en 1.2 1.2 30e-6 100e-9}] "no error"

# a floor above the armed power, no window, and missing or garbled records
set path [file join $out armed_good.txt]
set columns [wave::read $path 4]
lassign $columns time i_vdda en arm
verdict "armed: floor above the armed power" \
    [catch {model::armed_energy $time $i_vdda $en $arm 1.2 1.2 0.3e-3 100e-9}] "no error"
verdict "armed: no window after t0" [catch {armed_of $path 600e-9}] "no error"
verdict "armed: a missing record" [catch {armed_of [file join $out none.txt] 100e-9}] "no error"
set path [file join $out armed_garbled.txt]
set fh [open [file join $out armed_good.txt]]
set text [read $fh]
close $fh
set fh [open $path w]
puts -nonewline $fh [string map {"e-07 " "e-07x "} $text]
close $fh
verdict "armed: a garbled record" [catch {armed_of $path 100e-9}] "no error"
verdict "characterise: a missing wake record" \
    [catch {model::characterise [file join $out none.txt] $path 1.2 1.2}] "no error"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
