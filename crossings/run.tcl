# ----------------------------------------------------------------------
# run.tcl  block benches at the crossings, table for doc/
# ----------------------------------------------------------------------
# Usage: tclsh crossings/run.tcl OUT.md [JOBS]
# Runs from the project root. Every signoff sim must finish and print
# every bench at its crossing, or the script stops with an error.

# name, corner whose rows it holds, conditions (crossings/corners.toml)
set crossings {
    slow_hot      slow_cold "ss, 1.08 V, 85 C, wcs passives"
    fast_cold     fast_hot  "ff, 1.32 V, -20 C, bcs passives"
    fast_hot_lowv fast_hot  "ff, 1.08 V, 85 C, bcs passives"
    slow_bcs      slow_cold "ss, 1.08 V, -20 C, bcs passives"
    fast_wcs      fast_hot  "ff, 1.32 V, 85 C, wcs passives"
}

# block, bench
set benches {
    serpa_ls     ls
    serpa_buf    buf_loop
    serpa_predrv buf_start
    serpa_pa     weights
    serpa_pa     pulse
    serpa_match  match
}

# ---- rows, their about text and the corners they are set at ---------------
proc read_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set file [open $path]
        set name ""
        set inspec 0
        while {[gets $file line] >= 0} {
            if {[regexp {^\s*\[\[?([a-z_.]+)\]\]?} $line -> table]} {
                if {$inspec && $name eq ""} { error "rows: a spec in $path has no name" }
                set inspec [expr {$table eq "spec"}]
                set name ""
                continue
            }
            if {!$inspec} continue
            if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                dict set rows $name corners all
                dict set rows $name about ""
            } elseif {[regexp {^\s*(corners|about)\s*=\s*(.*)$} $line -> key text]} {
                if {$name eq ""} { error "rows: $key before name in $path" }
                if {$key eq "corners"} {
                    if {![regexp {^\[(.*)\]} $text -> text]} { error "rows: corners of $name: $text" }
                    set text [string trim [regsub -all {[", ]+} $text " "]]
                } else {
                    if {![regexp {^"(.*)"} $text -> text]} { error "rows: about of $name: $text" }
                }
                dict set rows $name $key $text
            }
        }
        close $file
        if {$inspec && $name eq ""} { error "rows: a spec in $path has no name" }
    }
    if {[dict size $rows] == 0} { error "rows: none found in $paths" }
    return $rows
}

proc applies {rows row corner} {
    if {![dict exists $rows $row]} { error "rows: $row is not in the configuration" }
    set corners [dict get $rows $row corners]
    return [expr {$corners eq "all" || $corner in $corners}]
}

# ---- one crossing: figures, and each row's value, limit and status -------
proc run_crossing {name jobs names rows} {
    set out build/crossings/$name
    set command [list signoff sim crossings/corners.toml {*}$names --corner $name --samples 0 -j $jobs --out $out]
    # signoff sim exits 1 where a row misses; anything else, or a run
    # that did not reach its closing line, is a failure
    if {[catch {exec {*}$command 2>@1} log options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || $code != 1} {
            error "crossing $name: signoff sim failed\n$log"
        }
    }
    if {![string match "*Not a sign-off.*" $log]} { error "crossing $name: signoff sim did not finish\n$log" }

    # bench lines: "BENCH CORNER [AT]: name=value, ..."
    set figures [dict create]
    foreach line [split $log "\n"] {
        if {[regexp {^(\w+) [^:]*: (.*)$} $line -> bench values] && $bench in $names} {
            foreach pair [split $values ","] {
                if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> key value]} {
                    error "crossing $name: unparsed figure '$pair' in: $line"
                }
                dict set figures $bench $key $value
            }
        }
    }
    foreach bench $names {
        if {![dict exists $figures $bench]} { error "crossing $name: bench $bench printed nothing\n$log" }
    }

    # table.md rows are named by their about text
    set status [dict create]
    set file [open $out/spec/table.md]
    while {[gets $file line] >= 0} {
        set cells [lrange [split $line "|"] 1 end-1]
        if {[llength $cells] != 8} continue
        set cells [lmap cell $cells { string trim $cell }]
        dict set status [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 2] [lindex $cells 3] [lindex $cells 7]]
    }
    close $file

    set judged {}
    dict for {row entry} $rows {
        set about [dict get $entry about]
        if {![dict exists $status $about]} continue
        lassign [dict get $status $about] limit worst unit verdict
        if {![string match "met*" $verdict] && ![string match "missed*" $verdict]} {
            error "crossing $name: row $row has status '$verdict'"
        }
        lappend judged [list $row $worst $unit $limit $verdict]
    }
    if {[llength $judged] == 0} { error "crossing $name: no row was judged" }
    return [list $command $figures $judged]
}

# ---- main ---------------------------------------------------------------
lassign $argv target jobs
if {$target eq ""} { error "usage: tclsh crossings/run.tcl OUT.md \[JOBS\]" }
if {$jobs eq ""} { set jobs 2 }

set rows   [read_rows {signoff/serpa.toml signoff/serpa.limits.toml}]
set names  [lsort -unique [lmap {block bench} $benches { set bench }]]
set commit [string trim [exec git rev-parse --short HEAD]]
set dirty  [expr {[string trim [exec git status --porcelain --untracked-files=no]] ne "" ? " with uncommitted changes" : ""}]
set date   [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

set figure_lines {}
set row_lines {}
set misses 0
foreach {name held words} $crossings {
    puts stderr "crossing $name"
    lassign [run_crossing $name $jobs $names $rows] command figures judged
    foreach {block bench} $benches {
        set shown {}
        dict for {key value} [dict get $figures $bench] { lappend shown "$key $value" }
        lappend figure_lines "| $name | $block | $bench | [join $shown {, }] |"
    }
    foreach entry $judged {
        lassign $entry row worst unit limit verdict
        if {![applies $rows $row $held]} continue
        set status [expr {[string match "met*" $verdict] ? "met" : "missed"}]
        if {$status eq "missed"} { incr misses }
        lappend row_lines "| $name | $row | $worst $unit | $limit | $status |"
    }
}

# ---- table --------------------------------------------------------------
set out [open $target w]
puts $out "# Serpa: block benches at the crossings"
puts $out ""
puts $out "This file is generated by crossings/run.tcl (make crossings); edit that script, not this file."
puts $out "It was written on $date from commit $commit$dirty, by `signoff sim` of each bench at each"
puts $out "crossing below (section 3 gives the command)."
puts $out ""
puts $out "## 1. Crossings"
puts $out ""
puts $out "Each crossing holds the rows of the corner named beside it, since it lies beyond that corner."
puts $out ""
puts $out "| Crossing | Conditions | Rows of |"
puts $out "|---|---|---|"
foreach {name held words} $crossings {
    puts $out "| $name | $words | $held |"
}
puts $out ""
puts $out "## 2. Rows"
puts $out ""
puts $out "The rows below are judged at each crossing; $misses of them missed."
puts $out ""
puts $out "| Crossing | Row | Figure | Limit | Status |"
puts $out "|---|---|---|---|---|"
foreach line $row_lines { puts $out $line }
puts $out ""
puts $out "## 3. Figures"
puts $out ""
puts $out "Every figure that each bench printed is listed below, from"
puts $out "`signoff sim crossings/corners.toml BENCH ... --corner CROSSING --samples 0`, one run a crossing
without mismatch."
puts $out ""
puts $out "| Crossing | Block | Bench | Figures |"
puts $out "|---|---|---|---|"
foreach line $figure_lines { puts $out $line }
close $out
puts "crossings: $misses row misses, table in $target"
