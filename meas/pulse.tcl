# ----------------------------------------------------------------------
# pulse.tcl  pulse output power and drain efficiency
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Amplitude of the k-th carrier harmonic over whole cycles t0 to t1
proc pulse_harmonic {time values t0 t1 k} {
    set w [expr {2.0 * acos(-1) * $k * $wave::f_carrier}]
    set in_phase {}
    set quadrature {}
    foreach t $time v $values {
        lappend in_phase   [expr {$v * cos($w * $t)}]
        lappend quadrature [expr {$v * sin($w * $t)}]
    }
    set a [expr {2.0 * [wave::mean $time $in_phase $t0 $t1]}]
    set b [expr {2.0 * [wave::mean $time $quadrature $t0 $t1]}]
    return [expr {hypot($a, $b)}]
}

proc pulse_figures {path vdda} {
    lassign [wave::read $path 4] time rfout i_coil i_vdda

    set envelope  [wave::envelope $time $rfout]
    set reference [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    set pulses    [wave::pulses $envelope $reference]
    if {[llength $pulses] != 1} {
        error "pulse: expected one pulse, found [llength $pulses]"
    }
    lassign [lindex $pulses 0] t_rise t_fall

    lassign [wave::settled_window $t_rise $t_fall] t0 t1

    set p_out  [wave::mean_power $time $rfout $t0 $t1]
    set p_coil [expr {$vdda * [wave::mean $time $i_coil $t0 $t1]}]
    if {$p_coil <= 0} {
        error "pulse: coil current is not positive in the pulse"
    }
    set p_vdda [expr {$vdda * [wave::mean $time $i_vdda $t0 $t1]}]

    # harmonics at RFOUT against the carrier
    set h1 [pulse_harmonic $time $rfout $t0 $t1 1]
    if {$h1 <= 0} {
        error "pulse: no carrier in the settled pulse"
    }
    set harmonics {}
    foreach k {2 3} {
        set hk [expr {max([pulse_harmonic $time $rfout $t0 $t1 $k], 1e-9 * $h1)}]
        lappend harmonics h${k}_dbc [expr {20.0 * log10($hk / $h1)}]
    }

    return [dict create \
        pout_dbm      [wave::dbm $p_out] \
        drain_eff_pct [expr {100.0 * $p_out / $p_coil}] \
        p_vdda_mw     [expr {1e3 * $p_vdda}] \
        width_ns      [expr {1e9 * ($t_fall - $t_rise)}] \
        {*}$harmonics]
}

if {[info exists argv0] && [file tail $argv0] eq "pulse.tcl"} {
    set figures [pulse_figures [wave::run_file pulse.txt] [wave::env_number SIGNOFF_VDD]]
    dict for {name value} $figures { wave::print $name $value }
}
