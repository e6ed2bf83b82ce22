#------------------------------------------------------------------------------
# lna_core_damp.tcl    Input damping resistor of the drawn core
#------------------------------------------------------------------------------

# RDAMP stands in the free corner under CB's east column. Its RFG end is
# strapped up to CB's south strip on metal4, and its VSS end runs along the
# south edge on metal1 to the VSS port.
set damp_x   -37.0
set damp_y   -34.0
set damp_l     6
set damp_end [expr {$damp_l / 2 + 1.0}]

lna_core::device sky130_fd_pr__res_high_po_0p69 XRDAMP 0 $damp_x $damp_y \
    [list l $damp_l]
lassign [lmap value [select bbox] {magic::i2u $value}] ring_x1 ring_y1 ring_x2 ring_y2
if {$ring_y2 > $rfg_south - 3.0 || $ring_y1 < $south + 3.0} {
    lna_core::fail "XRDAMP spans $ring_y1 to $ring_y2, outside its corner"
}

#------------------------------------------------------------------------------
# RFG end
#------------------------------------------------------------------------------

set top   [expr {$damp_y + $damp_end}]
set land  [expr {$ring_y2 + 1.0}]
lna_core::rect  via1   [expr {$damp_x - 0.25}] [expr {$top - 0.9}] \
    [expr {$damp_x + 0.25}] [expr {$top + 0.9}]
lna_core::rect  metal2 [expr {$damp_x - 0.4}] [expr {$top - 0.9}] \
    [expr {$damp_x + 0.4}] [expr {$land + 1.6}]
lna_core::stack {metal2 metal3} [expr {$damp_x - 0.8}] $land \
    [expr {$damp_x + 0.8}] [expr {$land + 1.6}]
lna_core::stack {via2 via3} [expr {$damp_x - 0.7}] [expr {$land + 0.1}] \
    [expr {$damp_x + 0.7}] [expr {$land + 1.5}]
lna_core::rect  metal4 [expr {$damp_x - 0.8}] $land \
    [expr {$damp_x + 0.8}] [expr {$rfg_south + 0.5}]

#------------------------------------------------------------------------------
# VSS end
#------------------------------------------------------------------------------

# The bottom terminal joins the resistor's own guard ring, whose metal1 then
# runs down and along the south edge to the VSS port.
set bottom [expr {$damp_y - $damp_end}]
lna_core::rect metal1 [expr {$damp_x - 0.25}] [expr {$ring_y1 + 0.1}] \
    [expr {$damp_x + 0.25}] $bottom
lna_core::rect metal1 [expr {$damp_x - 0.3}] [expr {$south + 0.2}] \
    [expr {$damp_x + 0.3}] [expr {$ring_y1 + 0.3}]
lna_core::rect metal1 [expr {$damp_x - 0.3}] [expr {$south + 0.2}] \
    [expr {$vss_x2 - 0.2}] [expr {$south + 1.2}]
lna_core::rect metal2 [expr {$vss_x1 + 0.2}] [expr {$south + 0.2}] \
    [expr {$vss_x2 - 0.2}] [expr {$south + 1.2}]
lna_core::stack {via1 via2} [expr {$vss_x1 + 0.3}] [expr {$south + 0.3}] \
    [expr {$vss_x2 - 0.3}] [expr {$south + 1.1}]
