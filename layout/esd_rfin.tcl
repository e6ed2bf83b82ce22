#------------------------------------------------------------------------------
# esd_rfin.tcl    Input protection diodes at RFIN
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

namespace eval esd_rfin {}

proc esd_rfin::device {device name x parameters {y 0}} {
    set parameters [magic::gencell_defaults $device sky130 $parameters]
    set parameters [sky130::${device}_check $parameters]
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    select cell [getcell $cell 0 child 0 0 parent ${x}um ${y}um]
    identify $name
}

proc esd_rfin::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc esd_rfin::name_net {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

# Each string diode is four 0.5 x 25 um stripes on a 2.16 um pitch, each
# stripe in its own contacted ring inside a substrate guard ring. The lower
# diode is one 0.5 x 101.5 um stripe with the same 204 um of edge, hanging
# south from the string's top edge. The stripes and the rings rise on metal2
# to one metal3 bus each, north of the diodes.
namespace eval esd_rfin {
    variable pitch      2.16
    variable spacing   12.0
    variable parameters {w 0.5 l 25 nx 4 viagl 96 viagr 96 viagt 70 viagb 70}
    variable length   101.5

    # metal3 buses, south and north edges
    variable bus_y {RFIN {15.0 18.0} MID {19.0 21.0} VSS {22.0 25.0}}
    variable west  -5.0
    variable east  [expr {2 * $spacing + 5.0}]
}

proc esd_rfin::stripe {x k} {
    variable pitch
    expr {$x + ($k - 1.5) * $pitch}
}

# A metal2 riser from y up to the bus of net, with via2 under the bus
proc esd_rfin::riser {net x1 y x2} {
    variable bus_y
    lassign [dict get $bus_y $net] south north
    rect metal2 $x1 $y $x2 [expr {$north - 0.3}]
    rect via2   [expr {$x1 + 0.08}] [expr {$south + 0.3}] \
        [expr {$x2 - 0.08}] [expr {$north - 0.4}]
}

# Stripes to one bus and rings to another. Each ring carries its stripe's
# current, so the rings' tops are joined by one metal1 bar with a riser in
# each of the three gaps between them.
proc esd_rfin::wire {x stripe_net ring_net} {
    for {set k 0} {$k < 4} {incr k} {
        set centre [stripe $x $k]
        rect via1 [expr {$centre - 0.13}] -12.3 [expr {$centre + 0.13}] 12.3
        riser $stripe_net [expr {$centre - 0.22}] -12.5 [expr {$centre + 0.22}]
    }

    rect metal1 [expr {$x - 4.03}] 12.78 [expr {$x + 4.03}] 13.10
    for {set k 1} {$k < 4} {incr k} {
        set gap [expr {[stripe $x $k] - 1.08}]
        rect via1 [expr {$gap - 0.13}] 12.81 [expr {$gap + 0.13}] 13.07
        riser $ring_net [expr {$gap - 0.22}] 12.78 [expr {$gap + 0.22}]
    }
}

# One stripe to the stripe net, its ring's top to the ring net through a
# metal1 bar that reaches west of the ring for its riser
proc esd_rfin::wire_single {x length stripe_net ring_net} {
    set south [expr {12.5 - $length}]
    rect via1 [expr {$x - 0.13}] [expr {$south + 0.2}] [expr {$x + 0.13}] 12.3
    riser $stripe_net [expr {$x - 0.22}] $south [expr {$x + 0.22}]

    rect metal1 [expr {$x - 2.22}] 12.78 [expr {$x + 0.55}] 13.10
    rect via1   [expr {$x - 2.13}] 12.81 [expr {$x - 1.87}] 13.07
    riser $ring_net [expr {$x - 2.22}] 12.78 [expr {$x - 1.78}]
}

# pd2nw guard ring to VSS at both corners
proc esd_rfin::guard {x} {
    foreach centre [list [expr {$x - 4.35}] [expr {$x + 4.35}]] {
        rect metal1 [expr {$centre - 0.22}] 13.47 [expr {$centre + 0.22}] 13.79
        rect via1   [expr {$centre - 0.13}] 13.50 [expr {$centre + 0.13}] 13.76
        riser VSS   [expr {$centre - 0.22}] 13.47 [expr {$centre + 0.22}]
    }
}

load esd_rfin -silent
box values 0 0 0 0

#------------------------------------------------------------------------------
# Diodes
#------------------------------------------------------------------------------

# XDN, n+ stripe on RFIN in a p-tap ring on VSS. The native diode stands in
# for pw2nd_05v5, whose card stops ngspice 45 in the transient. It is one
# stripe because Magic's extraction from GDS leaves every native diode but
# one on a net as a floating node, which fails LVS.
set length $esd_rfin::length
esd_rfin::device sky130_fd_pr__diode_pw2nd_05v5_nvt XDN 0 \
    [dict replace $esd_rfin::parameters nx 1 l $length] [expr {12.5 - $length / 2}]
esd_rfin::wire_single 0 $length RFIN VSS

# XDP1, p+ stripes on RFIN, its n-well and rings on MID
set x $esd_rfin::spacing
esd_rfin::device sky130_fd_pr__diode_pd2nw_05v5 XDP1 $x $esd_rfin::parameters
esd_rfin::wire  $x RFIN MID
esd_rfin::guard $x

# XDP2, p+ stripes on MID, its n-well and rings on VSS
set x [expr {2 * $esd_rfin::spacing}]
esd_rfin::device sky130_fd_pr__diode_pd2nw_05v5 XDP2 $x $esd_rfin::parameters
esd_rfin::wire  $x MID VSS
esd_rfin::guard $x

#------------------------------------------------------------------------------
# Buses and ports
#------------------------------------------------------------------------------

dict for {net edges} $esd_rfin::bus_y {
    lassign $edges south north
    esd_rfin::rect metal3 $esd_rfin::west $south $esd_rfin::east $north
}

esd_rfin::name_net RFIN metal3 $esd_rfin::west 15.0 [expr {$esd_rfin::west + 1.5}] 18.0
port make 1
esd_rfin::name_net VSS  metal3 $esd_rfin::west 22.0 [expr {$esd_rfin::west + 1.5}] 25.0
port make 2

# Benches and records can probe the string's middle on the extraction.
esd_rfin::name_net MID  metal3 $esd_rfin::west 19.0 [expr {$esd_rfin::west + 1.5}] 21.0

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

load esd_rfin
writeall force esd_rfin {*}[cellname list children esd_rfin]
gds write esd_rfin.gds

#------------------------------------------------------------------------------
# Extraction for the benches
#------------------------------------------------------------------------------

# ngspice cannot find an operating point for a string of the kit's pd2nw
# diodes. Their series resistance comes out near 1e-11 ohm, which ties the
# floating middle to each diode's inner node so much harder than the
# junctions hold it that the matrix is singular. The benches therefore get
# this extraction with rs_int=0 on those diodes, as the kit's own ESD diode
# wrappers pass it. Magic also gives the middle's n-well its area capacitance
# alone, so the kit's 582 aF/um of well edge is added at MID (XDP1's n-well
# is 8.36 x 26.38 um).
namespace eval esd_rfin {
    variable well_edge_um   69.5
    variable edge_af_per_um 582
}

# A flat copy, because Magic loses the substrate caps of the diodes' rings
# when it extracts them as subcells.
flatten esd_rfin_flat
load esd_rfin_flat
select top cell
extract do local
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o esd_rfin.magic.spice

set channel [open esd_rfin.magic.spice r]
set lines [split [read $channel] \n]
close $channel
set kept {}
set stripes 0
foreach line $lines {
    if {[regexp {sky130_fd_pr__diode_pd2nw_05v5 } $line]} {
        append line " rs_int=0"
        incr stripes
    }
    regsub {\s+\*\*FLOATING$} $line "" line
    regsub {^\.subckt esd_rfin_flat } $line ".subckt esd_rfin " line
    if {[regexp -nocase {^\.ends} $line]} {
        lappend kept [format "CWELL MID VSS %.4gf" \
            [expr {$esd_rfin::well_edge_um * $esd_rfin::edge_af_per_um * 1e-3}]]
    }
    lappend kept $line
}
if {$stripes != 8} {
    puts stderr "esd_rfin.tcl: $stripes pd2nw stripes in the extraction, 8 expected"
    exit 1
}
set channel [open esd_rfin.spice w]
puts $channel "* esd_rfin, extracted by Magic, written by layout/esd_rfin.tcl"
puts -nonewline $channel [join $kept \n]
close $channel
quit -noprompt
