# ----------------------------------------------------------------------
# harness.tcl  test and refusal counters for the Tcl tests
# ----------------------------------------------------------------------
set passed 0
set failed 0

# A test passes when its body returns true
proc test {name body} {
    global passed failed
    if {[catch {uplevel 1 $body} result]} {
        puts "FAIL $name: $result"
        incr failed
    } elseif {$result} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name"
        incr failed
    }
}

# A test passes when its body raises an error that matches pattern
proc refuses {name pattern body} {
    global passed failed
    if {[catch {uplevel 1 $body} result] && [string match $pattern $result]} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name: no error matching '$pattern' ($result)"
        incr failed
    }
}
