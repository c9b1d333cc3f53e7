# ----------------------------------------------------------------------
# plots.tcl  datasheet plots from the benches and the model
# ----------------------------------------------------------------------
# Usage: tclsh plots/plots.tcl [JOBS]
# Runs from the project root, after make cosim layout. Waveforms stay in
# build/plots; the PNGs go to doc/. Any failed run or missing figure
# stops it with a non-zero exit.
source [file join [file dirname [info script]] stamp.tcl]
source [file join [file dirname [info script]] .. meas steps.tcl]
source [file join [file dirname [info script]] .. meas pulse.tcl]
source [file join [file dirname [info script]] .. meas avgpwr.tcl]

set jobs [expr {$argc > 0 ? [lindex $argv 0] : 2}]
set work build/plots

# corner, logic supply
set corners {
    tt        1.2
    slow_cold 1.08
    fast_hot  1.32
}

# ---- bench runs, at most JOBS at once -------------------------------------
proc finished {channel run} {
    global running failed
    lassign $run bench - corner weight
    set name "$bench at $corner"
    read $channel
    fconfigure $channel -blocking 1
    # signoff sim exits 1 where a row misses, which still leaves a waveform
    if {[catch {close $channel} message options]} {
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS" || $code != 1} {
            lappend failed "$name: $message"
        }
    }
    incr running -$weight
}

# The model bench runs its two decks side by side, so it counts as two
# jobs, or as every job where fewer are given
proc run_benches {runs jobs} {
    global running failed work
    set running 0
    set failed {}
    foreach {bench corner} $runs {
        set weight [expr {$bench eq "model" ? min(2, $jobs) : 1}]
        while {$running + $weight > $jobs} { vwait running }
        set out $work/$bench-$corner
        file delete -force $out
        set command [list signoff sim signoff/serpa.toml $bench --corner $corner \
                         --samples 0 -j 1 --out $out]
        set channel [open "|$command 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list apply {{channel run} {
            if {[eof $channel]} { finished $channel $run } else { read $channel }
        }} $channel [list $bench at $corner $weight]]
        incr running $weight
    }
    while {$running > 0} { vwait running }
    if {[llength $failed] > 0} {
        error "plots: signoff sim failed\n[join $failed \n]"
    }
}

proc run_folder {bench corner} {
    global work
    return [file join $work $bench-$corner spec $bench $corner]
}

proc waveform {bench corner} {
    return [file join [run_folder $bench $corner] $bench.txt]
}

# ---- code powers, as steps.tcl takes them -----------------------------------
proc code_powers {path vddd} {
    set powers [steps_powers $path $vddd]
    set figures [steps_figures $path $vddd]
    return [list $powers $figures]
}

# ---- model runs ---------------------------------------------------------------
# Names and numbers of a file of 'name value' or 'name = value' lines
proc read_numbers {path} {
    if {![file exists $path]} {
        error "plots: no file $path"
    }
    set fh [open $path r]
    set numbers [dict create]
    foreach line [split [read $fh] \n] {
        if {[regexp {^(\w+)\s+(?:=\s+)?(\S+)$} $line -> name value]
            && [string is double -strict $value]} {
            dict set numbers $name $value
        }
    }
    close $fh
    return $numbers
}

proc need {numbers names where} {
    set values {}
    foreach name $names {
        if {![dict exists $numbers $name]} {
            error "plots: $where holds no $name"
        }
        lappend values [dict get $numbers $name]
    }
    return $values
}

# Supply energy of one code-15 one: its burst above the armed power, and
# two armed REF periods above the floor
proc energy_per_one {par} {
    lassign [need [read_numbers $par] {p_idle_w p_armed_w e_code15_j} $par] p_idle p_armed e_burst
    return [expr {2.0 / 6e6 * ($p_armed - $p_idle) + $e_burst}]
}

# The model's figures, its spectrum table and its parameter file from
# one model run: {par figures lines}, lines a list of MHz and dBm
proc model_run {corner} {
    set dir [run_folder model $corner]
    set log [file join $dir command.log]
    set figures [read_numbers $log]
    need $figures {p_ratio p_avg_3mbps_mw p_avg_0p3mbps_mw chan_share_pct} \
        "the model run at $corner"
    set fh [open $log r]
    set lines {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^\s+([0-9.]+)\s+(-?[0-9.]+)\s+(yes|no)$} $line -> f p]} {
            lappend lines $f $p
        }
    }
    close $fh
    if {[llength $lines] != 34} {
        error "plots: the model run at $corner printed [expr {[llength $lines] / 2}]\
               spectrum lines, not 17"
    }
    set par [file join $dir serpa_model.par]
    set e_one [energy_per_one $par]
    set p_idle [lindex [need [read_numbers $par] {p_idle_w} $par] 0]
    if {$p_idle <= 0 || $e_one <= 0} {
        error "plots: $par gives a floor of $p_idle W and $e_one J a one"
    }
    return [list $par $figures $lines]
}

# Supply power in mW of the model with one corner's parameters, 1010 at
# code 15, for M = 2 to 20 (plots/rate_tb.sv): a dict of M and mW
proc model_rates {par} {
    global work
    set vvp [file join $work rate_tb.vvp]
    if {![file exists $vvp]} {
        set sources {rtl/serpa_rz.sv rtl/serpa_model.sv benches/serpa_src.sv
                     model/serpa_meter.sv plots/rate_tb.sv}
        if {[catch {exec iverilog -g2012 -Wall -o $vvp -s rate_tb {*}$sources 2>@1} message]} {
            error "plots: Icarus build failed: $message"
        }
    }
    if {[catch {exec vvp -n $vvp +serpa_params=$par 2>@1} log options]
        && [dict get $options -errorcode] ne "NONE"} {
        error "plots: vvp failed: $log"
    }
    set rates [dict create]
    foreach line [split $log \n] {
        if {[regexp {^rate (\d+) (\S+)$} $line -> m p]} {
            dict set rates $m $p
        }
    }
    for {set m 2} {$m <= 20} {incr m} {
        if {![dict exists $rates $m] || ![string is double -strict [dict get $rates $m]]} {
            error "plots: rate_tb printed no power at M = $m: $log"
        }
    }
    return $rates
}

# Relative difference, for the model's own figures against rate_tb's
proc differs {a b tolerance} {
    expr {abs($a - $b) > $tolerance * max(abs($a), abs($b))}
}

# ---- gnuplot ----------------------------------------------------------------
proc gnuplot {script} {
    exec gnuplot << $script
}

proc stamp_plots {view} {
    return [stamp "make plots" $view]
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
foreach {corner vddd} $corners { lappend runs model $corner }
foreach {corner vddd} $corners { lappend runs steps $corner }
lappend runs pulse tt avgpwr tt
run_benches $runs $jobs

# output power against code
set plot_lines {}
foreach {corner vddd} $corners {
    lassign [code_powers [waveform steps $corner] $vddd] powers figures
    set data [open $work/steps-$corner.dat w]
    foreach power $powers code [lsearch -all $powers *] { puts $data "[expr {$code + 1}] $power" }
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
    set label 1 '[stamp_plots {extracted serpa_pa}]' at screen 0.99,0.03 right font ',7'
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
    set label 1 '[stamp_plots {extracted serpa_pa}]' at screen 0.99,0.03 right font ',7'
    plot '$work/pulse-rf.dat' with lines lc rgb '#a0b8d8' title 'RFOUT', \
         '$work/pulse-envelope.dat' with lines lw 2 lc rgb '#c03020' title 'envelope (peak a carrier cycle)'
"

# average power against data rate, the model at each corner
set avgpwr [avgpwr_figures [waveform avgpwr tt] 1.2 1.2 4]
set p_transistors [dict get $avgpwr p_avg_mw]
set data [open $work/avgpwr-tt.dat w]
puts $data "3.0 $p_transistors"
close $data
set plot_lines {}
set spectrum {}
foreach {corner vddd} $corners {
    lassign [model_run $corner] par figures lines
    set rates [model_rates $par]
    set e_one [energy_per_one $par]
    set p_idle [lindex [need [read_numbers $par] {p_idle_w} $par] 0]

    # rate_tb must give the model bench's own figures, and every rate the
    # floor plus one pulse's energy for each one
    foreach {m name} {2 p_avg_3mbps_mw 20 p_avg_0p3mbps_mw} {
        if {[differs [dict get $rates $m] [dict get $figures $name] 1e-4]} {
            error "plots: rate_tb gives [dict get $rates $m] mW at M = $m,\
                   the model bench $name = [dict get $figures $name] at $corner"
        }
    }
    set data [open $work/rate-$corner.dat w]
    dict for {m p} $rates {
        set rate [expr {6.0 / $m}]
        set formula [expr {1e3 * ($p_idle + $e_one * 0.5e6 * $rate)}]
        if {[differs $p $formula 1e-3]} {
            error "plots: the model draws $p mW at M = $m, the floor and E_one give $formula mW"
        }
        puts $data "$rate $p"
    }
    close $data
    if {$corner eq "tt"} {
        set spectrum $lines
        set spectrum_share [dict get $figures chan_share_pct]
    }
    lappend plot_lines [format "'%s' with linespoints title '%s, model (ratio %.3f)'" \
                            $work/rate-$corner.dat $corner [dict get $figures p_ratio]]
    puts [format "model %-9s P_floor %.4f mW, E_one %.4f nJ, %.4f mW at 3 Mb/s,\
                  %.4f mW at 0.3 Mb/s, ratio %.4f, channel %.2f %%" $corner \
              [expr {1e3 * $p_idle}] [expr {1e9 * $e_one}] [dict get $rates 2] \
              [dict get $rates 20] [dict get $figures p_ratio] [dict get $figures chan_share_pct]]
}
puts [format "avgpwr tt: %.4f mW at 3 Mb/s, transistors" $p_transistors]
lappend plot_lines [format "'%s' with points pt 7 ps 1.5 lc rgb 'black' title 'tt, transistors (%.2f mW)'" \
                        $work/avgpwr-tt.dat $p_transistors]
gnuplot "$style
    set output 'doc/plot_power_rate.png'
    set title 'Average VDDA power against data rate, data 1010, code 15'
    set xlabel 'Data rate, 6 MHz / M (Mb/s)'
    set ylabel 'Average VDDA power (mW)'
    set logscale x
    set xrange \[0.28:3.2\]
    set xtics (0.3, 0.5, 1, 2, 3)
    set label 1 '[stamp_plots {serpa_model per corner, black point extracted serpa_pa}]' at screen 0.99,0.03 right font ',7'
    plot [join $plot_lines ", "]
"

# the model's 3 Mb/s spectrum against the channel, tt
set floor -50.0
set data [open $work/spectrum-tt.dat w]
foreach {f p} $spectrum { puts $data "$f [expr {max($p, $floor)}]" }
close $data
gnuplot "$style
    set output 'doc/plot_spectrum.png'
    set title 'Model spectrum at RFOUT, 3 Mb/s 1010, code 15, tt (serpa_model, not transistors)'
    set xlabel 'Frequency (MHz)'
    set ylabel 'Line power (dBm)'
    set xrange \[908.5:935.5\]
    set yrange \[$floor:0\]
    set key at graph 0.5, graph 0.04 center bottom box opaque
    set object 1 rect from 916, graph 0 to 928, graph 1 fc rgb '#dde8f4' fs solid 1.0 noborder behind
    set label 2 'channel 916-928 MHz' at 922, -3 center
    set label 1 '[stamp_plots {serpa_model, tt characterisation}]' at screen 0.99,0.03 right font ',7'
    plot '$work/spectrum-tt.dat' using 1:($floor):(0):(\$2 - $floor) with vectors nohead lw 2 \
         lc rgb '#c03020' title [format "'lines 1.5 MHz apart, %.1f %% of the power in the channel'" $spectrum_share]
"
puts "plots: doc/plot_power_code.png doc/plot_pulse.png doc/plot_power_rate.png doc/plot_spectrum.png"
