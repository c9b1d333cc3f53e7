# ----------------------------------------------------------------------
# floor.tcl  idle and armed analog supply power, split by block
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Least swing of clk over the cycles cycles whole carrier cycles from t0
proc floor_clk_swing {time clk t0 cycles} {
    if {$cycles < 1} {
        error "floor: no whole carrier cycle to check clk over"
    }
    set period [expr {1.0 / $wave::f_carrier}]
    set t1 [expr {$t0 + $cycles * $period}]
    for {set k 0} {$k < $cycles} {incr k} {
        set low($k)  Inf
        set high($k) -Inf
    }
    foreach t $time v $clk {
        if {$t < $t0} { continue }
        if {$t > $t1 * (1 + 1e-12)} { break }
        set k [expr {min($cycles - 1, int(floor(($t - $t0) / $period)))}]
        set low($k)  [expr {min($low($k), $v)}]
        set high($k) [expr {max($high($k), $v)}]
    }
    set least Inf
    for {set k 0} {$k < $cycles} {incr k} {
        if {$high($k) < $low($k)} {
            error "floor: carrier cycle $k from $t0 s holds no sample of clk"
        }
        set least [expr {min($least, $high($k) - $low($k))}]
    }
    return $least
}

# Whole carrier cycles from t0 up to t1 (and the record's end): {t0 t_end cycles}
proc floor_window {time t0 t1 what} {
    set t1 [expr {min($t1, [lindex $time end])}]
    set cycles [expr {int(floor(($t1 - $t0) * $wave::f_carrier + 1e-9))}]
    if {$cycles < 20} {
        error "floor: the $what window holds $cycles whole carrier cycles from $t0 s, not 20"
    }
    return [list $t0 [expr {$t0 + $cycles / $wave::f_carrier}] $cycles]
}

# Mean power of each supply over [t0, t1]: {ls buf predrv bias leak load}
# The pre-driver's gate load is the charge that flows into its clk pin
# while clk rises, which the buffer draws from VDDA.
proc floor_split {columns vdda t0 t1} {
    lassign $columns time i_ls i_buf i_predrv i_bias i_coil i_clk
    set charging {}
    foreach i $i_clk { lappend charging [expr {max($i, 0.0)}] }
    set split {}
    foreach current [list $i_ls $i_buf $i_predrv $i_bias $i_coil $charging] {
        lappend split [expr {$vdda * [wave::mean $time $current $t0 $t1]}]
    }
    return $split
}

# Idle from idle_start to arm_start, armed from arm_start to arm_end. The
# carrier must run at clk while armed, checked over the whole cycles of
# the armed period's second half, after the buffer's start-up. The half
# starts a whole number of cycles into the window, so that no half cycle
# at either end is read as a stopped carrier.
proc floor_figures {path vdda idle_start arm_start arm_end} {
    set columns [wave::read $path 8]
    set time [lindex $columns 0]
    set clk  [lindex $columns 7]
    if {$arm_start <= $idle_start || $arm_end <= $arm_start} {
        error "floor: the windows are out of order"
    }

    lassign [floor_window $time $idle_start $arm_start idle] i0 i1 idle_cycles
    lassign [floor_window $time $arm_start $arm_end armed] a0 a1 armed_cycles

    set half [expr {$armed_cycles / 2}]
    set swing [floor_clk_swing $time $clk [expr {$a0 + $half / $wave::f_carrier}] \
        [expr {$armed_cycles - $half}]]
    if {$swing < 0.8 * $vdda} {
        error "floor: clk swings [format %.3g $swing] V in some armed cycle, so the carrier is not running"
    }

    lassign [floor_split $columns $vdda $i0 $i1] p_ls p_buf p_predrv p_bias p_leak
    set p_idle [expr {$p_ls + $p_buf + $p_predrv + $p_bias + $p_leak}]
    if {$p_idle <= 0} {
        error "floor: idle supply power [format %.3g $p_idle] W is not positive"
    }

    lassign [floor_split $columns $vdda $a0 $a1] q_ls q_buf q_predrv q_bias q_leak q_load
    set p_armed [expr {$q_ls + $q_buf + $q_predrv + $q_bias + $q_leak}]

    return [dict create \
        p_idle_mw           [expr {1e3 * $p_idle}] \
        p_bias_uw           [expr {1e6 * $p_bias}] \
        p_buf_nw            [expr {1e9 * $p_buf}] \
        p_ls_nw             [expr {1e9 * $p_ls}] \
        p_predrv_nw         [expr {1e9 * $p_predrv}] \
        p_array_leak_nw     [expr {1e9 * $p_leak}] \
        p_armed_mw          [expr {1e3 * $p_armed}] \
        p_armed_bias_uw     [expr {1e6 * $q_bias}] \
        p_armed_buf_uw      [expr {1e6 * ($q_buf - $q_load)}] \
        p_armed_clk_load_uw [expr {1e6 * $q_load}] \
        p_armed_rest_uw     [expr {1e6 * ($q_ls + $q_predrv + $q_leak)}] \
        clk_swing_v         $swing \
        idle_cycles         $idle_cycles \
        armed_cycles        $armed_cycles]
}

if {[info exists argv0] && [file tail $argv0] eq "floor.tcl"} {
    if {[llength $argv] != 3} {
        error "floor: give the idle start, arm's rise and arm's fall in ns"
    }
    foreach value $argv {
        if {![string is double -strict $value] || $value < 0} {
            error "floor: '$value' is not a time in ns"
        }
    }
    lassign $argv idle_start arm_start arm_end
    set figures [floor_figures [wave::run_file floor.txt] [wave::env_number SIGNOFF_VDD] \
        [expr {1e-9 * $idle_start}] [expr {1e-9 * $arm_start}] [expr {1e-9 * $arm_end}]]
    dict for {name value} $figures { wave::print $name $value }
}
