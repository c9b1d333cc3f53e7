# ----------------------------------------------------------------------
# floor.tcl  idle analog supply power and its split by block
# ----------------------------------------------------------------------
source [file join [file dirname [info script]] wave.tcl]

# Least swing of clk over the whole carrier cycles of [t0, t1]
proc floor_clk_swing {time clk t0 t1} {
    set period [expr {1.0 / $wave::f_carrier}]
    set least Inf
    set cycle 0
    set low  Inf
    set high -Inf
    foreach t $time v $clk {
        if {$t < $t0} { continue }
        if {$t > $t1} { break }
        set k [expr {int(floor(($t - $t0) / $period * (1 + 1e-12)))}]
        if {$k != $cycle} {
            set least [expr {min($least, $high - $low)}]
            set cycle $k
            set low  Inf
            set high -Inf
        }
        set low  [expr {min($low, $v)}]
        set high [expr {max($high, $v)}]
    }
    return [expr {min($least, $high - $low)}]
}

# The window runs over whole carrier cycles from t_start to the end of the
# record. The pre-driver's gate load is the charge that flows into its clk
# pin while clk rises, which the buffer draws from VDDA; the buffer's own
# share is what is left of its supply's power.
proc floor_figures {path vdda t_start} {
    lassign [wave::read $path 7] time i_buf i_predrv i_bias i_coil i_clk clk
    set cycles [expr {int(floor(([lindex $time end] - $t_start) * $wave::f_carrier + 1e-9))}]
    if {$cycles < 20} {
        error "floor: the record holds $cycles whole carrier cycles after $t_start s, not 20"
    }
    set t0 $t_start
    set t1 [expr {$t_start + $cycles / $wave::f_carrier}]

    set swing [floor_clk_swing $time $clk $t0 $t1]
    if {$swing < 0.8 * $vdda} {
        error "floor: clk swings [format %.3g $swing] V in some cycle, so the carrier is not running"
    }

    set charging {}
    foreach i $i_clk { lappend charging [expr {max($i, 0.0)}] }
    set p_buf    [expr {$vdda * [wave::mean $time $i_buf    $t0 $t1]}]
    set p_load   [expr {$vdda * [wave::mean $time $charging $t0 $t1]}]
    set p_predrv [expr {$vdda * [wave::mean $time $i_predrv $t0 $t1]}]
    set p_bias   [expr {$vdda * [wave::mean $time $i_bias   $t0 $t1]}]
    set p_leak   [expr {$vdda * [wave::mean $time $i_coil   $t0 $t1]}]
    set p_idle   [expr {$p_buf + $p_predrv + $p_bias + $p_leak}]
    if {$p_idle <= 0} {
        error "floor: idle supply power [format %.3g $p_idle] W is not positive"
    }

    return [dict create \
        p_idle_mw          [expr {1e3 * $p_idle}] \
        p_buf_uw           [expr {1e6 * ($p_buf - $p_load)}] \
        p_clk_load_uw      [expr {1e6 * $p_load}] \
        p_bias_uw          [expr {1e6 * $p_bias}] \
        p_predrv_nw        [expr {1e9 * $p_predrv}] \
        p_array_leak_nw    [expr {1e9 * $p_leak}] \
        clk_swing_v        $swing \
        cycles             $cycles]
}

if {[info exists argv0] && [file tail $argv0] eq "floor.tcl"} {
    set t_start [lindex $argv 0]
    if {![string is double -strict $t_start] || $t_start < 0} {
        error "floor: give the window's start in ns"
    }
    set figures [floor_figures [wave::run_file floor.txt] [wave::env_number SIGNOFF_VDD] \
        [expr {1e-9 * $t_start}]]
    dict for {name value} $figures { wave::print $name $value }
}
