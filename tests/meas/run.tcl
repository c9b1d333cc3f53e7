# ----------------------------------------------------------------------
# run.tcl  known-answer tests of the measurement scripts
# ----------------------------------------------------------------------
set here [file dirname [file normalize [info script]]]
set meas [file join $here .. .. meas]
foreach script {pulse steps width avgpwr buf_start tx wake codechg lines floor first} {
    source [file join $meas $script.tcl]
}
source [file join $here synth.tcl]

set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] serpa-meas-[pid]]
file mkdir $work
source [file join $here .. harness.tcl]

proc near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

# ---- pulse power and efficiency ------------------------------------------
proc pulse_row {a t} {
    list [synth::burst $t $a 100e-9 266.67e-9] 5e-3 6e-3
}
set path [synth::write $work/pulse.txt {time v(rfout) i(l) i(vdd)} 350e-9 20e-12 {pulse_row 0.5}]
set figures [pulse_figures $path 1.2]
test "pulse: 0.5 V peak gives 3.98 dBm" { near [dict get $figures pout_dbm] 3.979 0.05 }
test "pulse: 2.5 mW over 6 mW is 41.7 %" { near [dict get $figures drain_eff_pct] 41.67 0.5 }
test "pulse: width of a 166.67 ns burst" { near [dict get $figures width_ns] 166.67 1.5 }

set path [synth::write $work/pulse_low.txt {time v(rfout) i(l) i(vdd)} 350e-9 20e-12 {pulse_row 0.25}]
test "pulse: 0.25 V peak gives -2.04 dBm" { near [dict get [pulse_figures $path 1.2] pout_dbm] -2.041 0.05 }

# a 10% second or third harmonic reads -20 dBc, the other one nothing
proc pulse_harmonic_row {k t} {
    set v [synth::burst $t 0.5 100e-9 266.67e-9]
    if {$v != 0.0} {
        set v [expr {$v + 0.05 * sin(2 * $synth::pi * $k * $synth::f * $t + 0.3)}]
    }
    list $v 5e-3 6e-3
}
foreach {k other} {2 3 3 2} {
    set path [synth::write $work/pulse_h$k.txt {time v(rfout) i(l) i(vdd)} 350e-9 10e-12 [list pulse_harmonic_row $k]]
    set figures [pulse_figures $path 1.2]
    test "pulse: 10% harmonic $k reads -20 dBc" { near [dict get $figures h${k}_dbc] -20.0 0.2 }
    test "pulse: harmonic $other absent beside harmonic $k" { expr {[dict get $figures h${other}_dbc] < -50} }
}
test "pulse: a clean carrier has no harmonics" {
    expr {[dict get [pulse_figures $work/pulse.txt 1.2] h2_dbc] < -50}
}
refuses "pulse: missing file" "*no waveform file*" { pulse_figures $work/none.txt 1.2 }
set fh [open $work/garbled.txt w]
puts $fh "time v(rfout) i(l) i(vdd)\n0 0 0 0\n1e-12 0.1 zz 0\n2e-12 0 0 0"
close $fh
refuses "pulse: garbled number" "*not a number*" { pulse_figures $work/garbled.txt 1.2 }
set fh [open $work/short.txt w]
puts $fh "time v(rfout) i(l) i(vdd)\n0 0 0 0\n1e-12 0.1 0\n2e-12 0 0 0"
close $fh
refuses "pulse: short row" "*fields*" { pulse_figures $work/short.txt 1.2 }
refuses "pulse: wrong column count" "*columns*" { wave::read $work/pulse.txt 3 }

proc two_pulse_row {t} {
    list [synth::bursts $t {{0.5 50e-9 216.67e-9} {0.5 300e-9 466.67e-9}}] 5e-3 6e-3
}
set path [synth::write $work/pulse_two.txt {time v(rfout) i(l) i(vdd)} 550e-9 20e-12 two_pulse_row]
refuses "pulse: two pulses" "*expected one pulse*" { pulse_figures $path 1.2 }

# ---- code steps ------------------------------------------------------------
# Code k is held on the pins over [k-1, k) x 100 ns; its amplitude follows
# a cumulative dB table.
proc steps_row {amplitudes t} {
    set k [expr {min(15, int(floor($t / 100e-9)) + 1)}]
    set a [lindex $amplitudes [expr {$k - 1}]]
    list [synth::burst $t $a 0 1] \
        [expr {($k & 8) ? 1.2 : 0}] [expr {($k & 4) ? 1.2 : 0}] \
        [expr {($k & 2) ? 1.2 : 0}] [expr {($k & 1) ? 1.2 : 0}]
}
proc amplitudes {steps} {
    set db -20.0
    set list [list [expr {pow(10, $db / 20)}]]
    foreach s $steps {
        set db [expr {$db + $s}]
        lappend list [expr {pow(10, $db / 20)}]
    }
    return $list
}
set names {time v(rfout) v(b3) v(b2) v(b1) v(b0)}
foreach {label steps worst least} {
    "small step early" {1.0 0.3 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 0.5} 2  0.3
    "small step late"  {0.5 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 0.3 1.0} 13 0.3
} {
    set path [synth::write $work/steps.txt $names 1500e-9 25e-12 [list steps_row [amplitudes $steps]]]
    set figures [steps_figures $path 1.2]
    test "steps: $label, least step"  { near [dict get $figures min_step_db] $least 0.03 }
    test "steps: $label, its code"    { expr {[dict get $figures min_step_code] == $worst} }
    test "steps: $label, span"        { near [dict get $figures span_db] [tcl::mathop::+ {*}$steps] 0.05 }
}
test "steps: picker, 0.5 then 0.3" { expr {[lindex [wave::least_step {0 0.5 0.8} 1] 1] == 2} }
test "steps: picker, 0.3 then 0.5" { expr {[lindex [wave::least_step {0 0.3 0.8} 1] 1] == 1} }
test "steps: picker, a falling step is negative" { near [lindex [wave::least_step {0 1 0.5} 1] 0] -0.5 1e-9 }
proc steps_gap_row {t} {
    set row [steps_row [amplitudes [lrepeat 14 1.0]] $t]
    if {$t >= 600e-9 && $t < 700e-9} { lset row 1 0; lset row 2 0; lset row 3 0; lset row 4 0 }
    return $row
}
set path [synth::write $work/steps_gap.txt $names 1500e-9 25e-12 steps_gap_row]
refuses "steps: a code missing" "*code 7 is missing*" { steps_figures $path 1.2 }
refuses "steps: every code's power, a code missing" "*code 7 is missing*" { steps_powers $path 1.2 }

# every code's power: code 1 is 0.1 V peak (-10 dBm), then the table's steps
foreach {label steps} {
    "shrinking steps" {1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1}
    "growing steps"   {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4}
    "a fall at 5"     {1.0 1.0 1.0 -0.5 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0}
} {
    set path [synth::write $work/steps_powers.txt $names 1500e-9 25e-12 [list steps_row [amplitudes $steps]]]
    set powers [steps_powers $path 1.2]
    set expected [list -10.0]
    foreach s $steps { lappend expected [expr {[lindex $expected end] + $s}] }
    test "steps: every code's power, $label, 15 codes" { expr {[llength $powers] == 15} }
    test "steps: every code's power, $label, in code order" {
        set worst 0.0
        foreach p $powers e $expected { set worst [expr {max($worst, abs($p - $e))}] }
        expr {$worst < 0.03}
    }
}
# code 3's row again in place of code 9's
proc steps_twice_row {t} {
    if {$t >= 800e-9 && $t < 900e-9} { set t [expr {$t - 600e-9}] }
    steps_row [amplitudes [lrepeat 14 1.0]] $t
}
set path [synth::write $work/steps_twice.txt $names 1500e-9 25e-12 steps_twice_row]
refuses "steps: every code's power, a code held twice" "*code 3 is held twice*" { steps_powers $path 1.2 }

# ---- pulse width -----------------------------------------------------------
foreach {label first second} {"160 ns then 170 ns" 160e-9 170e-9 "170 ns then 160 ns" 170e-9 160e-9} {
    proc width_row [list t] "list \[synth::bursts \$t {{0.4 50e-9 [expr {50e-9 + $first}]} {0.4 300e-9 [expr {300e-9 + $second}]}}\]"
    set path [synth::write $work/width.txt {time v(rfout)} 550e-9 20e-12 width_row]
    set figures [width_figures $path]
    test "width: $label, worst is 160 ns" { near [dict get $figures width_ns] 160 1.5 }
    test "width: $label, two pulses" { expr {[dict get $figures pulses] == 2} }
}
proc flat_row {t} { list 0.0 }
set path [synth::write $work/flat.txt {time v(rfout)} 100e-9 50e-12 flat_row]
refuses "width: no pulse" "*" { width_figures $path }

# ---- average power ---------------------------------------------------------
# Bits of 333.33 ns from 100 ns, pattern 1010: 2 mA for the first 166.67 ns
# of a one, 0.1 mA otherwise, and a 10 mA start-up surge in the first repeat
# that the mean must leave out.
proc avg_row {t} {
    set bit 333.333e-9
    set k [expr {int(floor(($t - 100e-9) / $bit))}]
    set phase [expr {$t - 100e-9 - $k * $bit}]
    set current 0.1e-3
    if {$k >= 0 && $k % 2 == 0 && $phase < 166.667e-9} { set current 2e-3 }
    if {$k >= 0 && $k < 4} { set current [expr {$current + 10e-3}] }
    set strobe [expr {($k >= 0 && $phase < 100e-9) ? 1.2 : 0.0}]
    list $current $strobe
}
set path [synth::write $work/avg.txt {time i(vdd) v(bclk)} 3.2e-6 100e-12 avg_row]
set figures [avgpwr_figures $path 1.2 1.2 4]
test "avgpwr: 0.575 mA mean at 1.2 V is 0.69 mW" { near [dict get $figures p_avg_mw] 0.69 0.005 }
test "avgpwr: one whole repeat after the first" { expr {[dict get $figures repeats] == 1} }
proc avg_short_row {t} { list 1e-3 [expr {$t < 1e-6 ? 0 : 1.2}] }
set path [synth::write $work/avg_short.txt {time i(vdd) v(bclk)} 2e-6 1e-9 avg_short_row]
refuses "avgpwr: too few strobes" "*no whole repeat*" { avgpwr_figures $path 1.2 1.2 4 }

# ---- buffer start-up -------------------------------------------------------
# arm rises to a VDDD of 1.08 V at 100 ns; clk on a VDDA of 1.2 V swings 50%
# of it until 300 ns, then 100%.
proc start_row {arm_high t} {
    set arm [expr {$t < 100e-9 ? 0.0 : $arm_high}]
    set a [expr {$t < 300e-9 ? 0.3 : 0.6}]
    set clk [expr {$t < 100e-9 ? 0.0 : 0.6 + $a * sin(2 * $::synth::pi * 922e6 * $t)}]
    list $arm $clk
}
set path [synth::write $work/start.txt {time v(arm) v(clk)} 600e-9 20e-12 {start_row 1.08}]
test "buf_start: full swing 0.2 us after arm" {
    near [dict get [buf_start_figures $path 1.2 1.08] t_start_us] 0.2 0.0025
}
refuses "buf_start: arm short of VDDD's half, over VDDA's" "*one rise of arm*" {
    buf_start_figures [synth::write $work/start_low.txt {time v(arm) v(clk)} 600e-9 20e-12 {start_row 0.58}] 1.08 1.2
}
test "buf_start: arm at 0.58 V found against its own supply" {
    near [dict get [buf_start_figures $work/start_low.txt 1.2 0.6] t_start_us] 0.2 0.0025
}
proc start_falling_row {t} {
    lassign [start_row 1.08 $t] arm clk
    list [expr {1.08 - $arm}] $clk
}
set path [synth::write $work/start_fall.txt {time v(arm) v(clk)} 600e-9 20e-12 start_falling_row]
refuses "buf_start: arm falling instead of rising" "*one rise of arm*" { buf_start_figures $path 1.2 1.08 }
proc start_never_row {t} {
    list [expr {$t < 100e-9 ? 0.0 : 1.2}] [expr {0.6 + 0.3 * sin(2 * $::synth::pi * 922e6 * $t)}]
}
set path [synth::write $work/start_never.txt {time v(arm) v(clk)} 400e-9 20e-12 start_never_row]
refuses "buf_start: never full swing" "*never reached*" { buf_start_figures $path 1.2 1.2 }
refuses "buf_start: missing file" "*no waveform file*" { buf_start_figures $work/none.txt 1.2 1.2 }

# ---- bit reader ------------------------------------------------------------
# Bits of 333.33 ns at M = 2 from 100 ns; the strobe rises at each bit start.
set pattern 110110010
proc tx_row {on_time pattern amplitudes t} {
    set bit 333.333e-9
    set bursts {}
    set starts {}
    set i 0
    foreach b [split $pattern ""] {
        set s [expr {100e-9 + $i * $bit}]
        lappend starts $s
        if {$b} {
            set a [lindex $amplitudes [expr {min($i, [llength $amplitudes] - 1)}]]
            lappend bursts [list $a [expr {$s + 2e-9}] [expr {$s + 2e-9 + $on_time}]]
        }
        incr i
    }
    list [synth::bursts $t $bursts] [synth::strobe $t 1.2 $starts 100e-9]
}
proc tx_case {name on_time pattern {amplitudes 0.4}} {
    synth::write $::work/$name.txt {time v(rfout) v(bclk)} 3.2e-6 25e-12 \
        [list tx_row $on_time $pattern $amplitudes]
}
proc tx_errors_of {args} {
    dict get [lindex [tx_figures {*}$args] 0] bit_errors
}
test "tx: good RZ stream reads clean" {
    expr {[tx_errors_of [tx_case tx_good 166.67e-9 $pattern] 1.2 $pattern 2] == 0}
}
test "tx: 160 ns pulses read clean" {
    expr {[tx_errors_of [tx_case tx_short 160e-9 $pattern] 1.2 $pattern 2] == 0}
}
test "tx: a stream stretched to NRZ fails every one" {
    expr {[tx_errors_of [tx_case tx_nrz 333.333e-9 $pattern] 1.2 $pattern 2] >= 5}
}
test "tx: the inverted pattern fails every bit" {
    expr {[tx_errors_of [tx_case tx_inverted 166.67e-9 001001101] 1.2 $pattern 2] == 9}
}
test "tx: bits read from the inverted pattern" {
    expr {[lindex [tx_figures $work/tx_inverted.txt 1.2 $pattern 2] 2] eq {0 0 1 0 0 1 1 0 1}}
}
refuses "tx: pattern not binary" "*not binary*" { tx_figures $work/tx_good.txt 1.2 1102 2 }

# 0.4 V peak into 50 ohm is 1.6 mW (2.04 dBm), 0.3 V is 0.9 mW (-0.46 dBm);
# the weak pulse goes first in one stream and last in the other
set codes 15,15,15,15,15,15,15,11,11
set result [tx_figures [tx_case tx_codes_up 166.67e-9 $pattern {0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.3}] \
                1.2 $pattern 2 $codes]
test "tx: code 15 at 0.4 V reads 2.04 dBm" { near [dict get [lindex $result 0] p_code15_dbm] 2.041 0.05 }
test "tx: code 11 at 0.3 V reads -0.46 dBm" { near [dict get [lindex $result 0] p_code11_dbm] -0.458 0.05 }
test "tx: four code-15 pulses and one code-11" {
    expr {[lindex [dict get [lindex $result 3] 15] 1] == 4 && [lindex [dict get [lindex $result 3] 11] 1] == 1}
}
set result [tx_figures [tx_case tx_codes_down 166.67e-9 $pattern {0.3 0.4}] 1.2 $pattern 2 \
                11,15,15,15,15,15,15,15,15]
test "tx: weak pulse first, code 11 reads -0.46 dBm" { near [dict get [lindex $result 0] p_code11_dbm] -0.458 0.05 }
test "tx: weak pulse first, code 15 reads 2.04 dBm" { near [dict get [lindex $result 0] p_code15_dbm] 2.041 0.05 }
test "tx: report lists both codes" {
    string match "*code 11*-0.46 dBm*code 15*2.04 dBm*" [tx_report {1 1} {1 1} [lindex $result 3] 0]
}
refuses "tx: too few codes" "*codes for 9 bits*" { tx_figures $work/tx_good.txt 1.2 $pattern 2 15,11 }
refuses "tx: code out of range" "*not 1 to 15*" { tx_figures $work/tx_good.txt 1.2 $pattern 2 15,15,15,15,15,15,15,16,11 }
refuses "tx: missing file" "*no waveform file*" { tx_figures $work/none.txt 1.2 $pattern 2 }

# ---- wake-up ---------------------------------------------------------------
# The macro is released at 100 ns, set again at 1.3 us and released at
# 1.5 us; the first pulses come 700 ns and 650 ns after their releases, and
# one of them is 2 dB weak. The reference macro, released at 10 ns, pulses at 1.6 us.
proc wake_row {weak t} {
    set a_weak [expr {0.4 * pow(10, -2.0 / 20)}]
    set a [expr {$weak eq "first" ? $a_weak : 0.4}]
    set b [expr {$weak eq "second" ? $a_weak : 0.4}]
    set pd [expr {($t < 100e-9 || ($t >= 1.3e-6 && $t < 1.5e-6)) ? 1.2 : 0}]
    list [synth::bursts $t [list [list $a 800e-9 966.67e-9] [list $b 2.15e-6 2.31667e-6]]] $pd \
         [synth::bursts $t {{0.4 800e-9 966.67e-9} {0.4 1.6e-6 1.76667e-6}}] [expr {$t < 10e-9 ? 1.2 : 0}]
}
set names {time v(rfout) v(pd) v(rfoutr) v(pdr)}
set path [synth::write $work/wake_first.txt $names 2.5e-6 25e-12 {wake_row first}]
test "wake: first release weak" { near [dict get [wake_figures $path 1.2 20] t_wake_us] 4.0333 0.01 }
set path [synth::write $work/wake_second.txt $names 2.5e-6 25e-12 {wake_row second}]
test "wake: second release weak" { near [dict get [wake_figures $path 1.2 20] t_wake_us] 3.9833 0.01 }
set path [synth::write $work/wake_none.txt $names 2.5e-6 25e-12 {wake_row none}]
set figures [wake_figures $path 1.2 20]
test "wake: both full" { near [dict get $figures t_wake_us] 0.7 0.01 }
test "wake: settled amplitude from the late reference pulse" { near [dict get $figures settled_v] 0.4 0.01 }
proc wake_one_release_row {t} {
    set row [wake_row none $t]
    lset row 1 [expr {$t < 100e-9 ? 1.2 : 0}]
    return $row
}
set path [synth::write $work/wake_once.txt $names 2.5e-6 25e-12 wake_one_release_row]
refuses "wake: one release only" "*two releases*" { wake_figures $path 1.2 20 }

# ---- first pulse after a code change ---------------------------------------
# Bits of 333.33 ns from 50 ns, the strobe high for the first 100 ns of
# each; bit k carries a burst of amplitude a_k and width w_k, 2 ns after its
# strobe (or lead before it), or none where a_k is 0.
proc codechg_row {amplitudes widths lead t} {
    set bursts {}
    set starts {}
    foreach a $amplitudes w $widths k [lsearch -all $amplitudes *] {
        set start [expr {50e-9 + $k * 333.333e-9}]
        lappend starts $start
        if {$a > 0} { lappend bursts [list $a [expr {$start - $lead}] [expr {$start - $lead + $w}]] }
    }
    lappend starts [expr {50e-9 + [llength $amplitudes] * 333.333e-9}]
    list [synth::bursts $t $bursts] [synth::strobe $t 1.2 $starts 100e-9]
}
proc codechg_case {name amplitudes widths {lead -2e-9}} {
    set t_end [expr {150e-9 + [llength $amplitudes] * 333.333e-9}]
    synth::write $::work/$name.txt {time v(rfout) v(bclk)} $t_end 25e-12 [list codechg_row $amplitudes $widths $lead]
}
proc db_gain {a db} { expr {$a * pow(10, $db / 20.0)} }
set a0 0.4
foreach {label first third fifth worst w1 w5 wworst} {
    "large error first" -0.5 0.0 0.2 0.5 160e-9 170e-9 160
    "large error last"   0.2 0.0 -0.5 0.5 170e-9 160e-9 160
} {
    set amplitudes [list $a0 [db_gain $a0 $first] $a0 [db_gain $a0 $third] $a0 [db_gain $a0 $fifth] $a0]
    set widths [list 166.67e-9 $w1 166.67e-9 166.67e-9 166.67e-9 $w5 166.67e-9]
    set figures [codechg_figures [codechg_case codechg $amplitudes $widths] 1.2 {7to8 1 8to7 3 7to15 5}]
    test "codechg: $label, worst error" { near [dict get $figures err_db] $worst 0.03 }
    test "codechg: $label, signed first error" { near [dict get $figures err_7to8_db] $first 0.03 }
    test "codechg: $label, widest miss" { near [dict get $figures width_ns] $wworst 2.2 }
}

# codes 15, 0, 15, 15, 1, 14, 14, 1, 1 as amplitudes: code 1 is 23 dB under
# code 15, and the bit at code 0 has no pulse
set a15 0.4
set a14 [db_gain $a15 -0.6]
set a1  [db_gain $a15 -23.5]
set widths [lrepeat 9 166.67e-9]
set path [codechg_case codechg_wide [list $a15 0 $a15 $a15 $a1 $a14 $a14 $a1 $a1] $widths]
set figures [codechg_figures $path 1.2 {0to15 2 1to14 5 14to1 7}]
test "codechg: code 1 beside code 15 is found, 1 to 14" { near [dict get $figures err_1to14_db] 0.0 0.03 }
test "codechg: code 1 beside code 15 is found, 14 to 1" { near [dict get $figures err_14to1_db] 0.0 0.03 }
test "codechg: a bit with no pulse is skipped, 0 to 15" { near [dict get $figures err_0to15_db] 0.0 0.03 }
foreach {label early late} {"larger error last" -0.3 0.8 "larger error first" 0.8 -0.3} {
    set weak [list $a15 0 [db_gain $a15 $early] $a15 $a1 $a14 $a14 [db_gain $a1 $late] $a1]
    set figures [codechg_figures [codechg_case codechg_weak $weak $widths] 1.2 {0to15 2 1to14 5 14to1 7}]
    test "codechg: $label, first pulse after 0 to 15" { near [dict get $figures err_0to15_db] $early 0.03 }
    test "codechg: $label, first pulse of code 1" { near [dict get $figures err_14to1_db] $late 0.03 }
    test "codechg: $label, worst of the two" { near [dict get $figures err_db] 0.8 0.03 }
}
# bursts that rise 1 ns before their strobe crosses, as at slow_cold
# data 1010: a zero between each first pulse and its reference
set path [codechg_case codechg_1010 [list $a0 0 [db_gain $a0 0.3] 0 $a0 0 [db_gain $a0 -0.2] 0 $a0] $widths]
set figures [codechg_figures $path 1.2 {7to8 2 8to7 6} 2]
test "codechg: 1010, first pulse 0.3 dB high" { near [dict get $figures err_7to8_db] 0.3 0.03 }
test "codechg: 1010, first pulse 0.2 dB low" { near [dict get $figures err_8to7_db] -0.2 0.03 }
refuses "codechg: 1010 read with the all-ones step" "*holds 0 pulses*" { codechg_figures $path 1.2 {7to8 2} 1 }
refuses "codechg: a step of 0" "*whole number*" { codechg_figures $path 1.2 {7to8 2} 0 }

set early_path [codechg_case codechg_early [list $a0 $a0 [db_gain $a0 -0.5] $a0 $a0] \
    [list 166.67e-9 166.67e-9 166.67e-9 166.67e-9 166.67e-9] 1e-9]
set figures [codechg_figures $early_path 1.2 {7to8 2}]
test "codechg: a burst that leads its strobe stays in its bit" { near [dict get $figures err_7to8_db] -0.5 0.03 }

refuses "codechg: a change that needs the bit with no pulse" "*bit 1 holds 0 pulses*" {
    codechg_figures $path 1.2 {15to0 1}
}
refuses "codechg: a bit past the last strobe" "*bit 10 has no strobe*" { codechg_figures $path 1.2 {late 10} }
refuses "codechg: missing file" "*no waveform file*" { codechg_figures $work/none.txt 1.2 {7to8 1} }
set fh [open $work/codechg_garbled.txt w]
puts $fh "time v(rfout) v(bclk)\n0 0 0\n1e-12 0.1 1.2.0\n2e-12 0 0"
close $fh
refuses "codechg: garbled number" "*not a number*" { codechg_figures $work/codechg_garbled.txt 1.2 {7to8 1} }
refuses "codechg: no strobe column" "*columns*" { codechg_figures $work/width.txt 1.2 {7to8 1} }

# two parts of one deck: the record's part column picks its own changes
proc codechg_part_row {amplitudes widths part t} {
    concat [codechg_row $amplitudes $widths -2e-9 $t] $part
}
proc codechg_part_case {name amplitudes widths part} {
    set t_end [expr {150e-9 + [llength $amplitudes] * 333.333e-9}]
    synth::write $::work/$name.txt {time v(rfout) v(bclk) v(part)} $t_end 25e-12 \
        [list codechg_part_row $amplitudes $widths $part]
}
set split {early 1:2 late 2:6}
set split_widths [list 166.67e-9 166.67e-9 160e-9 166.67e-9 166.67e-9 166.67e-9 173e-9 166.67e-9 166.67e-9]
foreach {label first second} {"part 1 high, part 2 low" 0.3 -0.5 "part 1 low, part 2 high" -0.5 0.3} {
    set amplitudes [list $a0 0 [db_gain $a0 $first] 0 $a0 0 [db_gain $a0 $second] 0 $a0]
    set one [codechg_figures [codechg_part_case codechg_part1 $amplitudes $split_widths 1] 1.2 $split 2]
    set two [codechg_figures [codechg_part_case codechg_part2 $amplitudes $split_widths 2] 1.2 $split 2]
    test "codechg: $label, part 1 reads its own change" { near [dict get $one err_early_db] $first 0.03 }
    test "codechg: $label, part 1 worst is its own" { near [dict get $one err_db] [expr {abs($first)}] 0.03 }
    test "codechg: $label, part 1 leaves part 2 out" { expr {![dict exists $one err_late_db]} }
    test "codechg: $label, part 2 reads its own change" { near [dict get $two err_late_db] $second 0.03 }
    test "codechg: $label, part 2 worst is its own" { near [dict get $two err_db] [expr {abs($second)}] 0.03 }
    test "codechg: $label, part 1 width" { near [dict get $one width_ns] 160 2.2 }
    test "codechg: $label, part 2 width" { near [dict get $two width_ns] 173 2.2 }
}
foreach {label first second worst} {"larger error last" 0.3 -0.5 0.5 "larger error first" -0.5 0.3 0.5} {
    set amplitudes [list $a0 0 [db_gain $a0 $first] 0 $a0 0 [db_gain $a0 $second] 0 $a0]
    set figures [codechg_figures [codechg_part_case codechg_part_both $amplitudes $split_widths 1] \
        1.2 {early 1:2 late 1:6} 2]
    test "codechg: one part, $label, worst" { near [dict get $figures err_db] $worst 0.03 }
}
set path [codechg_part_case codechg_part3 [list $a0 0 $a0 0 $a0 0 $a0 0 $a0] $split_widths 3]
refuses "codechg: a part with no change listed" "*no change is listed for part 3*" {
    codechg_figures $path 1.2 $split 2
}
refuses "codechg: part places on a record without a part column" "*columns*" {
    codechg_figures $work/codechg_1010.txt 1.2 $split 2
}
refuses "codechg: bare bits on a record with a part column" "*columns*" {
    codechg_figures $work/codechg_part1.txt 1.2 {7to8 2} 2
}
refuses "codechg: bare bits mixed with part places" "*mix*" {
    codechg_figures $work/codechg_part1.txt 1.2 {early 1:2 late 6} 2
}
refuses "codechg: a garbled place" "*neither a bit nor PART:BIT*" {
    codechg_figures $work/codechg_part1.txt 1.2 {early 1:x} 2
}
set path [codechg_part_case codechg_part_half [list $a0 0 $a0 0 $a0] [lrange $split_widths 0 4] 1.5]
refuses "codechg: a part column between parts" "*not a part number*" { codechg_figures $path 1.2 $split 2 }
proc codechg_moving_row {t} {
    concat [codechg_row [list $::a0 0 $::a0 0 $::a0] [lrepeat 5 166.67e-9] -2e-9 $t] \
        [expr {$t < 1e-6 ? 1 : 2}]
}
set path [synth::write $work/codechg_moving.txt {time v(rfout) v(bclk) v(part)} 1.8e-6 25e-12 codechg_moving_row]
refuses "codechg: a part column that moves" "*moves*" { codechg_figures $path 1.2 $split 2 }

# ---- group line settling ---------------------------------------------------
# Codes 1, 14, 1, 0, 15 held 300 ns each from 0; a line that turns on rises
# as 0.5 V (1 - exp(-t/tau)) from its pin's edge, and one that turns off
# falls to 0 with a 5 ns constant. The changes that turn a line on are 1 to
# 14 (bits 3, 2, 1), 14 to 1 (bit 0) and 0 to 15 (all four).
proc lines_row {taus t} {
    set codes {1 14 1 0 15}
    set k [expr {min(4, int(floor($t / 300e-9)))}]
    set code [lindex $codes $k]
    set row {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend row [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
    }
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        # state and start of this bit's last change
        set j $k
        while {$j > 0 && ((([lindex $codes $j] ^ [lindex $codes [expr {$j - 1}]]) >> $bit) & 1) == 0} {
            incr j -1
        }
        set since [expr {$t - $j * 300e-9}]
        if {([lindex $codes $j] >> $bit) & 1} {
            set tau [dict get $taus $j]
            lappend row [expr {0.5 * (1 - exp(-$since / $tau))}]
        } else {
            lappend row [expr {$j == 0 ? 0.0 : 0.5 * exp(-$since / 5e-9)}]
        }
    }
    return $row
}
set names {time v(b3) v(b2) v(b1) v(b0) v(line3) v(line2) v(line1) v(line0)}
# settling to 1% takes tau ln 100, 4.605 tau
foreach {label taus worst} {
    "slow change first" {0 5e-9 1 20e-9 2 10e-9 4 12e-9} 92.10
    "slow change last"  {0 5e-9 1 12e-9 2 10e-9 4 20e-9} 92.10
} {
    set path [synth::write $work/lines.txt $names 1500e-9 100e-12 [list lines_row $taus]]
    set figures [lines_figures $path 1.2]
    test "lines: $label, worst settling" { near [dict get $figures settle_ns] $worst 0.5 }
    test "lines: $label, 1 to 14" { near [dict get $figures settle_1to14_ns] [expr {4.6052 * [dict get $taus 1] * 1e9}] 0.5 }
    test "lines: $label, 14 to 1" { near [dict get $figures settle_14to1_ns] 46.05 0.5 }
    test "lines: $label, 0 to 15" { near [dict get $figures settle_0to15_ns] [expr {4.6052 * [dict get $taus 4] * 1e9}] 0.5 }
    test "lines: $label, three changes" { expr {[dict size $figures] == 4} }
}
proc lines_dead_row {t} {
    set row [lines_row {0 5e-9 1 20e-9 2 10e-9 4 12e-9} $t]
    lset row 5 0.0
    return $row
}
set path [synth::write $work/lines_dead.txt $names 1500e-9 100e-12 lines_dead_row]
refuses "lines: a line that never turns on" "*never turned on*" { lines_figures $path 1.2 }
refuses "lines: missing file" "*no waveform file*" { lines_figures $work/none.txt 1.2 }
set fh [open $work/lines_garbled.txt w]
puts $fh "[join $names " "]\n0 0 0 0 1.2 0 0 0 0.5\n1e-10 0 0 0 1.2 0 0 0 0.5V\n2e-10 0 0 0 1.2 0 0 0 0.5"
close $fh
refuses "lines: garbled number" "*not a number*" { lines_figures $work/lines_garbled.txt 1.2 }
proc lines_still_row {t} { list 0.0 0.0 0.0 1.2 0.0 0.0 0.0 0.5 }
set path [synth::write $work/lines_still.txt $names 600e-9 1e-9 lines_still_row]
refuses "lines: no change" "*no code change*" { lines_figures $path 1.2 }

# ---- idle and armed floor --------------------------------------------------
# Idle to 150 ns: buffer 1 uA, bias 20 uA, 1 nA through the coil, clk still,
# and a 1 mA surge before 30 ns that must be left out. Armed from 150 ns:
# buffer 50 uA with a 40 uA carrier ripple, bias 150 uA, clk a full-swing
# sine into 10 fF, whose load is C V^2 f = 13.28 uW at 1.2 V.
proc floor_row {scale swing t} {
    set w [expr {2 * $::synth::pi * 922e6}]
    set surge [expr {$t < 30e-9 ? 1e-3 : 0.0}]
    if {$t < 150e-9} {
        return [list 0.0 [expr {$scale * 1e-6}] 0.0 [expr {$scale * 20e-6 + $surge}] 1e-9 0.0 0.0]
    }
    set i_buf [expr {50e-6 + 40e-6 * sin($w * $t)}]
    set i_clk [expr {10e-15 * $swing * $w * cos($w * $t)}]
    list 2e-9 $i_buf 0.0 150e-6 1e-9 $i_clk [expr {0.6 + $swing * sin($w * $t)}]
}
set names {time i_ls i_buf i_pre i_pa i_coil i_clk v(clk)}
set path [synth::write $work/floor.txt $names 360e-9 10e-12 {floor_row 1 0.6}]
set figures [floor_figures $path 1.2 30e-9 150e-9 350e-9]
test "floor: 21 uA idle at 1.2 V is 25.2 uW" { near [dict get $figures p_idle_mw] 0.0252012 0.00005 }
test "floor: idle bias 24 uW" { near [dict get $figures p_bias_uw] 24.0 0.01 }
test "floor: 1 nA through the coil" { near [dict get $figures p_array_leak_nw] 1.2 0.01 }
test "floor: armed 200 uA is 0.24 mW" { near [dict get $figures p_armed_mw] 0.240005 0.0005 }
test "floor: 10 fF on clk draws 13.28 uW" { near [dict get $figures p_armed_clk_load_uw] 13.28 0.2 }
test "floor: the armed buffer's own share" { near [dict get $figures p_armed_buf_uw] 46.72 0.2 }
test "floor: armed bias 180 uW" { near [dict get $figures p_armed_bias_uw] 180 0.05 }
test "floor: 110 idle cycles" { expr {[dict get $figures idle_cycles] == 110} }
test "floor: 184 armed cycles" { expr {[dict get $figures armed_cycles] == 184} }
set path [synth::write $work/floor_double.txt $names 360e-9 10e-12 {floor_row 2 0.6}]
test "floor: twice the idle currents read twice" { near [dict get [floor_figures $path 1.2 30e-9 150e-9 350e-9] p_idle_mw] 0.050401 0.0001 }
# An armed window of 183 whole cycles from 150 ns, whose second half
# would start half a cycle off the window's grid: clk is full swing in
# every whole cycle, and the half cycle after the window's last whole
# one holds only its lower lobe (one edge, 0.6 V).
proc floor_row_phased {t} {
    set row [floor_row 1 0.6 $t]
    if {$t >= 150e-9} {
        set phase [expr {2 * $::synth::pi * 922e6 * ($t - 150e-9)}]
        lset row end [expr {0.6 + 0.6 * sin($phase)}]
    }
    return $row
}
set arm_end [expr {150e-9 + 183.5 / 922e6}]
set path [synth::write $work/floor_half.txt $names 360e-9 10e-12 floor_row_phased]
set figures {}
test "floor: a window ending in half a cycle is read" { set figures [floor_figures $path 1.2 30e-9 150e-9 $arm_end]; expr 1 }
test "floor: 183 armed cycles, the half cycle left out" { expr {[dict get $figures armed_cycles] == 183} }
test "floor: full swing over the second half's whole cycles" { near [dict get $figures clk_swing_v] 1.2 0.01 }
set path [synth::write $work/floor_stopped.txt $names 360e-9 10e-12 {floor_row 1 0.2}]
refuses "floor: clk short of full swing while armed" "*carrier is not running*" { floor_figures $path 1.2 30e-9 150e-9 350e-9 }
refuses "floor: windows swapped" "*out of order*" { floor_figures $work/floor.txt 1.2 30e-9 350e-9 150e-9 }
refuses "floor: idle window too short" "*idle window*" { floor_figures $work/floor.txt 1.2 140e-9 150e-9 350e-9 }
refuses "floor: armed window past the record" "*armed window*" { floor_figures $work/floor.txt 1.2 30e-9 350e-9 400e-9 }
refuses "floor: missing file" "*no waveform file*" { floor_figures $work/none.txt 1.2 30e-9 150e-9 350e-9 }
set fh [open $work/floor_garbled.txt w]
puts $fh "[join $names " "]\n0 0 5e-5 0 1.5e-4 1e-9 0 0.6\n1e-11 0 5e-5 0 1.5e-4 1e-9 0 0.6.1\n2e-11 0 5e-5 0 1.5e-4 1e-9 0 0.6"
close $fh
refuses "floor: garbled number" "*not a number*" { floor_figures $work/floor_garbled.txt 1.2 30e-9 150e-9 350e-9 }
refuses "floor: a column missing" "*columns*" { floor_figures $work/avg.txt 1.2 30e-9 150e-9 350e-9 }

# ---- first pulse after idle ------------------------------------------------
# Two bursts one bit apart at 3 Mb/s, each with its own drain swing; the
# first may start weak for its first 30 ns, as after a slow restore.
proc first_row {a1 a2 s1 s2 weak t} {
    set w [expr {2 * $::synth::pi * $::synth::f}]
    set a1 [expr {$t < 206.67e-9 ? $weak * $a1 : $a1}]
    set v [synth::bursts $t [list [list $a1 176.67e-9 343.33e-9] [list $a2 510e-9 676.67e-9]]]
    set swing 0.0
    if {$t >= 176.67e-9 && $t < 343.33e-9} { set swing [expr {-$s1 * sin($w * $t)}] }
    if {$t >= 510e-9 && $t < 676.67e-9} { set swing [expr {-$s2 * sin($w * $t)}] }
    list $v $swing [expr {$t < 10e-9 ? 0.0 : 0.68}] 0.0
}
set names {time v(rfout) swing v(xpa.vcas) v(held_v)}
set low [expr {0.5 * pow(10, -0.1 / 20.0)}]
set path [synth::write $work/first_low.txt $names 690e-9 10e-12 [list first_row $low 0.5 0.8 0.6 1]]
set figures [first_figures $path]
test "first: 0.1 dB low reads 0.1 dB" { near [dict get $figures first_err_db] 0.1 0.005 }
test "first: 0.1 dB low is negative" { near [dict get $figures first_delta_db] -0.1 0.005 }
test "first: run pulse of 0.5 V is 3.98 dBm" { near [dict get $figures run_dbm] 3.979 0.05 }
test "first: swing of the first pulse" { near [dict get $figures first_swing_v] 0.8 0.005 }
test "first: swing of the run pulse" { near [dict get $figures run_swing_v] 0.6 0.005 }
set high [expr {0.5 * pow(10, 0.2 / 20.0)}]
set path [synth::write $work/first_high.txt $names 690e-9 10e-12 [list first_row $high 0.5 0.6 0.8 1]]
set figures [first_figures $path]
test "first: 0.2 dB high reads 0.2 dB" { near [dict get $figures first_err_db] 0.2 0.005 }
test "first: 0.2 dB high is positive" { near [dict get $figures first_delta_db] 0.2 0.005 }
test "first: smaller swing first" { near [dict get $figures first_swing_v] 0.6 0.005 }
# 30 ns at 0.8 of the amplitude, 20 ns of it inside the 146 ns window:
# 10 log10(1 - 0.36 x 20 / 146) = -0.22 dB
set path [synth::write $work/first_slow.txt $names 690e-9 10e-12 [list first_row 0.5 0.5 0.7 0.7 0.8]]
test "first: a slow restore shows in the first cycles" {
    near [dict get [first_figures $path] first_delta_db] -0.22 0.02
}
proc first_single_row {t} { list [synth::burst $t 0.5 176.67e-9 343.33e-9] 0.0 0.0 0.0 }
set path [synth::write $work/first_single.txt $names 690e-9 10e-12 first_single_row]
refuses "first: one pulse only" "*expected two pulses*" { first_figures $path }
refuses "first: missing file" "*no waveform file*" { first_figures $work/none.txt }
set fh [open $work/first_garbled.txt w]
puts $fh "[join $names " "]\n0 0 0 0 0\n1e-11 0.1 0 0.6a8 0\n2e-11 0 0 0.68 0"
close $fh
refuses "first: garbled number" "*not a number*" { first_figures $work/first_garbled.txt }
proc first_settled_row {t} {
    set row [first_row 0.5 0.5 0.7 0.7 1 $t]
    lset row 2 0.68
    return $row
}
set path [synth::write $work/first_settled.txt $names 690e-9 10e-12 first_settled_row]
refuses "first: vcas not at the drooped rail" "*not at the drooped*" { first_figures $path }
refuses "first: a column missing" "*columns*" { first_figures $work/floor.txt }

# ---- environment -----------------------------------------------------------
refuses "env: a missing variable" "*not set*" { wave::env_number SERPA_NO_SUCH_VARIABLE }
set env(SERPA_TEST_GARBLED) 1.2V
refuses "env: a garbled number" "*not a number*" { wave::env_number SERPA_TEST_GARBLED }

file delete -force $work
puts "meas: $passed passed, $failed failed"
exit [expr {$failed > 0}]
