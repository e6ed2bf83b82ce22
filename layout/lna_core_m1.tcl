#------------------------------------------------------------------------------
# lna_core_m1.tcl    M1 with its gate, drain and source wiring
#------------------------------------------------------------------------------

# lna_core.tcl sources this into the top cell after its floor plan, which
# sets the row centres, the finger pitch and the bar edge.

#------------------------------------------------------------------------------
# Fingers and dummies
#------------------------------------------------------------------------------

# Two rows of 50 fingers. Fingers sit on a 0.48 um pitch, so column k of a
# row (k = 0 to 50) is centred at (k - 25) * 0.48 um. Even columns are SRC
# and odd ones DRN, so both row ends are source.
foreach {name y} [list XM1A $row_a XM1B $row_b] {
    lna_core::device sky130_fd_pr__nfet_01v8 $name 0 0 $y \
        {w 5 l 0.15 nf 50 guard 0}
    lna_core::device sky130_fd_pr__nfet_01v8 ${name}_DW 0 -$dummy_x $y \
        {w 5 l 0.15 nf 1 guard 0}
    lna_core::device sky130_fd_pr__nfet_01v8 ${name}_DE 0 $dummy_x $y \
        {w 5 l 0.15 nf 1 guard 0}
}

# dummies tied to the ring
foreach y [list $row_a $row_b] {
    lna_core::rect metal1 -13.9 [expr {$y - 2.89}] -12.445 [expr {$y + 2.89}]
    lna_core::rect metal1 12.445 [expr {$y - 2.89}] 13.9 [expr {$y + 2.89}]
}

#------------------------------------------------------------------------------
# Drain and source
#------------------------------------------------------------------------------

# column vias
foreach y [list $row_a $row_b] {
    for {set k 0} {$k <= 50} {incr k} {
        set x [expr {($k - 25) * $pitch}]
        set x1 [expr {$x - 0.13}]
        set x2 [expr {$x + 0.13}]
        if {$k % 2 == 0} {
            lna_core::rect via1 $x1 [expr {$y - $bar_edge + 0.1}] $x2 [expr {$y - 0.3}]
        } else {
            lna_core::rect via1 $x1 [expr {$y + 0.3}] $x2 [expr {$y + $bar_edge - 0.1}]
        }
    }
}

# Drain and source bars. The stage draws up to 6.8 mA (ff_1v98_85), and the
# kit's technology LEF allows an average of 2.8 mA/um on metal1 and metal2 and
# 6.8 mA/um on metal3 and metal4 at a junction temperature of 90 C. Every wire
# of M1's current is sized for 7 mA against those figures: 3.5 mA a row over
# 1.7 um of metal2 is 2.1 mA/um.
foreach y [list $row_a $row_b] {
    lna_core::rect metal2 -12.3 [expr {$y + 0.2}] 18.0 [expr {$y + $bar_edge}]
    lna_core::rect metal2 -12.3 [expr {$y - $bar_edge}] 22.0 [expr {$y - 0.2}]
}

# trunks, 7 mA over 3 um of metal3 (2.3 mA/um), about 30 via2 cuts a row
lna_core::rect metal3 15.0 [expr {$row_b + 0.2}] 18.0 [expr {$row_a + $bar_edge}]
lna_core::rect metal3 19.0 -4.0 22.0 [expr {$row_a - 0.2}]
foreach y [list $row_a $row_b] {
    lna_core::rect via2 15.2 [expr {$y + 0.3}] 17.8 [expr {$y + $bar_edge - 0.1}]
    lna_core::rect via2 19.2 [expr {$y - $bar_edge + 0.1}] 21.8 [expr {$y - 0.3}]
}

#------------------------------------------------------------------------------
# Gate
#------------------------------------------------------------------------------

# Gate pads alternate between the top and bottom of the fingers, so every
# row has a strap on both sides, joined on metal2 at the west.
foreach y [list $row_a $row_b] {
    foreach {y1 y2} [list [expr {$y + 2.66}] [expr {$y + 3.16}] \
                          [expr {$y - 3.16}] [expr {$y - 2.66}]] {
        lna_core::rect metal1 -12.0 $y1 12.0 $y2
        lna_core::rect via1   -11.9 $y1 11.9 $y2
        lna_core::rect metal2 -16.6 $y1 12.0 $y2
    }
}

# Bars at both ends. At L = 0.15 um the generator contacts each finger at one
# end only, even fingers at the bottom and odd ones at the top, so a poly bar
# joins every end and each bare end gets a licon and mcon of its own under the
# strap. The bar keeps 0.075 um off the diffusion and the licons 0.19 um, as
# the generator's own pads do.
set bar_x [expr {24.5 * $pitch + 0.165}]
foreach y [list $row_a $row_b] {
    foreach side {1 -1} {
        set bar_y1 [expr {$y + $side * 2.575}]
        set bar_y2 [expr {$y + $side * 2.94}]
        set cut_y1 [expr {$y + $side * 2.69}]
        set cut_y2 [expr {$y + $side * 2.86}]
        lna_core::rect poly   -$bar_x [expr {min($bar_y1, $bar_y2)}] \
            $bar_x [expr {max($bar_y1, $bar_y2)}]
        lna_core::rect locali -$bar_x [expr {min($cut_y1, $cut_y2)}] \
            $bar_x [expr {max($cut_y1, $cut_y2)}]
        for {set j [expr {$side > 0 ? 0 : 1}]} {$j < 50} {incr j 2} {
            set x [expr {($j - 24.5) * $pitch}]
            lna_core::stack {pc mcon} [expr {$x - 0.085}] \
                [expr {min($cut_y1, $cut_y2)}] [expr {$x + 0.085}] \
                [expr {max($cut_y1, $cut_y2)}]
        }
    }
}

# trunk to the CB band and RB
lna_core::rect metal2 -16.6 -3.16 -15.0 10.16
lna_core::stack {via2 via3} -16.5 2.0 -15.1 5.0
lna_core::rect metal3 -16.6 1.9 -15.0 5.1
