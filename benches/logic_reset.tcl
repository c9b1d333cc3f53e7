# ------------------------------------------------------------------
# logic_reset.tcl  prints unknown_outputs from logic_reset.sv
# ------------------------------------------------------------------
# From the project root; builds in $SIGNOFF_DIR, else build/logic.
# Exits non-zero when Icarus is missing, the build fails or no count
# is printed.

set out [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/logic"}]
file mkdir $out
set vvp [file join $out logic_reset.vvp]

if {[catch {exec iverilog -g2012 -Wall -o $vvp -s logic_reset \
                rtl/serpa_rz.sv benches/logic_reset.sv 2>@1} msg]} {
    puts stderr "logic_reset: build failed: $msg"
    exit 1
}
if {[catch {exec vvp -n $vvp 2>@1} log opts] && [dict get $opts -errorcode] ne "NONE"} {
    puts stderr "logic_reset: vvp failed: $log"
    exit 1
}
if {![regexp {(?n)^edges = (\d+)$} $log -> edges] || $edges < 10 ||
    ![regexp {(?n)^unknown_outputs = (\d+)$} $log -> count]} {
    puts stderr "logic_reset: no count printed: $log"
    exit 1
}
puts "unknown_outputs = $count"
