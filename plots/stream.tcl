# ----------------------------------------------------------------------
# stream.tcl  plot of the main job's transmitted stream
# ----------------------------------------------------------------------
# Reads the tx run that make leaves in build/tx and draws the RF envelope
# with BCLK and the bits sent and read into doc/plot_stream.png.
source [file join [file dirname [info script]] .. meas tx.tcl]
source [file join [file dirname [info script]] stamp.tcl]

set run   build/tx/spec/tx/tt
set work  build/plots
set pattern 110110010
set codes   15,15,15,15,15,15,15,11,11

if {![file exists $run/tx.txt] || ![file exists $run/post.log.cmd]} {
    puts stderr "stream: no tx run in $run (run make first)"
    exit 1
}

# the run must be of this pattern and these codes
set fh [open $run/post.log.cmd r]
set command [read $fh]
close $fh
if {![string match "*meas/tx.tcl $pattern 2 $codes*" $command]} {
    puts stderr "stream: $run was made by another pattern: $command"
    exit 1
}

lassign [tx_figures $run/tx.txt 1.2 $pattern 2 $codes] figures bits read powers
lassign [wave::read $run/tx.txt 3] time rfout bclk
file mkdir $work
set data [open $work/stream.dat w]
foreach point [wave::envelope $time $rfout] {
    lassign $point t v
    puts $data "[expr {1e6 * $t}] $v"
}
close $data
set data [open $work/stream-bclk.dat w]
foreach t $time v $bclk {
    puts $data "[expr {1e6 * $t}] [expr {0.1 * $v / 1.2 - 0.15}]"
}
close $data

# bit labels at each strobe
set starts [wave::edges $time $bclk 0.6 rise]
set first [expr {1e6 * [lindex $starts 0]}]
set labels [list "set label 2 'sent' at [expr {$first - 0.05}],0.58 right" \
                 "set label 3 'read' at [expr {$first - 0.05}],0.51 right"]
set i 10
foreach bit $bits got $read start [lrange $starts 0 [expr {[llength $bits] - 1}]] {
    set x [expr {1e6 * ($start + 1.0 / 6e6)}]
    lappend labels "set label [incr i] '$bit' at $x,0.58 center" \
                   "set label [incr i] '$got' at $x,0.51 center"
}

set summary [join [lmap {code entry} $powers {format "code %d %.2f dBm" $code [lindex $entry 0]}] ", "]
exec gnuplot << "
    set terminal pngcairo size 720,360 font 'DejaVu Sans,9' noenhanced
    set output 'doc/plot_stream.png'
    set grid lc rgb '#d0d0d0'
    set key at graph 0.02, graph 0.55 left top box opaque
    set bmargin 5
    set title 'Whole transmitter at tt, 3 Mb/s: RF envelope into 50 ohm ($summary)'
    set xlabel 'Time (us)'
    set ylabel 'Envelope (V)'
    set yrange \[-0.2:0.65\]
    set xrange \[[expr {$first - 0.35}]:[expr {1e6 * [lindex $time end]}]\]
    [join $labels \n]
    set label 1 '[stamp make {extracted serpa_pa}]' at screen 0.99,0.03 right font ',7'
    plot '$work/stream.dat' with lines lw 2 lc rgb '#c03020' title 'RFOUT envelope', \
         '$work/stream-bclk.dat' with lines lc rgb '#3060a0' title 'BCLK (scaled)'
"
puts "stream: doc/plot_stream.png, bits sent [join $bits {}], read [join $read {}]"
