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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
