# ----------------------------------------------------------------------
# serpa_rz.sdc  REF clock and port timing of the RZ logic
# ----------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# REF, 6 MHz
create_clock -name ref -period 166.67 [get_ports refclk]
set ref_period [get_property [get_clocks ref] period]
set_clock_uncertainty -setup 0.2  [get_clocks ref]
set_clock_uncertainty -hold  0.05 [get_clocks ref]

# derate, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Delays count from the REF edge that raises BCLK, as the registers see it
# (the mean arrival once the tree is built). DATA, CODE and M change only
# after a BCLK rise, so never before that edge, and their source is given
# half a REF period. CODE is taken at the next edge, and so is DATA by
# arm at M = 2. M is taken later.
set registers  [at_mean_arrival ref]
set bit_inputs [get_ports {data m[*] code[*]}]
set_input_delay {*}$registers -max [expr {$ref_period / 2}] $bit_inputs
set_input_delay {*}$registers -min 0                        $bit_inputs

# outputs to the kit buffers and the source
set_output_delay {*}$registers -max [expr {$ref_period / 2}] [all_outputs]
set_output_delay {*}$registers -min 0                        [all_outputs]

# PD and RST_N clear every register at once and are released at any time
# against REF, so they get a bound of half a period and no hold check. The
# release passes through two flip-flops, and the other registers keep their
# cleared state (code_q follows CODE) until the hold-off ends.
set clears [get_ports {pd rst_n}]
set_input_delay 0 -clock ref $clears
set_max_delay [expr {$ref_period / 2}] -ignore_clock_latency -from $clears
set_false_path -hold -from $clears
