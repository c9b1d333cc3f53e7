# ----------------------------------------------------------------------
# serpa_pa.tcl  output array, line switches and bias, drawn
# ----------------------------------------------------------------------
# Run by `make layout`, which writes build/layout/serpa_pa.gds. All
# coordinates are in um.

# ---- device sizes ------------------------------------------------------
# total width, length, fingers, as in spice/serpa_pa.spice; dio sizes the
# reference diode and its copy alike
array set size {
    pr      {16     0.13  8}
    cas     {16     0.2   12}
    sw      {8      0.13  6}
    rpr     {4      0.13  2}
    rcas    {4      0.2   3}
    rsw     {2      0.13  2}
    pdp     {0.5    0.13  1}
    pdn     {0.3    0.13  1}
    pds     {4      0.13  1}
    dio     {15     16    1}
    pdi     {8      1     2}
    pout    {120    1     30}
    pgu     {0.5    0.13  1}
    fsw     {24     0.13  6}
    amp     {1      0.13  1}
    amn     {0.5    0.13  1}
    voff    {0.5    0.13  1}
    nand_p  {0.5    0.13  1}
    nand_n  {0.5    0.13  1}
    inv_p   {1      0.13  1}
    inv_n   {0.5    0.13  1}
    nor_p   {1      0.13  1}
    nor_n   {0.5    0.13  1}
}
set ref_w        0.5
set ref_l        168.9
set ref_segments 6

# line switch: pass width, pull-down width, fixed and precharged MIM sides
array set line {
    3 {4    2    36.8  46.9}
    2 {2    1    26    33.2}
    1 {1    0.5  18.4  23.5}
    0 {0.5  0.3  13    16.6}
}

# ---- floorplan -----------------------------------------------------------
# A the 8-leg group, B the 4, C the 2, E the single leg, R the replica,
# D a dummy
set row          {D A B A C A B A E R A B A C A B A D}
array set group_line {A line3 B line2 C line1 E line0}
set column_width 11.0
set array_x      24.0
set peak_ma      11.7   ;# code 15 at fast_hot, 15 legs of 0.78 mA (bias bench)

# gate buses below the source bus, nearest first
set buses        {vdda line3 line2 line1 line0 vcas g arm}
set bus_pitch    1.4

# array heights: source bus, devices, channels, drain bus
set source_bus   {10.6 16.6}
set sw_y         17.0
set src_bar      {19.3 19.9}
set cas_y        20.3
set mid_bar      {22.6 23.2}
set pr_y         24.8
set top_bar      {27.8 29.8}
set dummy_bar    {27.8 28.4}
set drain_bus    {28.8 36.8}

# periphery: tracks below the gate buses, devices below the tracks
set track_top    -1.0
set track_pitch  0.7
set device_top   -35.5

# ---- kit rules used here ---------------------------------------------------
# sheet resistance (ohm/sq) and resistance of a Via2 to Via4 cut (ohm),
# targets of the SG13G2 Process Specification, sections 2.13 and 2.14
array set sheet {m2 0.088 m3 0.088 m5 0.088}
set via_ohm      9.0

# isolated p-well, SG13G2 Layout Rules Rev. 0.4, sections 5.3 (nBuLay)
# and 6.5 (nmosi): nBuLay encloses the well's Activ by 1.24 um (here
# 1.27), NWell keeps 0.39 um from it (0.62) and the NWell-nBuLay ring
# is 0.62 um wide (0.65). The ring is the kit's isolbox section: 1.05 um
# of NWell, nBuLay 0.4 um in from its outer edge. nBuLay keeps 1.0 um
# from unrelated N+ Activ (NBL.e), which sets pr_y above the cascode.
set ring_width   1.05
set ring_inset   0.4
set ring_clear   0.62
set ptap_gap     0.45
set ptap_height  0.4

# ---- drawing helpers -----------------------------------------------------
source layout/draw.tcl

# metal-2 strap from each contact of one parity to height y
proc straps {dev parity y} {
    set bottom [expr {[dict get $dev diff_bottom] + 0.03}]
    set top    [expr {[dict get $dev diff_top] - 0.03}]
    set k 0
    foreach x [dict get $dev contacts] {
        if {$k % 2 == $parity} {
            set y0 [expr {min($y, $bottom)}]
            set y1 [expr {max($y, $top)}]
            rect m2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] $y1
        }
        incr k
    }
}

# gate strip extended on metal 1 to x, then stacked up to metal 'to'
proc gate_out {dev x to} {
    set y [dict get $dev gate_y]
    set first [lindex [dict get $dev contacts] 0]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.08}] $first [expr {$y + 0.08}]
    stack $x $y 1 $to
}

# Isolated p-well of one device: a p-tap strip under it, joined to its
# sources (odd contacts) through Via1 under their metal-2 straps, an
# NWell ring over nBuLay, and the ring's n-tap up its left side, where
# the device's gate line crosses it, so the ring sits at the gate's net.
proc isolated_well {dev} {
    global ring_width ring_inset ring_clear ptap_gap ptap_height
    lassign [dict get $dev box] x0 y0 x1 y1

    # p-tap
    set tap_y1 [expr {[dict get $dev diff_bottom] - $ptap_gap}]
    set tap_y0 [expr {$tap_y1 - $ptap_height}]
    set tap_y  [expr {($tap_y0 + $tap_y1) / 2.0}]
    rect psd $x0 $tap_y0 $x1 $tap_y1
    rect psc [expr {$x0 + 0.1}] [expr {$tap_y - 0.1}] [expr {$x1 - 0.1}] [expr {$tap_y + 0.1}]
    rect m1 $x0 [expr {$tap_y - 0.15}] $x1 [expr {$tap_y + 0.15}]
    set k 0
    foreach x [dict get $dev contacts] {
        if {$k % 2 == 1} {
            rect via1 [expr {$x - 0.1}] [expr {$tap_y - 0.1}] [expr {$x + 0.1}] [expr {$tap_y + 0.1}]
        }
        incr k
    }

    # NWell ring over nBuLay
    set in_x0 [expr {$x0 - $ring_clear}]
    set in_x1 [expr {$x1 + $ring_clear}]
    set in_y0 [expr {$tap_y0 - $ring_clear}]
    set in_y1 [expr {[dict get $dev diff_top] + $ring_clear}]
    set out_x0 [expr {$in_x0 - $ring_width}]
    set out_x1 [expr {$in_x1 + $ring_width}]
    set out_y0 [expr {$in_y0 - $ring_width}]
    set out_y1 [expr {$in_y1 + $ring_width}]
    rect nwell $out_x0 $out_y0 $out_x1 $in_y0
    rect nwell $out_x0 $in_y1 $out_x1 $out_y1
    rect nwell $out_x0 $in_y0 $in_x0 $in_y1
    rect nwell $in_x1 $in_y0 $out_x1 $in_y1
    rect dnwell [expr {$out_x0 + $ring_inset}] [expr {$out_y0 + $ring_inset}] \
        [expr {$out_x1 - $ring_inset}] [expr {$out_y1 - $ring_inset}]

    # n-tap
    set x [expr {($out_x0 + $in_x0) / 2.0}]
    rect nsd [expr {$x - 0.225}] $in_y0 [expr {$x + 0.225}] $in_y1
    rect nsc [expr {$x - 0.1}] [expr {$in_y0 + 0.1}] [expr {$x + 0.1}] [expr {$in_y1 - 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$in_y0 + 0.05}] [expr {$x + 0.15}] [expr {$in_y1 - 0.05}]
}

# ---- start ---------------------------------------------------------------
drc off
load serpa_pa -force
box 0 0 0 0

set column_count [llength $row]
set array_right  [expr {$array_x + $column_count * $column_width}]
set bus_left     1.0
set bus_right    [expr {$array_right + 1.0}]

proc bus_y {name} {
    global buses bus_pitch source_bus
    set index [lsearch $buses $name]
    return [expr {[lindex $source_bus 0] - 1.5 - $index * $bus_pitch}]
}

# ======================================================================
# Array
# ======================================================================

# ---- gate buses ------------------------------------------------------------
foreach name $buses {
    set y [bus_y $name]
    rect m5 $bus_left [expr {$y - 0.4}] $bus_right [expr {$y + 0.4}]
}

# ---- source bus: substrate taps, metal 2 to 5 -----------------------------
lassign $source_bus sb0 sb1
rect psd $bus_left [expr {$sb0 + 0.3}] $bus_right [expr {$sb0 + 0.9}]
rect psc [expr {$bus_left + 0.2}] [expr {$sb0 + 0.5}] \
    [expr {$bus_right - 0.2}] [expr {$sb0 + 0.7}]
rect m1 [expr {$bus_left + 0.1}] [expr {$sb0 + 0.35}] \
    [expr {$bus_right - 0.1}] [expr {$sb0 + 0.85}]
rect m2 $bus_left $sb0 $bus_right $sb1
rect m3 $bus_left $sb0 $bus_right $sb1
rect m5 $bus_left $sb0 $bus_right $sb1
rect via2 [expr {$bus_left + 0.2}] [expr {$sb0 + 1.2}] \
    [expr {$bus_right - 0.2}] [expr {$sb1 - 0.2}]

# ---- columns ---------------------------------------------------------------
# Each column: margin of four metal-4 drops (x + 0.5 .. 2.6), then the
# switch, cascode and protection device stacked on one centre line, the
# protection device in its own isolated p-well.
set unit_count 0
set column 0
# first schematic leg of each group, less one
array set next_leg {A -1 B 7 C 11 E 13}
set columns {}
foreach kind $row {
    set x [expr {$array_x + $column * $column_width}]
    set centre [expr {$x + 6.9}]
    set drops [list [expr {$x + 0.5}] [expr {$x + 1.2}] [expr {$x + 1.9}] [expr {$x + 2.6}]]
    if {$kind eq "R"} {
        set parts {rpr rcas rsw}
    } else {
        set parts {pr cas sw}
    }

    # devices, placed by their centre line
    set placed {}
    foreach part $parts y [list $pr_y $cas_y $sw_y] {
        lassign $size($part) w l nf
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        lappend placed [device sg13_lv_nmos $w $l $nf [expr {$centre - $half}] $y]
    }
    lassign $placed upper middle lower
    isolated_well $upper

    # channel bars on metal 2 and 3
    set bar_x0 [expr {$centre - 3.6}]
    set bar_x1 [expr {$centre + 3.6}]
    if {$kind in {A B C E}} {
        set top $top_bar
    } else {
        set top $dummy_bar
    }
    foreach bar [list $src_bar $mid_bar $top] {
        lassign $bar y0 y1
        rect m2 $bar_x0 $y0 $bar_x1 $y1
        rect m3 $bar_x0 $y0 $bar_x1 $y1
        rect via2 [expr {$bar_x0 + 0.1}] [expr {$y0 + 0.1}] \
            [expr {$bar_x1 - 0.1}] [expr {$y1 - 0.1}]
    }

    # schematic names of a leg's inner nets, which the benches probe
    if {$kind in {A B C E}} {
        set leg [incr next_leg($kind)]
        foreach net {mid src} bar [list $mid_bar $src_bar] {
            box [snap [expr {$bar_x0 + 0.05}]]um [snap [expr {[lindex $bar 0] + 0.3}]]um \
                [snap [expr {$bar_x0 + 0.05}]]um [snap [expr {[lindex $bar 0] + 0.3}]]um
            label xu${leg}_$net c m3
        }
    }

    # straps: drains up, sources down
    straps $upper 0 [lindex $top 1]
    straps $upper 1 [lindex $mid_bar 0]
    straps $middle 0 [lindex $mid_bar 1]
    straps $middle 1 [lindex $src_bar 0]
    straps $lower 0 [lindex $src_bar 1]
    straps $lower 1 [expr {$sb1 - 0.5}]

    # source bus metal 4 between the drops
    rect m4 [expr {$x + 3.1}] $sb0 [expr {$x + $column_width - 0.2}] $sb1
    rect via3 [expr {$x + 3.3}] [expr {$sb0 + 0.2}] \
        [expr {$x + $column_width - 0.4}] [expr {$sb1 - 0.2}]
    rect via4 [expr {$x + 3.3}] [expr {$sb0 + 0.2}] \
        [expr {$x + $column_width - 0.4}] [expr {$sb1 - 0.2}]

    # gates out to the margin
    foreach dev $placed drop [lrange $drops 0 2] {
        gate_out $dev $drop 4
    }
    set top_y [expr {([lindex $dummy_bar 0] + [lindex $dummy_bar 1]) / 2.0}]

    # drops: gate of each device, and the top bar of a replica or dummy
    switch $kind {
        D {
            stack [lindex $drops 3] $top_y 3 4
            rect m3 [lindex $drops 3] [expr {$top_y - 0.25}] $bar_x0 [expr {$top_y + 0.25}]
            set targets {vssa vssa vssa vssa}
        }
        R {
            stack [lindex $drops 3] $top_y 3 4
            rect m3 [lindex $drops 3] [expr {$top_y - 0.25}] $bar_x0 [expr {$top_y + 0.25}]
            set targets {vdda vcas arm vcas}
        }
        default {
            set targets [list vdda $group_line($kind) g {}]
            rect via3 [expr {$bar_x0 + 0.1}] [expr {[lindex $drain_bus 0] + 0.1}] \
                [expr {$bar_x1 - 0.1}] [expr {[lindex $top_bar 1] - 0.1}]
            incr unit_count
        }
    }
    foreach drop $drops target $targets dev [list $upper $middle $lower {}] {
        if {$target eq ""} continue
        if {$dev eq ""} {
            set y0 $top_y
        } else {
            set y0 [dict get $dev gate_y]
        }
        if {$target eq "vssa"} {
            set y1 [expr {($sb0 + $sb1) / 2.0}]
            rect m4 [expr {$drop - 0.15}] [expr {$y1 - 0.25}] [expr {$drop + 0.15}] $y0
            rect via3 [expr {$drop - 0.1}] [expr {$y1 - 0.1}] [expr {$drop + 0.1}] [expr {$y1 + 0.1}]
        } else {
            set y1 [bus_y $target]
            rect m4 [expr {$drop - 0.15}] [expr {$y1 - 0.25}] [expr {$drop + 0.15}] $y0
            rect via4 [expr {$drop - 0.1}] [expr {$y1 - 0.1}] [expr {$drop + 0.1}] [expr {$y1 + 0.1}]
        }
    }
    lappend columns [list $kind $x]
    incr column
}

# ---- drain bus: metal 4, 5, top metal 1 and 2 --------------------------------
# Sized for the code-15 peak at fast_hot (11 mA) by the SG13G2 Process
# Specification, section 2.15: 2 mA/um on metal 2 to 5, 15 and 16 mA/um
# on the top metals, 0.4 mA a via. An 8 um bus carries 16 mA on one
# thin metal alone, and every leg lands on it through a 7 x 0.8 um Via3
# array of 34 cuts (13.6 mA against the leg's 0.73 mA).
lassign $drain_bus db0 db1
set drain_x0 [expr {$array_x + 3.0}]
set drain_x1 [expr {$array_right - 0.5}]
rect m4 $drain_x0 $db0 $drain_x1 $db1
rect m5 $drain_x0 $db0 $drain_x1 $db1
rect m6 $drain_x0 $db0 $drain_x1 $db1
rect m7 $drain_x0 $db0 $drain_x1 $db1
rect via4 [expr {$drain_x0 + 0.2}] [expr {$db0 + 0.2}] [expr {$drain_x1 - 0.2}] [expr {$db1 - 0.2}]
rect via5 [expr {$drain_x0 + 0.4}] [expr {$db0 + 0.4}] [expr {$drain_x1 - 0.4}] [expr {$db1 - 0.4}]
rect via6 [expr {$drain_x0 + 0.6}] [expr {$db0 + 0.6}] [expr {$drain_x1 - 0.6}] [expr {$db1 - 0.6}]

puts "array: $unit_count legs, [expr {$array_right - $array_x}] um wide"

# ======================================================================
# Line switches and bias
# ======================================================================
# One row of devices under one channel, a metal-3 track a net. Drains
# and sources rise to their tracks on metal 2; each gate leaves its
# contact on metal 1 to the right of the device and rises beside it.

set tracks {vdda vcas line3 line2 line1 line0 vssa pdn pd rtop vd pg arm armb feed}
foreach k {3 2 1 0} {
    lappend tracks b$k enb$k nx$k en$k cpk$k sh$k shb$k sy$k
}
proc track_y {net} {
    global tracks track_top track_pitch
    set index [lsearch $tracks $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$track_top - $index * $track_pitch}]
}

# Each track runs only between the first and last points that join it
# (reach and rise, layout/draw.tcl): a full-width track coupled about
# 40 fF into each neighbour.

set cursor 14.0

# one device: kind, size key or {w l nf}, nets of drain, gate, source
proc place {kind dims drain gate source} {
    global size cursor device_top
    if {[llength $dims] == 1} {
        set dims $size($dims)
    }
    lassign $dims w l nf
    set finger [snap [expr {double($w) / $nf}]]
    if {$kind eq "sg13_lv_pmos"} {
        set height [expr {$finger + 0.68}]
        set inset 0.46
    } else {
        set height [expr {$finger + 0.55}]
        set inset 0.15
    }
    set dev [device $kind $w $l $nf [expr {$cursor - $inset}] [expr {$device_top - $height}]]
    set bottom [dict get $dev diff_bottom]
    set k 0
    foreach x [dict get $dev contacts] {
        rise $x [expr {$bottom + 0.03}] [expr {$k % 2 ? $source : $drain}]
        # a contact on a finger under 0.5 um holds too little metal 1 (M1.d)
        if {$finger < 0.5} {
            rect m1 [expr {$x - 0.1}] [expr {$bottom - 0.25}] [expr {$x + 0.1}] [expr {$bottom + 0.25}]
        }
        incr k
    }
    set gate_x [expr {[lindex [dict get $dev contacts] end] + 0.6}]
    set y [dict get $dev gate_y]
    rect m1 [lindex [dict get $dev contacts] 0] [expr {$y - 0.08}] [expr {$gate_x + 0.1}] [expr {$y + 0.08}]
    rect m1 [expr {$gate_x - 0.1}] [expr {$y - 0.08}] [expr {$gate_x + 0.1}] [track_y $gate]
    stack $gate_x [track_y $gate] 1 3
    reach $gate $gate_x
    set cursor [expr {$gate_x + 0.7}]
    return $dev
}

# substrate or well tap, 1 um square
proc tap {net} {
    global cursor device_top
    set x0 [expr {$cursor - 0.2}]
    set y1 [expr {$device_top - 0.4}]
    set x [tap_square $net $x0 $y1]
    rise $x [expr {$y1 - 0.65}] $net
    set cursor [expr {$x0 + 1.9}]
}

# each line's switch sits above its two MIMs; the bias fills the gaps
set x 14.0
foreach k {3 2 1 0} {
    set mim_x($k) $x
    foreach side [lrange $line($k) 2 3] {
        set x [expr {$x + $side + 1.2 + 2.0}]
    }
}
set mim_right $x

proc well {x0 x1} {
    global device_top
    rect nwell $x0 [expr {$device_top - 6.0}] $x1 [expr {$device_top - 0.06}]
}

# ---- line switches -------------------------------------------------------------
# device type, size, drain, gate, source; the size is a key of the size
# table, or the line's pass or pull-down width
set line_devices {
    nmos nand_n enb  bit  nx
    nmos nand_n nx   pdn  vssa
    nmos inv_n  en   enb  vssa
    nmos nor_n  sh   enb  vssa
    nmos nor_n  sh   armb vssa
    nmos inv_n  shb  sh   vssa
    nmos pass   vcas en   line
    nmos pull   line enb  vssa
    nmos pass   cpk  sh   line
    pmos nand_p enb  bit  vdda
    pmos nand_p enb  pdn  vdda
    pmos inv_p  en   enb  vdda
    pmos nor_p  sy   enb  vdda
    pmos nor_p  sh   armb sy
    pmos inv_p  shb  sh   vdda
    pmos pass   vcas enb  line
    pmos pull   cpk  sh   vdda
    pmos pass   cpk  shb  line
}
proc line_switch {k} {
    global line line_devices cursor mim_x
    set cursor [expr {max($cursor, $mim_x($k) + 1.0)}]
    lassign $line($k) pass pull
    set names [list bit b$k enb enb$k nx nx$k en en$k line line$k cpk cpk$k \
        shb shb$k sh sh$k sy sy$k]
    foreach type {nmos pmos} tap_net {vssa vdda} {
        if {$type eq "pmos"} {
            set cursor [expr {$cursor + 2.0}]
            set well_x0 [expr {$cursor - 1.0}]
        }
        tap $tap_net
        foreach {kind dims drain gate source} $line_devices {
            if {$kind ne $type} continue
            if {$dims eq "pass"} {set dims [list $pass 0.13 1]}
            if {$dims eq "pull"} {set dims [list $pull 0.13 1]}
            place sg13_lv_$type $dims [string map $names $drain] \
                [string map $names $gate] [string map $names $source]
        }
        tap $tap_net
    }
    well $well_x0 [expr {$cursor - 0.2}]
    set cursor [expr {$cursor + 2.0}]
}

# ---- bias, NMOS ----------------------------------------------------------------
proc bias_nmos {} {
    global cursor device_top ref_l ref_w ref_segments size
    tap vssa
    place sg13_lv_nmos pdn  pdn  pd   vssa
    place sg13_lv_nmos voff vcas pd   vssa
    place sg13_lv_nmos amn  armb arm  vssa

    # reference diode and its copy, each in two halves as A B B A between
    # dummies; a tap between long devices keeps every diffusion within the
    # latch-up distance of one (LU.b)
    set cursor [expr {$cursor + 0.5}]
    lassign $size(dio) dio_w dio_l
    set half [list [expr {$dio_w / 2.0}] $dio_l 1]
    foreach {drain gate} {vssa vssa vd vd pg vd pg vd vd vd vssa vssa} {
        place sg13_lv_nmos $half $drain $gate vssa
        tap vssa
    }

    # R_ref in series segments, both ends at the top
    set cursor [expr {$cursor + 0.8}]
    set segment_l [expr {double($ref_l) / $ref_segments}]
    set height [expr {$segment_l + 0.86}]
    set top [expr {$device_top - 0.15}]
    set bottom [expr {$device_top - $height + 0.15}]
    for {set i 0} {$i < $ref_segments} {incr i} {
        set x [expr {$cursor + $i * 2.0}]
        set y [expr {$device_top - $height}]
        box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
        magic::gencell sg13g2::rppd ref$i w $ref_w l $segment_l bar 0 guard 0 doports 0
        set x [expr {$x + $ref_w / 2.0}]
        if {$i == 0} {
            rise $x $top rtop
        } elseif {$i == $ref_segments - 1} {
            rise $x $top vd
        }
        if {$i < $ref_segments - 1} {
            set y [expr {$i % 2 ? $top : $bottom}]
            rect m2 [expr {$x - 0.18}] [expr {$y - 0.15}] [expr {$x + 2.18}] [expr {$y + 0.15}]
        }
    }
    set cursor [expr {$cursor + $ref_segments * 2.0 + 0.5}]
    tap vssa
    set cursor [expr {$cursor + 2.0}]
}

# ---- bias, PMOS ----------------------------------------------------------------
proc bias_pmos {} {
    global cursor size
    set well_x0 [expr {$cursor - 1.0}]
    tap vdda
    place sg13_lv_pmos pdp  pdn  pd   vdda
    place sg13_lv_pmos pds  rtop pd   vdda
    place sg13_lv_pmos pgu  pg   pdn  vdda
    place sg13_lv_pmos amp  armb arm  vdda
    place sg13_lv_pmos fsw  feed armb vcas

    # mirror: half the output each side of the diode, dummies at the ends
    lassign $size(pout) pout_w pout_l pout_nf
    set half_out [list [expr {$pout_w / 2.0}] $pout_l [expr {$pout_nf / 2}]]
    set mirror_dummy [list [expr {$pout_w / $pout_nf}] $pout_l 1]
    place sg13_lv_pmos $mirror_dummy vdda vdda vdda
    place sg13_lv_pmos $half_out     feed pg   vdda
    tap vdda
    place sg13_lv_pmos pdi           pg   pg   vdda
    tap vdda
    place sg13_lv_pmos $half_out     feed pg   vdda
    place sg13_lv_pmos $mirror_dummy vdda vdda vdda
    tap vdda
    well $well_x0 [expr {$cursor - 0.2}]
    set cursor [expr {$cursor + 2.0}]
}

line_switch 3
bias_nmos
line_switch 2
bias_pmos
line_switch 1
line_switch 0
set periphery_right $cursor

# ======================================================================
# Group-line decoupling
# ======================================================================
# Each line's fixed MIM, then its precharged one, under its own switch
# group. Bottom plates (metal 5) go to VSSA; top plates leave on top
# metal 1 and drop on metal 4 to their tracks.
set mim_top [expr {$device_top - $ref_l / $ref_segments - 4.9}]
set drops {}
foreach k {3 2 1 0} {
    set cursor $mim_x($k)
    lassign $line($k) pass pull fixed shared
    foreach side [list $fixed $shared] net [list line$k cpk$k] {
        set plate [expr {$side + 1.2}]
        box [snap $cursor]um [snap [expr {$mim_top - $plate}]]um [snap $cursor]um [snap [expr {$mim_top - $plate}]]um
        # the generator stops at 30 um; the kit's rules allow 5625 um2 a MIM
        magic::gencell sg13g2::cap_cmim c_$net w $side l $side lmax 50 wmax 50 doports 0
        set x [expr {$cursor + $plate / 2.0}]
        set y [expr {$mim_top - $plate / 2.0}]

        # top plate up to metal 4
        rect m6 [expr {$x - 1.0}] [expr {$y + $side / 2.0 - 1.0}] [expr {$x + 1.0}] [expr {$mim_top + 3.0}]
        rect m5 [expr {$x - 1.0}] [expr {$mim_top + 1.2}] [expr {$x + 1.0}] [expr {$mim_top + 3.0}]
        rect via5 [expr {$x - 0.6}] [expr {$mim_top + 1.6}] [expr {$x + 0.6}] [expr {$mim_top + 2.6}]
        rect via4 [expr {$x - 0.3}] [expr {$mim_top + 1.8}] [expr {$x + 0.3}] [expr {$mim_top + 2.4}]
        lappend drops [list $x [expr {$mim_top + 1.2}] $net]

        # bottom plate to VSSA
        set xb [expr {$x - $side / 2.0 + 0.2}]
        rect m5 [expr {$xb - 0.6}] [expr {$mim_top - 0.5}] [expr {$xb + 0.6}] [expr {$mim_top + 2.5}]
        rect via4 [expr {$xb - 0.3}] [expr {$mim_top + 1.6}] [expr {$xb + 0.3}] [expr {$mim_top + 2.2}]
        lappend drops [list $xb [expr {$mim_top + 1.3}] vssa]
        set cursor [expr {$cursor + $plate + 2.0}]
    }
}
foreach drop $drops {
    lassign $drop x y net
    reach $net $x
    set track [track_y $net]
    rect m4 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$track + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
}

# ======================================================================
# Tracks, links to the array, ports
# ======================================================================
# array buses down to their tracks at the left end
set x 2.0
foreach net {vdda vcas line3 line2 line1 line0 vssa arm} {
    reach $net $x
    set track [track_y $net]
    if {$net eq "vssa"} {
        set y [expr {($sb0 + $sb1) / 2.0}]
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    } else {
        set y [bus_y $net]
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    rect m4 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.1}] [expr {$track - 0.1}] [expr {$x + 0.1}] [expr {$track + 0.1}]
    set x [expr {$x + 1.0}]
}

set array_centre [expr {($array_x + $array_right) / 2.0}]
label_port drain m7 $array_centre [expr {$db1 - 0.3}]
label_port g     m5 [expr {$bus_left + 0.5}] [bus_y g]
foreach net {b3 b2 b1 b0 pd arm} {
    reach $net 1.8
    label_port $net m3 1.8 [track_y $net]
}
foreach net $tracks {
    if {![info exists span($net)]} {error "track $net joins nothing"}
    lassign $span($net) x0 x1
    set y [track_y $net]
    rect m3 [expr {$x0 - 0.3}] [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
}
label_port vdda  m5 [expr {$bus_left + 0.5}] [bus_y vdda]
label_port vssa  m5 [expr {$array_centre + 0.2}] [expr {$sb1 - 0.3}]

# ======================================================================
# Ground return (design review R11)
# ======================================================================
# Every leg's switch returns its share of the code-15 peak into the
# source bus, which leaves for VSSA at the array's centre (the port).
# The bus is metal 2, 3 and 5 in parallel (metal 4 is cut at each margin
# and left out). A leg's own source straps are in series with it, and so
# are the via arrays of its column, through which the whole leg current
# is taken to climb from metal 2 to metal 5.
set bus_height [expr {$sb1 - $sb0}]
set bus_sheet [expr {1.0 / (1.0 / $sheet(m2) + 1.0 / $sheet(m3) + 1.0 / $sheet(m5))}]
set ohm_per_um [expr {$bus_sheet / $bus_height}]
lassign $size(sw) sw_w sw_l sw_nf
set strap_len [expr {$sw_y + 0.18 - ($sb1 - 0.5)}]
set strap_ohm [expr {$sheet(m2) * $strap_len / 0.2 / ($sw_nf / 2)}]
set leg_ma [expr {$peak_ma / $unit_count}]

# cuts in a via region, at the kit's 0.19 um cut and 0.22 um space
proc cuts {w h} {
    return [expr {int(($w - 0.19) / 0.41 + 1) * int(($h - 0.19) / 0.41 + 1)}]
}
set via2_cuts [cuts $column_width [expr {$sb1 - $sb0 - 1.4}]]
set via34_cuts [cuts [expr {$column_width - 3.7}] [expr {$sb1 - $sb0 - 0.4}]]
set strap_ohm [expr {$strap_ohm + $via_ohm / $via2_cuts + 2 * $via_ohm / $via34_cuts}]

set legs {}
set tap {}
foreach entry $columns {
    lassign $entry kind x
    if {$kind in {A B C E}} {lappend legs [expr {$x + 6.9}]}
    if {$kind eq "R"} {set tap [expr {$x + 6.9}]}
}
proc bus_volts {position} {
    global legs array_centre ohm_per_um leg_ma
    set volts 0.0
    foreach leg $legs {
        if {($leg - $array_centre) * ($position - $array_centre) <= 0} continue
        set shared [expr {min(abs($leg - $array_centre), abs($position - $array_centre))}]
        set volts [expr {$volts + $leg_ma * 1e-3 * $ohm_per_um * $shared}]
    }
    return $volts
}
set tap_volts [bus_volts $tap]
set worst 0.0
foreach leg $legs {
    set drop [expr {abs([bus_volts $leg] + $leg_ma * 1e-3 * $strap_ohm - $tap_volts)}]
    set worst [expr {max($worst, $drop)}]
}
puts [format "ground return: bus %.4f ohm/um, leg %.3f ohm (%d and %d cuts), %.3f mA a leg" \
    $ohm_per_um $strap_ohm $via2_cuts $via34_cuts $leg_ma]
puts [format "ground_drop_mv = %.3f" [expr {$worst * 1e3}]]
if {$worst > 3e-3} {
    puts stderr "ground return drop over 3 mV"
    exit 1
}

# ---- write -------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/serpa_pa_magic.gds
quit -noprompt
