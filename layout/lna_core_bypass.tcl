#------------------------------------------------------------------------------
# lna_core_bypass.tcl    Low-gain bypass and termination switches
#------------------------------------------------------------------------------

# lna_core.tcl sources this into the top cell after CB. The places come from
# its floor plan, its bias ports and CB's south RFG strip.

#------------------------------------------------------------------------------
# Switches
#------------------------------------------------------------------------------

# Both switches have their gate pads strapped on metal1 above and below the
# fingers, joined outside the ring and dropped to the ENB lane.
proc lna_core::switch {name x y join_x1 join_x2 enb_y1} {
    lna_core::device sky130_fd_pr__nfet_01v8 $name 0 $x $y {w 5 l 0.15 nf 4}
    set top_x1    [expr {min($join_x1, $x - 0.5)}]
    set top_x2    [expr {max($join_x2, $x + 0.9)}]
    set bottom_x1 [expr {min($join_x1, $x - 1.0)}]
    set bottom_x2 [expr {max($join_x2, $x + 0.4)}]
    lna_core::rect metal1 $top_x1    [expr {$y + 2.66}] $top_x2    [expr {$y + 2.89}]
    lna_core::rect metal1 $bottom_x1 [expr {$y - 2.89}] $bottom_x2 [expr {$y - 2.66}]
    lna_core::rect metal1 $join_x1 $enb_y1 $join_x2 [expr {$y + 2.89}]
    lna_core::rect via1 [expr {$join_x1 + 0.07}] [expr {$enb_y1 + 0.04}] \
        [expr {$join_x2 - 0.07}] [expr {$enb_y1 + 0.36}]
}

# source columns at one level and drain columns at another
proc lna_core::columns {x level offsets} {
    foreach offset $offsets {
        set column [expr {$x + $offset}]
        lna_core::rect via1 [expr {$column - 0.13}] [expr {$level - 0.16}] \
            [expr {$column + 0.13}] [expr {$level + 0.16}]
    }
}

#------------------------------------------------------------------------------
# ENB and RFG lanes
#------------------------------------------------------------------------------

# ENB lane from the bias trunk east to both switches
lassign [lna_core::port_box $bias_ports ENB $bias_x $bias_y] enb_x1 y1 enb_x2 y2
lna_core::rect metal3 $enb_x1 [expr {$y2 - 0.5}] $enb_x2 [expr {$enb_y2 + 0.1}]
lna_core::rect via2   [expr {$enb_x1 + 0.1}] [expr {$enb_y1 + 0.04}] \
    [expr {$enb_x2 - 0.1}] [expr {$enb_y2 - 0.04}]
lna_core::rect metal2 $enb_x1 $enb_y1 [expr {$bypass_x + 2.45}] $enb_y2

# RFG from the south strip of CB, along the lane to CTERM and RBYP
# The turn stands 0.4 um clear of CB's top plate, as wide metal4 must.
lna_core::rect metal4 $cb_east $rfg_south [expr {$cb_east + 1.4}] \
    [expr {$rfg_south + 0.5}]
lna_core::rect metal4 [expr {$cb_east + 0.4}] $rfg_south \
    [expr {$cb_east + 1.4}] $rfg_y2
lna_core::rect metal4 [expr {$cb_east + 0.4}] $rfg_y1 [expr {$rbyp_x + 1.5}] $rfg_y2

#------------------------------------------------------------------------------
# Termination
#------------------------------------------------------------------------------

# termination switch, source to the M1 ring, drain to CTERM's bottom plate
lna_core::switch XTERM $term_x $term_y [expr {$term_x - 2.4}] \
    [expr {$term_x - 2.0}] $enb_y1
set level [expr {$term_y + 1.6}]
lna_core::columns $term_x $level {-0.96 0 0.96}
lna_core::rect via1   [expr {$ring_x + $ring_w / 2 - 0.13}] [expr {$level - 0.16}] \
    [expr {$ring_x + $ring_w / 2 + 0.13}] [expr {$level + 0.16}]
lna_core::rect metal2 [expr {$ring_x + 0.05}] [expr {$level - 0.2}] \
    [expr {$term_x + 1.11}] [expr {$level + 0.2}]
set level [expr {$term_y - 1.6}]
lna_core::columns $term_x $level {-0.48 0.48}
# via2 kept 0.1 um clear of the capacitor's top plate
lna_core::rect metal2 [expr {$term_x - 0.63}] [expr {$level - 0.2}] \
    [expr {$cterm_x - 7.0}] [expr {$level + 0.2}]
lna_core::rect via2   [expr {$cterm_x - 7.7}] [expr {$level - 0.16}] \
    [expr {$cterm_x - 7.1}] [expr {$level + 0.16}]
lna_core::rect metal3 [expr {$cterm_x - 7.8}] [expr {$level - 0.3}] \
    [expr {$cterm_x - 6.8}] [expr {$level + 0.3}]

# CTERM, top plate on RFG
lna_core::device sky130_fd_pr__cap_mim_m3_1 XCTERM 0 $cterm_x $cterm_y \
    {w 12 l 12}
lna_core::rect metal4 [expr {$cterm_x - 2.2}] $rfg_y1 [expr {$cterm_x + 1.8}] \
    [expr {$cterm_y - 5.5}]

#------------------------------------------------------------------------------
# Bypass
#------------------------------------------------------------------------------

# RBYP, RFG at the south end and BYP at the north
lna_core::device sky130_fd_pr__res_generic_po XRBYP 0 $rbyp_x $rbyp_y {w 3 l 9}
lna_core::via_stack [expr {$rbyp_x - 1.2}] $rfg_y1 [expr {$rbyp_x + 1.2}] \
    [expr {$rbyp_y - 4.9}]

# bypass switch, source up to SRC, drain across to RBYP
lna_core::switch XBYPASS $bypass_x $bypass_y [expr {$bypass_x + 2.05}] \
    [expr {$bypass_x + 2.45}] $enb_y1
set level [expr {$bypass_y + 1.6}]
lna_core::columns $bypass_x $level {-0.96 0 0.96}
lna_core::rect metal2 [expr {$bypass_x - 1.15}] [expr {$level - 0.2}] \
    [expr {$bypass_x + 1.15}] [expr {$level + 0.2}]
lna_core::rect via2   [expr {$bypass_x - 1.05}] [expr {$level - 0.16}] \
    [expr {$bypass_x + 1.05}] [expr {$level + 0.16}]
lna_core::rect metal3 [expr {$bypass_x - 1.15}] [expr {$level - 0.2}] \
    [expr {$bypass_x + 1.15}] -3.9
set level [expr {$bypass_y - 1.6}]
lna_core::columns $bypass_x $level {-0.48 0.48}
lna_core::rect metal2 [expr {$rbyp_x}] [expr {$level - 0.2}] \
    [expr {$bypass_x + 0.63}] [expr {$level + 0.2}]
lna_core::rect metal2 $rbyp_x [expr {$level - 0.2}] [expr {$rbyp_x + 1.0}] \
    [expr {$rbyp_y + 6.0}]
lna_core::rect via1   [expr {$rbyp_x + 0.1}] [expr {$rbyp_y + 5.1}] \
    [expr {$rbyp_x + 0.9}] [expr {$rbyp_y + 5.9}]
