#------------------------------------------------------------------------------
# lna_core.tcl    Drawn core of the amplifier stage
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

namespace eval lna_core {}

# Magic carries on after a script error and exits with 0, so a failure must
# end the run itself.
proc lna_core::fail {message} {
    puts stderr "lna_core.tcl: $message"
    exit 1
}

proc lna_core::device {device name orientation x y parameters} {
    set parameters [magic::gencell_defaults $device sky130 $parameters]
    set parameters [sky130::${device}_check $parameters]
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    select cell [getcell $cell $orientation child 0 0 parent ${x}um ${y}um]
    identify $name
}

proc lna_core::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc lna_core::stack {layers x1 y1 x2 y2} {
    foreach layer $layers {
        lna_core::rect $layer $x1 $y1 $x2 $y2
    }
}

proc lna_core::frame {layers x1 y1 x2 y2 width} {
    set inner_x1 [expr {$x1 + $width}]
    set inner_y1 [expr {$y1 + $width}]
    set inner_x2 [expr {$x2 - $width}]
    set inner_y2 [expr {$y2 - $width}]
    lna_core::stack $layers $x1       $y1       $x2       $inner_y1
    lna_core::stack $layers $x1       $inner_y2 $x2       $y2
    lna_core::stack $layers $x1       $y1       $inner_x1 $y2
    lna_core::stack $layers $inner_x2 $y1       $x2       $y2
}

# metal1 to metal4, vias kept 0.1 um inside the metal
proc lna_core::via_stack {x1 y1 x2 y2} {
    lna_core::stack {metal2 metal3} $x1 $y1 $x2 $y2
    lna_core::stack {via1 via2 via3} [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
        [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc lna_core::pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

proc lna_core::probe {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# Ports and outline of a subcell in its own um, read before the top cell is
# opened. findlabel needs the cell's own box, hence the select.
proc lna_core::read_ports {cell names} {
    load $cell
    select top cell
    set outline [lmap value [box values] {magic::i2u $value}]
    set ports [dict create outline $outline]
    foreach name $names {
        select top cell
        set cell_box [box values]
        findlabel $name
        if {[box values] eq $cell_box} {
            lna_core::fail "$cell has no label $name"
        }
        dict set ports $name [lmap value [box values] {magic::i2u $value}]
    }
    select clear
    return $ports
}

# A subcell port as a box in the top cell, for a subcell placed at x, y
proc lna_core::port_box {ports name x y} {
    lassign [dict get $ports $name] x1 y1 x2 y2
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

#------------------------------------------------------------------------------
# Subcells
#------------------------------------------------------------------------------

set ::echtr_nested 1
set layout_folder [file dirname [info script]]
foreach script {supply_filter.tcl bias_cgm.tcl} {
    if {[catch {source [file join $layout_folder $script]} message]} {
        lna_core::fail "$script: $message"
    }
}

set filter_ports [lna_core::read_ports supply_filter {VDD VSS VDDF VDDB}]
set bias_ports   [lna_core::read_ports bias_cgm {VDDB VSS EN LOWGAIN VBIAS REPLICA ENB}]

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

# M1 rows and the replica row, centre lines
set pitch       0.48
set row_a       7.0
set row_b       0.0
set row_c      -7.0
set dummy_x    12.78
set bar_edge    1.9

# guard ring, inner edge
set ring_x     13.6
set ring_y     10.7
set ring_w      0.6

set rb_x      -19.5
set rb_y       -6.0

# CB units, metal3 half sizes once turned
set cb_gap      2.0
set cb_middle   3.5
set cb_east   -24.0
set cb_half_x  12.7
set cb_half_y  13.43

set ct_x       36.0
set ct_y       20.5

# bypass and termination, east of the ring under SRC
set term_x     17.6
set term_y    -11.5
set cterm_x    28.2
set cterm_y   -11.5
set rbyp_x     39.5
set rbyp_y    -11.0
set bypass_x   45.0
set bypass_y  -10.0
set enb_y1    -19.9
set enb_y2    -19.5
set rfg_y1    -19.2
set rfg_y2    -18.2

set cb_north       [expr {$cb_middle + $cb_gap / 2 + $cb_half_y}]
set cb_south       [expr {$cb_middle - $cb_gap / 2 - $cb_half_y}]
set cb_column_east [expr {$cb_east - $cb_half_x}]
set cb_column_west [expr {$cb_column_east - 2 * $cb_half_x - 1.5}]
set cb_west        [expr {$cb_column_west - $cb_half_x}]

# The filter's VDD and VDDB lanes run down west of CB, so the filter's west
# edge is the core's. The bias sits under M1 with its VBIAS trunk just east
# of the replica's REPLICA lane.
set filter_x [expr {$cb_west - 15.5}]
set filter_y 40.0
set east     [expr {$filter_x + [lindex [dict get $filter_ports outline] 2]}]
set bias_x   [expr {-0.3 - [lindex [dict get $bias_ports VBIAS] 0]}]
set bias_y   [expr {-20.0 - [lindex [dict get $bias_ports outline] 3]}]
set south    [expr {$bias_y - 8.0}]

load lna_core -silent
box values 0 0 0 0

#------------------------------------------------------------------------------
# M1 and its dummies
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

# dummies tied to the ring
foreach y [list $row_a $row_b] {
    lna_core::rect metal1 -13.9 [expr {$y - 2.89}] -12.445 [expr {$y + 2.89}]
    lna_core::rect metal1 12.445 [expr {$y - 2.89}] 13.9 [expr {$y + 2.89}]
}

#------------------------------------------------------------------------------
# Replica
#------------------------------------------------------------------------------

# The replica is one more row of M1's fingers, south of M1, with its own
# dummies. Column 1 is REPLICA and columns 0 and 2 are VSS.
lna_core::device sky130_fd_pr__nfet_01v8 XREPLICA 0 0 $row_c \
    {w 5 l 0.15 nf 2 guard 0}
lna_core::device sky130_fd_pr__nfet_01v8 XREPLICA_DW 0 -1.3 $row_c \
    {w 5 l 0.15 nf 1 guard 0}
lna_core::device sky130_fd_pr__nfet_01v8 XREPLICA_DE 0 1.3 $row_c \
    {w 5 l 0.15 nf 1 guard 0}

lna_core::rect metal1 -1.635 -10.9 -0.965 [expr {$row_c + 2.89}]
lna_core::rect metal1  0.965 -10.9  1.635 [expr {$row_c + 2.89}]
lna_core::rect metal1 -0.965 -7.5 -0.5 -6.5
lna_core::rect metal1  0.5   -7.5  0.965 -6.5

# gate, top pad and bottom pad
lna_core::rect via1    0.11 -4.34  0.37 -4.02
lna_core::rect via1   -0.37 -9.98 -0.11 -9.66
lna_core::rect metal2  0.11 -4.34  2.2  -4.02
lna_core::rect metal2 -0.37 -9.98  2.2  -9.66
lna_core::rect metal2  1.8  -16.0  2.2  -4.02

# drain
lna_core::rect via1   -0.13 -8.0  0.13 -6.0
lna_core::rect metal2 -3.0  -8.0  0.13 -6.0
lna_core::rect metal2 -3.0  -16.0 -2.6 -6.0

#------------------------------------------------------------------------------
# Guard ring
#------------------------------------------------------------------------------

set ring_x1 [expr {-$ring_x - $ring_w}]
set ring_y1 [expr {-$ring_y - $ring_w}]
set ring_x2 [expr {$ring_x + $ring_w}]
set ring_y2 [expr {$ring_y + $ring_w}]
set inset   [expr {($ring_w - 0.17) / 2}]
lna_core::frame {psubdiff locali metal1} $ring_x1 $ring_y1 $ring_x2 $ring_y2 \
    $ring_w
lna_core::frame {psubdiffcont mcon} [expr {$ring_x1 + $inset}] \
    [expr {$ring_y1 + $inset}] [expr {$ring_x2 - $inset}] \
    [expr {$ring_y2 - $inset}] 0.17

#------------------------------------------------------------------------------
# RB
#------------------------------------------------------------------------------

lna_core::device sky130_fd_pr__res_high_po_0p69 XRB 0 $rb_x $rb_y {l 10}

# G end to the gate trunk, VBIAS end south
lna_core::rect via1   -19.75 -0.9  -19.25 0.9
lna_core::rect metal2 -19.75 -0.9  -15.0  0.9
lna_core::rect via1   -19.75 -12.9 -19.25 -11.1
lna_core::rect metal2 -19.75 -16.0 -19.25 -11.1

# VBIAS joined on metal3, across REPLICA
lna_core::rect via2   -19.7 -15.95 -19.3 -15.25
lna_core::rect via2    1.8  -15.95  2.2  -15.25
lna_core::rect metal3 -19.75 -16.0 2.2 -15.2

# RB's own ring to the M1 ring
lna_core::rect locali -18.6 -7.0 -13.9 -6.5

#------------------------------------------------------------------------------
# Gate trunk
#------------------------------------------------------------------------------

lna_core::rect metal2 -16.6 -3.16 -15.0 10.16
lna_core::stack {via2 via3} -16.5 2.0 -15.1 5.0
lna_core::rect metal3 -16.6 1.9 -15.0 5.1

#------------------------------------------------------------------------------
# CB
#------------------------------------------------------------------------------

# Four 25 um units in two rows. The top row is turned so its bottom-plate
# strip faces north and the bottom row so its strip faces south, so the top
# plates face each other across a metal4 gate band in the middle.
foreach {name orientation x y} [list \
        XCB1 270 $cb_column_west $cb_north \
        XCB2 270 $cb_column_east $cb_north \
        XCB3 90  $cb_column_west $cb_south \
        XCB4 90  $cb_column_east $cb_south] {
    lna_core::device sky130_fd_pr__cap_mim_m3_1 $name $orientation $x $y \
        {w 25 l 25}
}

# gate band across the top plates and on to the trunk
lna_core::rect metal4 [expr {$cb_west + 0.9}] [expr {$cb_middle - 2.0}] \
    -15.0 [expr {$cb_middle + 2.0}]

# RFG strips joined at the west
set rfg_north [expr {$cb_north + $cb_half_y}]
set rfg_south [expr {$cb_south - $cb_half_y}]
lna_core::rect metal4 [expr {$cb_west - 2.0}] [expr {$rfg_north - 0.5}] \
    $cb_east $rfg_north
lna_core::rect metal4 [expr {$cb_west - 2.0}] $rfg_south \
    $cb_east [expr {$rfg_south + 0.5}]
lna_core::rect metal4 [expr {$cb_west - 2.0}] $rfg_south \
    [expr {$cb_west - 0.5}] $rfg_north

#------------------------------------------------------------------------------
# Drain and source trunks
#------------------------------------------------------------------------------

# 7 mA over 3 um of metal3 (2.3 mA/um), about 30 via2 cuts a row
lna_core::rect metal3 15.0 [expr {$row_b + 0.2}] 18.0 [expr {$row_a + $bar_edge}]
lna_core::rect metal3 19.0 -4.0 22.0 [expr {$row_a - 0.2}]
foreach y [list $row_a $row_b] {
    lna_core::rect via2 15.2 [expr {$y + 0.3}] 17.8 [expr {$y + $bar_edge - 0.1}]
    lna_core::rect via2 19.2 [expr {$y - $bar_edge + 0.1}] 21.8 [expr {$y - 0.3}]
}

#------------------------------------------------------------------------------
# CT
#------------------------------------------------------------------------------

lna_core::device sky130_fd_pr__cap_mim_m3_1 XCT 0 $ct_x $ct_y {w 22.7 l 22.7}

# DRN to the top plate and the east edge, 7 mA over 5.5 um of metal4
# (1.3 mA/um)
lna_core::rect via3   15.2 2.5 17.8 7.0
lna_core::rect metal4 15.0 2.0 $east 7.5
lna_core::rect metal4 [expr {$ct_x - 10.0}] 7.5 [expr {$ct_x + 6.0}] \
    [expr {$ct_y - 6.0}]

# SRC to the east edge, 7 mA over 3 um of metal3 (2.3 mA/um)
lna_core::rect metal3 19.0 -4.0 $east -1.0

# VDDF from the bottom-plate strip up to the filter's band (4 um of metal4)
lna_core::rect metal4 [expr {$ct_x + 12.0}] [expr {$ct_y - 11.0}] \
    [expr {$ct_x + 16.0}] 38.0

#------------------------------------------------------------------------------
# Bypass and termination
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

#------------------------------------------------------------------------------
# Supply filter
#------------------------------------------------------------------------------

box values 0 0 0 0
select cell [getcell supply_filter 0 child 0 0 \
    parent ${filter_x}um ${filter_y}um]
identify XFIL

# VDDF band along the filter's south edge, 7 mA over 4 um of metal4 (1.8 mA/um)
lassign [lna_core::port_box $filter_ports VDDF $filter_x $filter_y] x1 y1 x2 y2
lna_core::rect      metal1 $x1 34.0 $x2 $y2
lna_core::via_stack $x1 34.0 $x2 38.0
lna_core::rect      metal4 $x1 34.0 $east 38.0

# VSS sheet down to the M1 ring
lassign [lna_core::port_box $filter_ports VSS $filter_x $filter_y] x1 y1 x2 y2
lna_core::rect  metal3 -5.0 $ring_y 5.0 [expr {$y1 + 1.0}]
lna_core::stack {via1 via2} -4.9 [expr {$ring_y + 0.05}] 4.9 \
    [expr {$ring_y2 - 0.05}]

# VDD lane down the west edge, 7 mA over 4.4 um of metal4 (1.6 mA/um)
lassign [lna_core::port_box $filter_ports VDD $filter_x $filter_y] \
    vdd_x1 y1 vdd_x2 y2
lna_core::rect      metal1 $vdd_x1 34.0 $vdd_x2 $y2
lna_core::via_stack $vdd_x1 34.0 $vdd_x2 38.0
lna_core::rect      metal4 $vdd_x1 $south $vdd_x2 38.0

# VDDB lane down the west edge and under the bias to its port
lassign [lna_core::port_box $filter_ports VDDB $filter_x $filter_y] \
    vddb_x1 y1 vddb_x2 vddb_top
lassign [lna_core::port_box $bias_ports VDDB $bias_x $bias_y] x1 y1 x2 y2
set vddb_y1 [expr {$bias_y - 5.0}]
set vddb_y2 [expr {$bias_y - 3.0}]
lna_core::rect metal1 $vddb_x1 $vddb_y1 $vddb_x2 $vddb_top
lna_core::rect via1   [expr {$vddb_x1 + 0.1}] [expr {$vddb_y1 + 0.1}] \
    [expr {$vddb_x2 - 0.1}] [expr {$vddb_y2 - 0.1}]
lna_core::rect metal2 $vddb_x1 $vddb_y1 $x2 $vddb_y2
lna_core::rect via2   [expr {$x1 + 0.1}] [expr {$vddb_y1 + 0.1}] \
    [expr {$x2 - 0.1}] [expr {$vddb_y2 - 0.1}]
lna_core::rect metal3 $x1 $vddb_y1 $x2 [expr {$y1 + 0.5}]

#------------------------------------------------------------------------------
# Bias
#------------------------------------------------------------------------------

box values 0 0 0 0
select cell [getcell bias_cgm 0 child 0 0 \
    parent ${bias_x}um ${bias_y}um]
identify XBIAS

# VBIAS trunk up to the metal3 join
lassign [lna_core::port_box $bias_ports VBIAS $bias_x $bias_y] x1 y1 x2 y2
lna_core::rect metal3 $x1 [expr {$y2 - 0.5}] $x2 -15.2

# REPLICA lane across to the bias trunk
lassign [lna_core::port_box $bias_ports REPLICA $bias_x $bias_y] x1 y1 x2 y2
lna_core::rect metal2 -3.0 -18.6 -2.6 -16.0
lna_core::rect metal2 -3.0 -18.6 $x2 -17.8
lna_core::rect via2   [expr {$x1 + 0.05}] -18.55 [expr {$x2 - 0.05}] -17.85
lna_core::rect metal3 $x1 [expr {$y2 - 0.5}] $x2 -17.8

# The bias VSS trunk stops short of the north edge, so the drop from the
# M1 ring overlaps its end.
lassign [lna_core::port_box $bias_ports VSS $bias_x $bias_y] vss_x1 y1 vss_x2 y2
set bias_north [expr {$bias_y + [lindex [dict get $bias_ports outline] 3]}]
lna_core::rect  metal3 $vss_x1 [expr {$bias_north - 1.5}] $vss_x2 -$ring_y
lna_core::stack {via1 via2} [expr {$vss_x1 + 0.1}] [expr {$ring_y1 + 0.05}] \
    [expr {$vss_x2 - 0.1}] [expr {-$ring_y - 0.05}]
lna_core::rect  metal3 $vss_x1 $south $vss_x2 [expr {$y2 - 0.5}]

lassign [lna_core::port_box $bias_ports EN $bias_x $bias_y] en_x1 y1 en_x2 y2
lna_core::rect metal3 $en_x1 $south $en_x2 [expr {$y2 - 0.5}]

lassign [lna_core::port_box $bias_ports LOWGAIN $bias_x $bias_y] low_x1 y1 low_x2 y2
lna_core::rect metal3 $low_x1 $south $low_x2 [expr {$y2 - 0.5}]

if {[catch {source [file join $layout_folder lna_core_damp.tcl]} message]} { lna_core::fail "lna_core_damp.tcl: $message" }
#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

lna_core::pin VDD  1 metal4 $vdd_x1 $south $vdd_x2 [expr {$south + 1.5}]
lna_core::pin VSS  2 metal3 $vss_x1 $south $vss_x2 [expr {$south + 1.5}]
lna_core::pin EN   3 metal3 $en_x1  $south $en_x2  [expr {$south + 1.5}]
lna_core::pin LOWGAIN 4 metal3 $low_x1 $south $low_x2 [expr {$south + 1.5}]
lna_core::pin RFG  5 metal4 [expr {$cb_west - 2.0}] [expr {$cb_middle - 1.0}] \
    [expr {$cb_west - 0.5}] [expr {$cb_middle + 1.0}]
lna_core::pin SRC  6 metal3 [expr {$east - 1.5}] -4.0 $east -1.0
lna_core::pin DRN  7 metal4 [expr {$east - 1.5}]  2.0 $east  7.5
lna_core::pin VDDF 8 metal4 [expr {$east - 1.5}] 34.0 $east 38.0

# Benches probe these on the extracted core.
lna_core::probe VBIAS   metal3 -10.0 -16.0 -5.0 -15.2
lna_core::probe REPLICA metal2  -3.0 -14.0 -2.6 -12.0
lna_core::probe G       metal3 -16.6 2.0 -15.0 5.0
lna_core::probe ENB     metal2 6.0 $enb_y1 8.0 $enb_y2
lna_core::probe VDDB    metal2 [expr {$vddb_x2 + 1.0}] $vddb_y1 [expr {$vddb_x2 + 3.0}] $vddb_y2

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

load lna_core
writeall force lna_core {*}[cellname list children lna_core]
gds write lna_core.gds
quit -noprompt
