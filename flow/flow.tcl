# ----------------------------------------------------------------------
# flow.tcl  ORFS run of serpa_rz, routing and slack figures
# ----------------------------------------------------------------------
# From the project root; works in $SIGNOFF_DIR/orfs, else build/flow.
# Exits non-zero, printing no figure, when a step fails or a report is
# missing or unreadable.

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_report {path} {
    if {![file isfile $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# a count from an ORFS metrics file, where a later entry wins
proc metric {text key} {
    set found [regexp -all -inline "\"$key\": (-?\\d+)\[,\n\]" $text]
    if {![llength $found]} { fail "no $key in the route metrics" }
    return [lindex $found end]
}

# ---- run ---------------------------------------------------------------
if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {[info exists env(SIGNOFF_DIR)]
                                ? [file join $env(SIGNOFF_DIR) orfs] : "build/flow"}]]
file delete -force $work
file mkdir $work

set log [file join $work make.log]
if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=$root/flow/config.mk \
                WORK_HOME=$work NUM_CORES=2 finish >& $log}]} {
    set channel [open $log]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    fail "ORFS stopped, $log ends:\n[join [lrange $lines end-15 end] \n]"
}
set design ihp-sg13g2/serpa_rz/base

# ---- routing -------------------------------------------------------------
# Violations left by the detailed router and nets that break the antenna rule
set route [read_report [file join $work logs $design 5_2_route.json]]
set violations [expr {[metric $route detailedroute__route__drc_errors] +
                      [metric $route detailedroute__antenna__violating__nets]}]

# ---- slack ---------------------------------------------------------------
# Worst of setup and hold at each corner, from extracted parasitics
set text [read_report [file join $work reports $design corner_slack.rpt]]
foreach corner {slow fast} {
    set worst {}
    foreach check {setup hold} {
        if {![regexp -line "^$corner $check +(\\S+)$" $text -> slack] ||
            ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no $check slack at the $corner corner in corner_slack.rpt"
        }
        lappend worst $slack
    }
    set slack_$corner [tcl::mathfunc::min {*}$worst]
}

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.4f" $slack_slow]
puts [format "slack_fast_ns = %.4f" $slack_fast]
