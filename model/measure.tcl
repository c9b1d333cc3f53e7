# ----------------------------------------------------------------------
# measure.tcl  model parameters and transistor pulses from waveforms
# ----------------------------------------------------------------------
# Needs meas/wave.tcl. Every proc raises an error on a record it cannot
# measure.

namespace eval model {
    variable t_ref     [expr {1.0 / 6e6}]
    variable t_settle  700e-9        ;# end of char.sp's wake-up run
    variable t_idle    {25e-9 85e-9}  ;# arm low from 5 ns
    variable t_arm     85e-9         ;# search for the single armed window
    variable t_lead    40e-9         ;# buffer start-up after arm
    variable t_tail    30e-9         ;# burst and turn-off after arm falls
    variable t_steps   620e-9        ;# enable held
    variable order     {15 14 12 13 9 8 10 11 3 2 6 4 5 7 1}
    variable holds     {10 130e-9 6 150e-9 7 120e-9}
    variable t_hold    70e-9         ;# every other code
}

# Columns of a record between two times
proc model::slice {columns t0 t1} {
    set time [lindex $columns 0]
    set first [wave::index_at $time $t0]
    set last  [wave::index_at $time $t1]
    if {$last - $first < 10} {
        error "model: record holds too little between $t0 and $t1"
    }
    set result {}
    foreach column $columns {
        lappend result [lrange $column $first $last]
    }
    return $result
}

# The one pulse of a slice of rfout: {t_rise t_fall amplitude t0 t1 p_w},
# crossings at 50% of the settled amplitude, power over the settled part
proc model::pulse {time rfout} {
    set envelope  [wave::envelope $time $rfout]
    set reference [wave::envelope_max $envelope [lindex $time 0] [lindex $time end]]
    set pulses    [wave::pulses $envelope $reference]
    if {[llength $pulses] != 1} {
        error "model: expected one pulse, found [llength $pulses]"
    }
    lassign [lindex $pulses 0] t_rise t_fall amplitude
    lassign [wave::settled_window $t_rise $t_fall] t0 t1
    set power [wave::mean_power $time $rfout $t0 $t1]
    return [list $t_rise $t_fall $amplitude $t0 $t1 $power $envelope]
}

# 10-90% times of a pulse's envelope edges: {t_rise t_fall}
proc model::edges {envelope amplitude t_rise t_fall} {
    set times {}
    foreach share {0.1 0.9} {
        set found [dict create]
        foreach crossing [wave::crossings $envelope [expr {$share * $amplitude}]] {
            lassign $crossing direction t
            if {abs($t - ($direction eq "rise" ? $t_rise : $t_fall)) < 30e-9} {
                if {[dict exists $found $direction]} {
                    error "model: the envelope crosses $share of its amplitude twice on one edge"
                }
                dict set found $direction $t
            }
        }
        if {[dict size $found] != 2} {
            error "model: the pulse has no clean edge at $share of its amplitude"
        }
        lappend times $found
    }
    lassign $times low high
    return [list [expr {[dict get $high rise] - [dict get $low rise]}] \
                 [expr {[dict get $low fall] - [dict get $high fall]}]]
}

# The first logic edge of a column after t0
proc model::edge_after {time values threshold direction t0} {
    foreach t [wave::edges $time $values $threshold $direction] {
        if {$t > $t0} { return $t }
    }
    error "model: no $direction edge after $t0"
}

# The armed window of one burst after t0: {arm_rise en_rise en_fall
# arm_fall}. arm must rise one REF period before the enable and fall
# with it, as the logic drives them.
proc model::armed_window {time arm en threshold t0} {
    variable t_ref
    set arm_rise [edge_after $time $arm $threshold rise $t0]
    set en_rise  [edge_after $time $en  $threshold rise $t0]
    set en_fall  [edge_after $time $en  $threshold fall $en_rise]
    set arm_fall [edge_after $time $arm $threshold fall $arm_rise]
    set lead [expr {$en_rise - $arm_rise}]
    if {abs($lead - $t_ref) > 0.05 * $t_ref} {
        error "model: arm rises [format %.1f [expr {1e9 * $lead}]] ns before the enable,\
               not one REF period"
    }
    if {abs($arm_fall - $en_fall) > 0.05 * $t_ref} {
        error "model: arm falls [format %.1f [expr {1e9 * ($arm_fall - $en_fall)}]] ns after\
               the enable, not with it"
    }
    return [list $arm_rise $en_rise $en_fall $arm_fall]
}

# Supply power while armed with the enable still low: from the buffer's
# start-up to 5 ns before the enable
proc model::armed_power {time i_vdda vdda arm_rise en_rise} {
    variable t_lead
    set t0 [expr {$arm_rise + $t_lead}]
    set t1 [expr {$en_rise - 5e-9}]
    if {$t1 - $t0 < 50e-9} {
        error "model: the armed period before the enable is too short to measure"
    }
    return [expr {$vdda * [wave::mean $time $i_vdda $t0 $t1]}]
}

# Supply energy above the floor over [t0, t1]
proc model::window_energy {time i_vdda vdda p_floor t0 t1} {
    return [expr {($vdda * [wave::mean $time $i_vdda $t0 $t1] - $p_floor) * ($t1 - $t0)}]
}

# The first armed window after t0: a dict of its edges, the armed power,
# the whole window's energy above the floor and the burst's energy, which
# is what is left once the armed power is taken off over arm's time high
proc model::armed_energy {time i_vdda en arm vdda vddd p_idle t0} {
    variable t_tail
    lassign [armed_window $time $arm $en [expr {0.5 * $vddd}] $t0] \
        arm_rise en_rise en_fall arm_fall
    set p_armed [armed_power $time $i_vdda $vdda $arm_rise $en_rise]
    if {$p_armed <= $p_idle} {
        error "model: arm draws no power above the floor"
    }
    set e_window [window_energy $time $i_vdda $vdda $p_idle [expr {$arm_rise - 5e-9}] \
                      [expr {$arm_fall + $t_tail}]]
    set e_burst [expr {$e_window - ($p_armed - $p_idle) * ($arm_fall - $arm_rise)}]
    if {$e_burst <= 0} {
        error "model: the burst draws no energy above the armed power"
    }
    return [dict create arm_rise $arm_rise en_rise $en_rise en_fall $en_fall arm_fall $arm_fall \
                p_armed $p_armed e_window $e_window e_burst $e_burst]
}

# Parameters from char.sp's wake.txt and char.txt: a dict of the
# parameter file's names
proc model::characterise {wake_path path vdda vddd} {
    variable t_settle
    variable t_idle
    variable t_arm
    variable t_steps
    variable order
    variable holds
    variable t_hold
    set half [expr {0.5 * $vddd}]
    set params [dict create]

    # wake-up: arm's rise after PD release to the 8-leg line within 1%
    # of its settled value
    lassign [wave::read $wake_path 4] time pd arm line3
    set t_release [edge_after $time $pd $half fall 0]
    set t_arm_rise [edge_after $time $arm $half rise $t_release]
    set settled [wave::mean $time $line3 [expr {$t_settle - 20e-9}] $t_settle]
    if {$settled <= 0.1} {
        error "model: the 8-leg line does not rise after release ($settled V)"
    }
    set t_last {}
    foreach t $time v $line3 {
        if {abs($v - $settled) > 0.01 * $settled} { set t_last $t }
    }
    if {$t_last eq "" || $t_last > $t_settle - 30e-9} {
        error "model: the 8-leg line has not settled by the end of the wake-up run"
    }
    dict set params t_settle_ns [expr {1e9 * max(0.0, $t_last - $t_arm_rise)}]

    set columns [wave::read $path 9]
    lassign $columns time rfout i_vdda en arm b3 b2 b1 b0

    # floor, arm low
    lassign $t_idle t0 t1
    foreach t [list $t0 $t1] {
        if {[wave::value_at $time $arm $t] >= $half} {
            error "model: arm is high in the idle window"
        }
    }
    set p_idle [expr {$vdda * [wave::mean $time $i_vdda $t0 $t1]}]
    if {$p_idle <= 0} {
        error "model: idle supply power $p_idle W is not positive"
    }
    dict set params p_idle_w $p_idle

    # one armed window with a code-15 burst: powers, energies, edges, delays
    set armed [armed_energy $time $i_vdda $en $arm $vdda $vddd $p_idle $t_arm]
    set p_armed   [dict get $armed p_armed]
    set e_burst   [dict get $armed e_burst]
    set t_en_rise [dict get $armed en_rise]
    set t_en_fall [dict get $armed en_fall]
    dict set params p_armed_w $p_armed
    lassign [slice $columns [expr {$t_en_rise - 40e-9}] [expr {$t_en_fall + 40e-9}]] \
        p_time p_rfout
    lassign [pulse $p_time $p_rfout] t_rise t_fall amplitude - - p_pulse envelope
    lassign [edges $envelope $amplitude $t_rise $t_fall] t_10_90 t_90_10
    dict set params t_rise_ns [expr {1e9 * $t_10_90}]
    dict set params t_fall_ns [expr {1e9 * $t_90_10}]
    dict set params t_on_ns   [expr {1e9 * ($t_rise - $t_en_rise)}]
    dict set params t_off_ns  [expr {1e9 * ($t_fall - $t_en_fall)}]

    # codes 1 to 15 under continuous enable, last 35 ns of each hold
    set cycles [expr {int(floor(35e-9 * $wave::f_carrier))}]
    array set p_rf {}
    array set p_on {}
    set t_end $t_steps
    foreach code $order {
        set t_end [expr {$t_end + ([dict exists $holds $code] ? [dict get $holds $code] : $t_hold)}]
        set t_begin [expr {$t_end - $cycles / $wave::f_carrier}]
        set pins [list [wave::value_at $time $b3 $t_begin] [wave::value_at $time $b2 $t_begin] \
                       [wave::value_at $time $b1 $t_begin] [wave::value_at $time $b0 $t_begin]]
        set seen 0
        foreach v $pins { set seen [expr {2 * $seen + ($v > $half)}] }
        if {$seen != $code} {
            error "model: pins show code $seen where code $code is held"
        }
        set p_rf($code) [wave::mean_power $time $rfout $t_begin $t_end]
        set p_on($code) [expr {$vdda * [wave::mean $time $i_vdda $t_begin $t_end]}]
    }
    if {[array size p_rf] != 15} {
        error "model: the steps hold [array size p_rf] codes, not 15"
    }
    for {set code 2} {$code <= 15} {incr code} {
        if {$p_rf($code) <= $p_rf([expr {$code - 1}])} {
            error "model: code $code gives no more power than code [expr {$code - 1}]"
        }
    }
    if {$p_on(15) <= $p_armed} {
        error "model: code 15 draws no supply power above the armed power"
    }

    # each code's burst energy scales with its supply power above the
    # armed power, the steps being armed throughout
    for {set code 1} {$code <= 15} {incr code} {
        dict set params p_code${code}_w $p_rf($code)
    }
    for {set code 1} {$code <= 15} {incr code} {
        set share [expr {max(0.0, $p_on($code) - $p_armed) / ($p_on(15) - $p_armed)}]
        dict set params e_code${code}_j [expr {$e_burst * $share}]
    }
    dict set params p_pulse15_w $p_pulse
    return $params
}

# Pulse powers in dBm from stream.txt, one for each enable, in order
proc model::stream_powers {path vddd} {
    set columns [wave::read $path 3]
    lassign $columns time rfout en
    set half [expr {0.5 * $vddd}]
    set rises [wave::edges $time $en $half rise]
    set falls [wave::edges $time $en $half fall]
    if {[llength $rises] == 0 || [llength $rises] != [llength $falls]} {
        error "model: the stream's enables are not whole"
    }
    set powers {}
    foreach t_on $rises t_off $falls {
        lassign [slice $columns [expr {$t_on - 20e-9}] [expr {$t_off + 50e-9}]] p_time p_rfout
        lappend powers [wave::dbm [lindex [pulse $p_time $p_rfout] 5]]
    }
    return $powers
}

# The parameter file that rtl/serpa_model.sv reads
proc model::write_params {path params corner} {
    set fh [open $path w]
    puts $fh "# serpa_model.par  written by model/run.tcl at $corner"
    dict for {name value} $params {
        puts $fh [format "%-12s %.6e" $name $value]
    }
    close $fh
}
