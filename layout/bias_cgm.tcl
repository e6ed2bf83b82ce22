#------------------------------------------------------------------------------
# bias_cgm.tcl    Constant-gm bias with start-up and enable
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

namespace eval bias_cgm {
    # metal3 trunks west of the devices, net {west east}
    variable trunks {
        LOWGAIN {0.5  1.3}
        LGB     {1.9  2.7}
        STACK   {3.3  4.1}
        EN      {4.7  5.5}
        VDDB    {6.1  8.1}
        ENB     {8.7  9.5}
        KICK    {10.1 10.9}
        TARGET  {11.5 12.3}
        DEGEN   {12.9 13.7}
        LEVEL   {14.3 15.1}
        NBIAS   {15.7 16.5}
        PBIAS   {17.1 17.9}
        REPLICA {18.5 19.3}
        VBIAS   {19.9 20.7}
        VRAIL   {21.3 23.3}
        VSS     {23.9 25.9}
    }
    variable west 27.2

    # The mode logic stands in one column under the header, so every row
    # above it sits this far higher.
    variable lift 15.68
    variable north [expr {57.3 + $lift}]
}

proc bias_cgm::device {device name orientation x y parameters} {
    set parameters [magic::gencell_defaults $device sky130 $parameters]
    set parameters [sky130::${device}_check $parameters]
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    select cell [getcell $cell $orientation child 0 0 parent ${x}um ${y}um]
    identify $name
}

proc bias_cgm::rect {layer x1 y1 x2 y2} {
    box {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}

proc bias_cgm::via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# metal2 line from a trunk to a via1 at x
proc bias_cgm::line {net x y} {
    variable trunks
    lassign [dict get $trunks $net] west east
    set centre [expr {($west + $east) / 2.0}]
    rect metal2 [expr {$centre - 0.3}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via2   [expr {$centre - 0.2}] [expr {$y - 0.16}] [expr {$centre + 0.2}] [expr {$y + 0.16}]
}

# column vias and the tracks of their nets
proc bias_cgm::columns {x0 pitch nets tracks} {
    set reach {}
    set k 0
    foreach net $nets {
        set x [expr {$x0 + $k * $pitch}]
        via1 $x [dict get $tracks $net]
        dict set reach $net $x
        incr k
    }
    dict for {net x} $reach {
        line $net $x [dict get $tracks $net]
    }
}

# dummy gate to its outer column
proc bias_cgm::tie {column pad_inner pad_y1 pad_y2 column_end} {
    if {$column_end < $pad_y1} {
        rect metal1 [expr {$column - 0.115}] [expr {$column_end - 0.1}] [expr {$column + 0.115}] $pad_y2
    } else {
        rect metal1 [expr {$column - 0.115}] $pad_y1 [expr {$column + 0.115}] [expr {$column_end + 0.1}]
    }
    if {$pad_inner > $column} {
        rect metal1 [expr {$column - 0.115}] $pad_y1 $pad_inner $pad_y2
    } else {
        rect metal1 $pad_inner $pad_y1 [expr {$column + 0.115}] $pad_y2
    }
}

# guard ring ties, 0.265 um inside the well
proc bias_cgm::rings {net x_centre half_width y} {
    via1 [expr {$x_centre - $half_width + 0.265}] $y
    via1 [expr {$x_centre + $half_width - 0.265}] $y
    line $net [expr {$x_centre + $half_width - 0.265}] $y
}

# one-finger device, its ring tied to the source unless a net and level
# are given
proc bias_cgm::single {device name x y parameters half_width column nets levels {ring {}}} {
    device $device $name 0 $x $y $parameters
    lassign $nets source drain gate
    lassign $levels source_y drain_y gate_y
    via1 [expr {$x - $column}] [expr {$y + $source_y}]
    via1 [expr {$x + $column}] [expr {$y + $drain_y}]
    via1 $x [expr {$y + $gate_y}]
    if {$ring eq {}} {
        set ring [list $source $source_y]
    }
    lassign $ring ring_net ring_y
    rings $ring_net $x $half_width [expr {$y + $ring_y}]
    line $source [expr {$x - $column}] [expr {$y + $source_y}]
    line $drain  [expr {$x + $column}] [expr {$y + $drain_y}]
    line $gate   $x [expr {$y + $gate_y}]
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc bias_cgm::draw {} {
    variable trunks
    variable west
    variable north
    variable lift

    load bias_cgm -silent

    #--------------------------------------------------------------------------
    # Trunks
    #--------------------------------------------------------------------------

    # Only the port trunks reach the edge they leave by.
    dict for {net span} $trunks {
        lassign $span x1 x2
        set y1 [expr {$net in {EN LOWGAIN VDDB VSS} ? 0 : 1.3}]
        set y2 [expr {$net in {VBIAS REPLICA ENB} ? $north : $north - 0.8}]
        rect metal3 $x1 $y1 $x2 $y2
    }

    #--------------------------------------------------------------------------
    # Mode logic
    #--------------------------------------------------------------------------

    # The NAND's upper nfet has STACK for its source, so its ring is tied
    # to VSS at a level of its own.
    set x [expr {$west + 1.055}]
    set nfet_1   {w 1 l 0.15 nf 1 botc 0 viagl 50 viagr 50}
    set nfet_2   {w 2 l 0.15 nf 1 botc 0 viagl 50 viagr 50}
    set pfet_2   {w 2 l 0.15 nf 1 botc 0 viagl 50 viagr 50}
    set levels_1 {-0.495 0.025 0.665}
    set levels_n {-0.84 -0.29 1.165}
    set levels_p {-0.84 -0.29 1.185}
    foreach {name device parameters y nets levels ring} [list \
        XLGN    sky130_fd_pr__nfet_01v8 $nfet_1 1.6   {VSS LGB LOWGAIN}  $levels_1 {} \
        XCLAMP  sky130_fd_pr__nfet_01v8 $nfet_1 4.6   {VSS VBIAS ENB}    $levels_1 {} \
        XNANDNL sky130_fd_pr__nfet_01v8 $nfet_2 8.1   {VSS STACK LGB}    $levels_n {} \
        XNANDNE sky130_fd_pr__nfet_01v8 $nfet_2 12.1  {STACK ENB EN}     $levels_n {VSS 0.4} \
        XLGP    sky130_fd_pr__pfet_01v8 $pfet_2 17.0  {VDDB LGB LOWGAIN} $levels_p {} \
        XNANDPE sky130_fd_pr__pfet_01v8 $pfet_2 20.84 {VDDB ENB EN}      $levels_p {} \
        XNANDPL sky130_fd_pr__pfet_01v8 $pfet_2 24.68 {VDDB ENB LGB}     $levels_p {}] {
        single $device $name $x $y $parameters 1.055 0.22 $nets $levels $ring
    }

    # Header with a dummy at each end. Its gate contacts alternate between
    # the top and the bottom at this pitch, so both rows are strapped. The
    # 0.16 mA of the rail is 0.5 mA/um on a 0.32 um track, under the
    # 2.8 mA/um that the kit allows for metal2 at 90 C.
    set y [expr {14.515 + $lift}]
    set pitch 0.54
    set half [expr {32 * $pitch / 2 + 0.835}]
    set x [expr {$west + $half}]
    set x0 [expr {$x - 16 * $pitch}]
    device sky130_fd_pr__pfet_01v8 XHEADER 0 $x $y \
        {w 5 l 0.25 nf 32 botc 0 viagl 50 viagr 50}
    set nets {VDDB VDDB}
    for {set k 2} {$k <= 30} {incr k 2} { lappend nets VRAIL VDDB }
    lappend nets VDDB
    columns $x0 $pitch $nets [dict create VRAIL [expr {$y + 1.2}] VDDB [expr {$y - 0.2}]]
    rings VDDB $x $half [expr {$y - 0.2}]

    set top_y1 [expr {$y + 2.705}]
    set top_y2 [expr {$y + 2.935}]
    set bottom_y1 [expr {$y - 2.935}]
    set bottom_y2 [expr {$y - 2.705}]
    rect metal1 [expr {$x0 + $pitch + 0.125}] $top_y1 [expr {$x0 + 30 * $pitch - 0.125}] [expr {$y + 3.35}]
    rect metal1 [expr {$west - 0.9}] [expr {$y + 3.03}] [expr {$x0 + 2 * $pitch}] [expr {$y + 3.35}]
    via1 [expr {$west - 0.77}] [expr {$y + 3.19}]
    line ENB [expr {$west - 0.77}] [expr {$y + 3.19}]
    rect metal1 [expr {$x0 + 2 * $pitch + 0.125}] [expr {$y - 3.5}] [expr {$x0 + 31 * $pitch - 0.125}] $bottom_y2
    rect metal1 [expr {$west - 0.9}] [expr {$y - 3.5}] [expr {$x0 + 3 * $pitch}] [expr {$y - 3.18}]
    via1 [expr {$west - 0.77}] [expr {$y - 3.34}]
    line ENB [expr {$west - 0.77}] [expr {$y - 3.34}]
    tie $x0 [expr {$x0 + $pitch - 0.125}] $bottom_y1 $bottom_y2 [expr {$y - 2.5}]
    tie [expr {$x0 + 32 * $pitch}] [expr {$x0 + 31 * $pitch + 0.125}] $top_y1 $top_y2 [expr {$y + 2.5}]

    #--------------------------------------------------------------------------
    # Mirror pair and replica feed
    #--------------------------------------------------------------------------

    # One diffusion: 22 feed fingers, XMP1 XMP2 XMP2 XMP1 as finger pairs,
    # 22 feed fingers, and a dummy at each end.
    set y [expr {22.82 + $lift}]
    set pitch 0.79
    set half [expr {54 * $pitch / 2 + 0.835}]
    set x [expr {$west + $half}]
    set x0 [expr {$x - 27 * $pitch}]
    device sky130_fd_pr__pfet_01v8 XPBIAS 0 $x $y \
        {w 5 l 0.5 nf 54 botc 0 viagl 50 viagr 50}
    set drains [concat [lrepeat 11 REPLICA] {NBIAS PBIAS PBIAS NBIAS} [lrepeat 11 REPLICA]]
    set nets {VRAIL VRAIL}
    foreach drain $drains { lappend nets $drain VRAIL }
    lappend nets VRAIL
    set tracks [dict create PBIAS [expr {$y + 1.9}] NBIAS [expr {$y + 1.2}] \
        REPLICA [expr {$y + 0.5}] VRAIL [expr {$y - 0.2}]]
    columns $x0 $pitch $nets $tracks
    rings VRAIL $x $half [expr {$y - 0.2}]

    set pad_y1 [expr {$y + 2.525}]
    set pad_y2 [expr {$y + 2.755}]
    rect metal1 [expr {$x0 + $pitch + 0.165}] $pad_y1 [expr {$x0 + 53 * $pitch - 0.165}] [expr {$y + 3.27}]
    rect metal1 [expr {$west - 0.9}] [expr {$y + 2.95}] [expr {$x0 + 2 * $pitch}] [expr {$y + 3.27}]
    via1 [expr {$west - 0.77}] [expr {$y + 3.11}]
    line PBIAS [expr {$west - 0.77}] [expr {$y + 3.11}]
    tie $x0 [expr {$x0 + $pitch - 0.165}] $pad_y1 $pad_y2 [expr {$y + 2.32}]
    tie [expr {$x0 + 54 * $pitch}] [expr {$x0 + 53 * $pitch + 0.165}] $pad_y1 $pad_y2 [expr {$y + 2.32}]

    #--------------------------------------------------------------------------
    # Common-gate pair
    #--------------------------------------------------------------------------

    # XLEVEL (A) and XSENSE (B) as two-finger units, ABABBABA between two
    # dummy units.
    set y [expr {29.66 + $lift}]
    set tracks [dict create LEVEL [expr {$y + 1.9}] VBIAS [expr {$y + 1.2}] \
        TARGET [expr {$y + 0.5}] VRAIL [expr {$y - 0.2}] REPLICA [expr {$y - 0.9}]]
    set pad_y1 [expr {$y + 2.525}]
    set pad_y2 [expr {$y + 2.755}]
    set count_a 0
    set count_b 0
    set u 0
    foreach unit {D A B A B B A B A D} {
        set x [expr {$west + 1.625 + 3.25 * $u}]
        switch $unit {
            A {
                set name XLEVEL[incr count_a]
                set nets {TARGET LEVEL TARGET}
            }
            B {
                set name XSENSE[incr count_b]
                set nets {REPLICA VBIAS REPLICA}
            }
            D {
                set name XDUMMY[expr {$u ? 2 : 1}]
                set nets {VRAIL VRAIL VRAIL}
            }
        }
        device sky130_fd_pr__pfet_01v8 $name 0 $x $y \
            {w 5 l 0.5 nf 2 botc 0 viagl 50 viagr 50}
        foreach net $nets offset {-0.79 0 0.79} {
            via1 [expr {$x + $offset}] [dict get $tracks $net]
        }
        rings VRAIL $x 1.625 [expr {$y - 0.2}]
        if {$unit eq "D"} {
            tie [expr {$x - 0.79}] [expr {$x - 0.165}] $pad_y1 $pad_y2 [expr {$y + 2.32}]
            tie [expr {$x + 0.79}] [expr {$x + 0.165}] $pad_y1 $pad_y2 [expr {$y + 2.32}]
        }
        incr u
    }
    set x_last [expr {$west + 1.625 + 3.25 * 8 + 0.79}]
    dict for {net level} $tracks {
        line $net $x_last $level
    }
    rect metal1 [expr {$west + 3.25 + 0.835 + 0.165}] $pad_y1 \
        [expr {$west + 3.25 * 9 - 0.835 - 0.165}] [expr {$y + 3.27}]
    rect metal1 [expr {$west - 0.9}] [expr {$y + 2.95}] [expr {$west + 5.0}] [expr {$y + 3.27}]
    via1 [expr {$west - 0.77}] [expr {$y + 3.11}]
    line LEVEL [expr {$west - 0.77}] [expr {$y + 3.11}]

    #--------------------------------------------------------------------------
    # Start-up
    #--------------------------------------------------------------------------

    # The pull-up drain is too short for two vias, so its via sits on a
    # metal1 extension below the diffusion.
    set x [expr {$west + 5.98}]
    set y [expr {35.5 + $lift}]
    device sky130_fd_pr__pfet_01v8 XKICKP 0 $x $y \
        {w 0.42 l 10 nf 1 botc 0 viagl 50 viagr 50}
    rect metal1 [expr {$x + 5.03}] [expr {$y - 1.2}] [expr {$x + 5.26}] [expr {$y - 0.3}]
    via1 [expr {$x - 5.145}] [expr {$y - 0.23}]
    via1 [expr {$x + 5.145}] [expr {$y - 1.04}]
    via1 $x [expr {$y + 0.395}]
    rings VRAIL $x 5.98 [expr {$y - 0.23}]
    line VRAIL [expr {$x - 5.145}] [expr {$y - 0.23}]
    line KICK  [expr {$x + 5.145}] [expr {$y - 1.04}]
    line VSS   $x [expr {$y + 0.395}]

    single sky130_fd_pr__nfet_01v8 XKICKN [expr {$west + 1.48}] [expr {39.6 + $lift}] \
        {w 2 l 1 nf 1 botc 0 viagl 50 viagr 50} 1.48 0.645 \
        {VSS KICK NBIAS} {-0.84 -0.32 1.165}
    single sky130_fd_pr__nfet_01v8 XINJECT [expr {$west + 1.23}] [expr {43.1 + $lift}] \
        {w 1 l 0.5 nf 1 botc 0 viagl 50 viagr 50} 1.23 0.395 \
        {VSS PBIAS KICK} {-0.495 0.025 0.665}

    #--------------------------------------------------------------------------
    # NBIAS mirror array
    #--------------------------------------------------------------------------

    # XMN1 at the centre of the eight XMN2 units, the two sinks outside, each
    # with a dummy finger at both ends of its diffusion.
    set y [expr {48.1 + $lift}]
    set pitch 1.29
    set tracks [dict create PBIAS [expr {$y + 1.9}] NBIAS [expr {$y + 1.2}] \
        LEVEL [expr {$y + 0.5}] VSS [expr {$y - 0.2}] VBIAS [expr {$y - 0.9}] \
        DEGEN [expr {$y - 1.6}]]
    set pad_y1 [expr {$y + 2.505}]
    set pad_y2 [expr {$y + 2.735}]
    set x_edge $west
    foreach {name drains source} {
        XSINKL  {LEVEL}                   VSS
        XMN2W   {PBIAS PBIAS PBIAS PBIAS} DEGEN
        XMN1    {NBIAS}                   VSS
        XMN2E   {PBIAS PBIAS PBIAS PBIAS} DEGEN
        XSINKB  {VBIAS}                   VSS
    } {
        set fingers [expr {2 * [llength $drains] + 2}]
        set half [expr {$fingers * $pitch / 2 + 0.835}]
        set x [expr {$x_edge + $half}]
        set x0 [expr {$x - $fingers * $pitch / 2}]
        device sky130_fd_pr__nfet_01v8 $name 0 $x $y \
            [list w 5 l 1 nf $fingers botc 0 viagl 50 viagr 50]
        set nets [list $source $source]
        foreach drain $drains { lappend nets $drain $source }
        lappend nets $source
        set k 0
        foreach net $nets {
            via1 [expr {$x0 + $k * $pitch}] [dict get $tracks $net]
            incr k
        }
        rings VSS $x $half [expr {$y - 0.2}]
        rect metal1 [expr {$x0 + $pitch + 0.165}] $pad_y1 \
            [expr {$x0 + ($fingers - 1) * $pitch - 0.165}] [expr {$y + 3.27}]
        tie $x0 [expr {$x0 + $pitch - 0.165}] $pad_y1 $pad_y2 [expr {$y + 2.345}]
        tie [expr {$x0 + $fingers * $pitch}] [expr {$x0 + ($fingers - 1) * $pitch + 0.165}] \
            $pad_y1 $pad_y2 [expr {$y + 2.345}]
        set x_edge [expr {$x_edge + 2 * $half}]
    }
    set x_last [expr {$x_edge - 0.835}]
    dict for {net level} $tracks {
        line $net $x_last $level
    }
    rect metal1 [expr {$west - 0.9}] [expr {$y + 2.95}] [expr {$x_edge - 2.5}] [expr {$y + 3.27}]
    via1 [expr {$west - 0.77}] [expr {$y + 3.11}]
    line NBIAS [expr {$west - 0.77}] [expr {$y + 3.11}]

    #--------------------------------------------------------------------------
    # Resistors
    #--------------------------------------------------------------------------

    # Both lie east to west, terminals at the ends and the guard ring tied
    # to VSS at the centre of its south side.
    foreach {name length x y west_net east_net} [list \
        XRS      13.25 [expr {$west + 9.535}]  [expr {53.0 + $lift}]  DEGEN VSS \
        XRTARGET 40    [expr {$west + 22.91}]  [expr {55.65 + $lift}] VRAIL TARGET] {
        device sky130_fd_pr__res_high_po_0p69 $name 90 $x $y \
            [list l $length viagl 50 viagr 50]
        set end [expr {$length / 2 + 0.975}]
        rect metal1 [expr {$x + $end - 0.3}] [expr {$y + 0.2}] [expr {$x + $end + 0.3}] [expr {$y + 0.72}]
        via1 [expr {$x - $end}] [expr {$y - 0.135}]
        via1 [expr {$x + $end}] [expr {$y + 0.56}]
        via1 $x [expr {$y - 0.91}]
        line $west_net [expr {$x - $end}] [expr {$y - 0.135}]
        line $east_net [expr {$x + $end}] [expr {$y + 0.56}]
        line VSS $x [expr {$y - 0.91}]
    }

    #--------------------------------------------------------------------------
    # Bias capacitor
    #--------------------------------------------------------------------------

    set x [expr {$west + 66.63}]
    set y [expr {$north - 15.5}]
    device sky130_fd_pr__cap_mim_m3_1 XCBIAS 0 $x $y {w 30 l 30}

    lassign [dict get $trunks VSS] x1
    rect metal3 $x1 [expr {$y - 1}] [expr {$x - 15.0}] [expr {$y + 1}]

    lassign [dict get $trunks VBIAS] x1 x2
    rect metal4 $x1 [expr {$y + 5}] [expr {$x - 5}] [expr {$y + 7}]
    rect via3 [expr {$x1 + 0.2}] [expr {$y + 5.2}] [expr {$x2 - 0.2}] [expr {$y + 6.8}]

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------

    set index 1
    foreach {net side} {VDDB south VSS south EN south LOWGAIN south VBIAS north REPLICA north ENB north} {
        lassign [dict get $trunks $net] x1 x2
        if {$side eq "south"} {
            box [format %.3fum $x1] 0um [format %.3fum $x2] 1um
        } else {
            box [format %.3fum $x1] [format %.3fum [expr {$north - 1}]] [format %.3fum $x2] [format %.3fum $north]
        }
        label $net c metal3
        port make $index
        incr index
    }
}

bias_cgm::draw

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

load bias_cgm
writeall force bias_cgm {*}[cellname list children bias_cgm]
# A second gds write in one session drops the RPM implant of cells already
# streamed out, so the cell writes its own GDS only when run alone.
if {![info exists ::echtr_nested]} {
    gds write bias_cgm.gds
    quit -noprompt
}
