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
# M1
#------------------------------------------------------------------------------

if {[catch {source [file join $layout_folder lna_core_m1.tcl]} message]} {
    lna_core::fail "lna_core_m1.tcl: $message"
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

if {[catch {source [file join $layout_folder lna_core_bypass.tcl]} message]} {
    lna_core::fail "lna_core_bypass.tcl: $message"
}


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
