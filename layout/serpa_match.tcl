# ----------------------------------------------------------------------
# serpa_match.tcl  tapped-capacitor match, its two MIMs drawn
# ----------------------------------------------------------------------
# Run by `make layout`, which writes build/layout/serpa_match.gds. C1
# sits on the left, its top plate the drain port on a top-metal-2 pad at
# its centre, for the coil and the array's drain bus. C2 sits on the
# right with RFOUT on top metal 2 over its top plate; VSSA leaves C2's
# bottom plate on metal 5 at the bottom edge.

source layout/draw.tcl

# ---- sizes ---------------------------------------------------------------
set c1_side    55.64   ;# 4.65 pF, as in spice/serpa_match.spice
set c2_side    37.71   ;# 2.14 pF
set mim_inset  0.6     ;# MIM edge inside the bottom plate (generator)
set top_inset  0.8     ;# top metal 1 edge inside the bottom plate
set gap        6.0     ;# between the two bottom plates

# ---- start ---------------------------------------------------------------
drc off
load serpa_match -force
box 0 0 0 0

# ---- capacitors ------------------------------------------------------------
# The generator stops at 30 um a side; the kit's rules allow 5625 um2 a MIM.
proc mim {name side x} {
    box [snap $x]um 0um [snap $x]um 0um
    magic::gencell sg13g2::cap_cmim $name w $side l $side lmax 60 wmax 60 doports 0
    select cell $name
    set bounds [box values]
    select clear
    return $bounds
}
lassign [mim c1 $c1_side 0] a0 b0 a1 b1
set c2_x [expr {$a1 + $gap}]
lassign [mim c2 $c2_side $c2_x] c0 d0 c1 d1

# ---- out: C1's bottom plate to C2's top plate --------------------------------
# Metal 5 leaves C1's plate into the gap and meets top metal 1 from C2's
# plate through top via 1, clear of both MIMs.
set link_y0 [expr {$d1 / 2.0 - 4.0}]
set link_y1 [expr {$d1 / 2.0 + 4.0}]
rect m5 $a1 $link_y0 [expr {$a1 + 3.5}] $link_y1
rect m6 [expr {$a1 + 1.2}] $link_y0 [expr {$c0 + $top_inset + 1.0}] $link_y1
rect via5 [expr {$a1 + 1.5}] [expr {$link_y0 + 0.5}] [expr {$a1 + 3.0}] [expr {$link_y1 - 0.5}]

# ---- ports on top metal 2 ------------------------------------------------------
# A pad at each top plate's centre, under the 30 um at which top metal 2
# needs slits (Slt.c.TM2)
set pad_half 12.0
foreach plate [list [list $a0 $b0 $a1 $b1 drain] [list $c0 $d0 $c1 $d1 out]] {
    lassign $plate x0 y0 x1 y1 net
    set x [expr {($x0 + $x1) / 2.0}]
    set y [expr {($y0 + $y1) / 2.0}]
    rect m7 [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}]
    rect via6 [expr {$x - $pad_half + 1.0}] [expr {$y - $pad_half + 1.0}] \
        [expr {$x + $pad_half - 1.0}] [expr {$y + $pad_half - 1.0}]
    label_port $net m7 $x $y
}

# ---- VSSA: C2's bottom plate down to a metal-5 tab -------------------------------
rect m5 $c0 -2.0 $c1 $d0
label_port vssa m5 [expr {($c0 + $c1) / 2.0}] -1.0

puts [format "match: %.2f x %.2f um" [expr {$c1 - $a0}] [expr {max($b1, $d1) + 2.0}]]

# ---- write -------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/serpa_match_magic.gds
quit -noprompt
