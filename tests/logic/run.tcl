# ------------------------------------------------------------------
# run.tcl  Icarus runner for the logic's directed tests
# ------------------------------------------------------------------
# From the project root: tclsh tests/logic/run.tcl [build folder]
# Each tests/logic/tb_*.sv prints 'TEST name PASS|FAIL'; a bench that
# fails to build or prints no TEST line counts as one failure.

set out     [expr {$argc > 0 ? [lindex $argv 0] : "build/logic"}]
set sources {rtl/serpa_rz.sv benches/serpa_src.sv}
set passed  0
set failed  0
file mkdir $out

foreach bench [lsort [glob -nocomplain tests/logic/tb_*.sv]] {
    set top [file rootname [file tail $bench]]
    set vvp [file join $out $top.vvp]
    if {[catch {exec iverilog -g2012 -Wall -o $vvp -s $top {*}$sources $bench 2>@1} msg]} {
        puts "TEST $top FAIL  (build: [string trim $msg])"
        incr failed
        continue
    }
    catch {exec vvp -n $vvp 2>@1} log
    set seen 0
    foreach line [split $log \n] {
        if {[regexp {^TEST (\S+) (PASS|FAIL)} $line -> name verdict]} {
            puts $line
            incr seen
            if {$verdict eq "PASS"} { incr passed } else { incr failed }
        } elseif {[regexp {^\s+miss} $line]} {
            puts $line
        }
    }
    if {!$seen} {
        puts "TEST $top FAIL  (no result: [string range [string trim $log] 0 300])"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
