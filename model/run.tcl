# ----------------------------------------------------------------------
# run.tcl  model characterisation and agreement at one corner
# ----------------------------------------------------------------------
# From the project's root, as signoff's command bench model. Every step
# raises an error on a failed simulation or a missing number, and the
# script then exits non-zero without printing a figure.
set root [pwd]
source [file join $root meas wave.tcl]
source [file join $root model measure.tcl]

# ---- simulation ------------------------------------------------------

# Copy a deck into the run folder with signoff's header and cells
proc model_deck {root dir name} {
    set fh [open [file join $root model $name.sp] r]
    set text [read $fh]
    close $fh
    set header  [model_env_path SIGNOFF_HEADER]
    set netlist [model_env_path SIGNOFF_NETLIST]
    set text [string map [list \
        ".include SIGNOFF_HEADER"  ".include $header" \
        ".include SIGNOFF_NETLIST" ".include $netlist"] $text]
    set fh [open [file join $dir $name.sp] w]
    puts -nonewline $fh $text
    close $fh
}

proc model_env_path {name} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        error "model: $name names no file"
    }
    return [file normalize $::env($name)]
}

# One thread a run, the kit's compiled models, and the project's root
# for the decks' relative includes
proc model_spiceinit {root dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    puts $fh "set norefvalue"
    puts $fh "set numdgt=10"
    foreach model {mosvar psp103 psp103_nqs r3_cmc} {
        puts $fh "osdi [file join $osdi $model.osdi]"
    }
    puts $fh "setcs sourcepath = ( \$sourcepath '$root' )"
    close $fh
}

# Run decks side by side, at most two at once; a deck fails on a
# non-zero exit, an error line in its log or a missing waveform
proc model_simulate {dir names} {
    set here [pwd]
    cd $dir
    set running {}
    foreach name $names {
        lappend running $name [open "|ngspice -b $name.sp 2>@1" r]
    }
    set failures {}
    foreach {name channel} $running {
        set log [read $channel]
        set status [catch {close $channel} message]
        set fh [open $name.log w]
        puts -nonewline $fh $log
        close $fh
        if {$status} {
            lappend failures "$name: ngspice failed: $message"
        } elseif {[regexp -line {^(Error|.*[Ee]rror:|.*timestep too small).*$} $log line]} {
            lappend failures "$name: $line"
        }
    }
    cd $here
    if {[llength $failures]} {
        error "model: [join $failures {; }]"
    }
}

# ---- model in Icarus -----------------------------------------------------

# Figures and the spectrum table from model/model_tb.sv with the
# parameter file: {figures table}
proc model_icarus {root dir params} {
    set vvp [file join $dir model_tb.vvp]
    set sources {}
    foreach source {rtl/serpa_rz.sv rtl/serpa_model.sv benches/serpa_src.sv model/serpa_meter.sv
                    model/model_tb.sv} {
        lappend sources [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -Wall -o $vvp -s model_tb {*}$sources 2>@1} message]} {
        error "model: Icarus build failed: $message"
    }
    if {[catch {exec vvp -n $vvp +serpa_params=$params 2>@1} log options]
        && [dict get $options -errorcode] ne "NONE"} {
        error "model: vvp failed: $log"
    }
    set fh [open [file join $dir model_tb.log] w]
    puts -nonewline $fh $log
    close $fh

    set figures [dict create]
    set table {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model: model_tb printed $name = '$value'"
            }
            dict set figures $name $value
        } elseif {[regexp {^(model spectrum|  )} $line]} {
            lappend table $line
        }
    }
    if {![dict exists $figures errors] || [dict get $figures errors] != 0} {
        error "model: model_tb reports errors: $log"
    }
    foreach name {p_code1_dbm p_code8_dbm p_code15_dbm p_avg_3mbps_mw p_avg_0p3mbps_mw
                  chan_share_pct} {
        if {![dict exists $figures $name]} {
            error "model: model_tb printed no $name"
        }
    }
    return [list $figures $table]
}

# ---- main ---------------------------------------------------------------

proc model_main {root} {
    set dir    [model_env_path SIGNOFF_DIR]
    set vdda   [wave::env_number SIGNOFF_VDD]
    set vddd   [wave::env_number SIGNOFF_VDDD]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]

    # transistors: characterisation and the separate 3 Mb/s stream
    model_spiceinit $root $dir
    foreach deck {char stream} {
        model_deck $root $dir $deck
    }
    model_simulate $dir {char stream}
    set params [model::characterise [file join $dir wake.txt] [file join $dir char.txt] \
                    $vdda $vddd]
    set path [file join $dir serpa_model.par]
    model::write_params $path $params $corner
    set transistors [model::stream_powers [file join $dir stream.txt] $vddd]
    if {[llength $transistors] != 3} {
        error "model: the stream holds [llength $transistors] pulses, not 3"
    }

    # the model with those parameters
    lassign [model_icarus $root $dir $path] figures table
    set p_fast [dict get $figures p_avg_3mbps_mw]
    set p_slow [dict get $figures p_avg_0p3mbps_mw]
    if {$p_fast <= 0 || $p_slow <= 0} {
        error "model: average power is not positive"
    }

    # figures, once every step has worked
    foreach line $table { puts $line }
    wave::print p_ratio [expr {$p_slow / $p_fast}]
    foreach code {1 8 15} tx $transistors {
        set model_dbm [dict get $figures p_code${code}_dbm]
        wave::print err_code${code}_db [expr {abs($model_dbm - $tx)}]
        wave::print p_code${code}_model_dbm $model_dbm
        wave::print p_code${code}_tx_dbm $tx
    }
    wave::print chan_share_pct [dict get $figures chan_share_pct]
    wave::print p_avg_3mbps_mw $p_fast
    wave::print p_avg_0p3mbps_mw $p_slow
    set p_idle  [dict get $params p_idle_w]
    set p_armed [dict get $params p_armed_w]
    set e_one   [expr {2.0 * $model::t_ref * ($p_armed - $p_idle) + [dict get $params e_code15_j]}]
    wave::print p_idle_mw   [expr {1e3 * $p_idle}]
    wave::print p_armed_mw  [expr {1e3 * $p_armed}]
    wave::print e_one_nj    [expr {1e9 * $e_one}]
    wave::print t_settle_ns [dict get $params t_settle_ns]
    wave::print t_rise_ns  [dict get $params t_rise_ns]
    wave::print t_fall_ns  [dict get $params t_fall_ns]
}

if {[info exists argv0] && [file tail $argv0] eq "run.tcl"} {
    if {[catch {model_main $root} message]} {
        puts stderr $message
        exit 1
    }
}
