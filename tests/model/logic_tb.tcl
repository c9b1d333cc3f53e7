# ------------------------------------------------------------------
# logic_tb.tcl  prints failures from tests/model/logic_tb.sv
# ------------------------------------------------------------------
# From the project root; builds in $SIGNOFF_DIR, else build/logic.
# The parameter file is the fixed one in tests/cases/model, not a
# characterisation's. Exits non-zero when Icarus is missing, the build
# fails or the bench runs too few checks to count.

set out [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $out
set vvp [file join $out logic_tb.vvp]

if {[catch {exec iverilog -g2012 -Wall -o $vvp -s logic_tb \
                rtl/serpa_rz.sv rtl/serpa_model.sv model/serpa_meter.sv \
                tests/model/logic_tb.sv 2>@1} msg]} {
    puts stderr "logic_tb: build failed: $msg"
    exit 1
}
if {[catch {exec vvp -n $vvp +serpa_params=tests/cases/model/fixed.par \
                +cases=tests/cases/model/logic_tb.cases 2>@1} log opts]
    && [dict get $opts -errorcode] ne "NONE"} {
    puts stderr "logic_tb: vvp failed: $log"
    exit 1
}
set fh [open [file join $out logic_tb.log] w]
puts -nonewline $fh $log
close $fh

if {![regexp {(?n)^cases = (\d+)$} $log -> cases] || $cases < 3 ||
    ![regexp {(?n)^checks = (\d+)$} $log -> checks] || $checks < 100 ||
    ![regexp {(?n)^failures = (\d+)$} $log -> count]} {
    puts stderr "logic_tb: no count printed: $log"
    exit 1
}
foreach line [split $log \n] {
    if {[regexp {^(TEST |  miss)} $line]} { puts $line }
}
puts "failures = $count"
