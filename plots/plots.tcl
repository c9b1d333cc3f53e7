# ----------------------------------------------------------------------
# plots.tcl  datasheet plots from the steps and pulse benches
# ----------------------------------------------------------------------
# Usage: tclsh plots/plots.tcl [JOBS]
# Runs from the project root, after make cosim layout. Waveforms stay in
# build/plots; the PNGs go to doc/.
source [file join [file dirname [info script]] .. meas steps.tcl]
source [file join [file dirname [info script]] .. meas pulse.tcl]

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 2}]
set work build/plots

# corner, logic supply
set corners {
    tt        1.2
    slow_cold 1.08
    fast_hot  1.32
}

# ---- bench runs, at most JOBS at once -------------------------------------
proc finished {channel name} {
    global running failed
    read $channel
    fconfigure $channel -blocking 1
    # signoff sim exits 1 where a row misses, which still leaves a waveform
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || $code != 1} {
            lappend failed "$name: $message"
        }
    }
    incr running -1
}

proc run_benches {runs jobs} {
    global running failed work
    set running 0
    set failed {}
    foreach {bench corner} $runs {
        while {$running >= $jobs} { vwait running }
        set out $work/$bench-$corner
        file delete -force $out
        set command [list signoff sim signoff/serpa.toml $bench --corner $corner \
                         --samples 0 -j 1 --out $out]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list apply {{channel name} {
            if {[eof $channel]} { finished $channel $name } else { read $channel }
        }} $channel "$bench at $corner"]
        incr running
    }
    while {$running > 0} { vwait running }
    if {[llength $failed] > 0} {
        error "plots: signoff sim failed\n[join $failed \n]"
    }
}

proc waveform {bench corner} {
    global work
    return [file join $work $bench-$corner spec $bench $corner $bench.txt]
}

# ---- code powers, the settled part of each code as steps.tcl takes it -----
proc code_powers {path vddd} {
    lassign [wave::read $path 6] time rfout b3 b2 b1 b0
    set codes [steps_codes $b3 $b2 $b1 $b0 [expr {0.5 * $vddd}]]
    set window [expr {floor(50e-9 * $wave::f_carrier) / $wave::f_carrier}]
    set powers [dict create]
    foreach segment [steps_segments $time $codes] {
        lassign $segment code t_start t_end
        if {$code >= 1 && $t_end - $t_start >= 80e-9} {
            dict set powers $code [wave::dbm [wave::mean_power $time $rfout \
                                               [expr {$t_end - $window}] $t_end]]
        }
    }

    # the bench's own figures must agree, or this is not its measurement
    set figures [steps_figures $path $vddd]
    foreach code {1 8 15} {
        set own [dict get $figures p_code${code}_dbm]
        if {abs([dict get $powers $code] - $own) > 1e-6} {
            error "plots: code $code reads [dict get $powers $code] dBm, steps.tcl $own dBm"
        }
    }
    return [list $powers $figures]
}

# ---- gnuplot ----------------------------------------------------------------
proc gnuplot {script} {
    exec gnuplot << $script
}

proc stamp {} {
    set commit [exec git rev-parse --short HEAD]
    set sources {spice rtl benches meas layout signoff/serpa.toml signoff/serpa.limits.toml}
    if {[exec git status --porcelain -- {*}$sources] ne ""} {
        append commit "+changes"
    }
    return "make plots, commit $commit, extracted serpa_pa"
}

set style {
    set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
    set grid lc rgb "#d0d0d0"
    set key top left box opaque
    set bmargin 5
}

# ---- run --------------------------------------------------------------------
file mkdir $work
set runs {}
foreach {corner vddd} $corners { lappend runs steps $corner }
lappend runs pulse tt
run_benches $runs $jobs

# output power against code
set plot_lines {}
foreach {corner vddd} $corners {
    lassign [code_powers [waveform steps $corner] $vddd] powers figures
    set data [open $work/steps-$corner.dat w]
    dict for {code power} $powers { puts $data "$code $power" }
    close $data
    lappend plot_lines "'$work/steps-$corner.dat' with linespoints title '$corner'"
    puts [format "steps %-9s code 1 %6.2f dBm, code 15 %5.2f dBm, least step %.2f dB at %d" \
              $corner [dict get $figures p_code1_dbm] [dict get $figures p_code15_dbm] \
              [dict get $figures min_step_db] [dict get $figures min_step_code]]
}
gnuplot "$style
    set output 'doc/plot_power_code.png'
    set title 'Output power against code, continuous enable, 50 ohm'
    set xlabel 'CODE'
    set ylabel 'Output power (dBm)'
    set xrange \[0.5:15.5\]
    set xtics 1
    set label 1 '[stamp]' at screen 0.99,0.03 right font ',7'
    plot [join $plot_lines ", "]
"

# one code-15 pulse and its envelope
lassign [wave::read [waveform pulse tt] 4] time rfout
set figures [pulse_figures [waveform pulse tt] 1.2]
set data [open $work/pulse-rf.dat w]
foreach t $time v $rfout { puts $data "[expr {1e9 * $t}] $v" }
close $data
set data [open $work/pulse-envelope.dat w]
foreach point [wave::envelope $time $rfout] {
    lassign $point t v
    puts $data "[expr {1e9 * $t}] $v"
}
close $data
puts [format "pulse tt: %.2f dBm, %.2f ns wide" [dict get $figures pout_dbm] [dict get $figures width_ns]]
gnuplot "$style
    set output 'doc/plot_pulse.png'
    set title 'One code-15 pulse at tt, RFOUT into 50 ohm'
    set xlabel 'Time (ns)'
    set ylabel 'RFOUT (V)'
    set xrange \[50:310\]
    set yrange \[-0.5:0.75\]
    set key at graph 0.98, graph 0.97 right top
    set label 1 '[stamp]' at screen 0.99,0.03 right font ',7'
    plot '$work/pulse-rf.dat' with lines lc rgb '#a0b8d8' title 'RFOUT', \
         '$work/pulse-envelope.dat' with lines lw 2 lc rgb '#c03020' title 'envelope (peak a carrier cycle)'
"
puts "plots: doc/plot_power_code.png doc/plot_pulse.png"
