#------------------------------------------------------------------------------
# supply_filter.tcl    RC filters for the stage and bias rails
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------

namespace eval supply_filter {}

proc supply_filter::device {device name orientation x y parameters} {
    set parameters [magic::gencell_defaults $device sky130 $parameters]
    set parameters [sky130::${device}_check $parameters]
    set cell [magic::gencell_makecell sky130::$device {*}$parameters]
    select cell [getcell $cell $orientation child 0 0 parent ${x}um ${y}um]
    identify $name
}

proc supply_filter::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc supply_filter::pin {name index layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

# MIM units on a 6 x 4 grid. CF takes columns 2 to 5, CFB columns 0 and 1 of
# rows 2 and 3, and RF with RFB fill the south-west corner.
namespace eval supply_filter {
    variable pitch_x  33.5
    variable pitch_y  32.0
    variable column_0 15.93
    variable row_0    27.0
}

proc supply_filter::column {c} {
    variable column_0
    variable pitch_x
    expr {$column_0 + $c * $pitch_x}
}

proc supply_filter::row {r} {
    variable row_0
    variable pitch_y
    expr {$row_0 + $r * $pitch_y}
}

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

proc supply_filter::draw {} {
    # metal3 of a unit spans 15.93 um east and west and 15.2 um north and south
    set east      [expr {[column 5] + 15.93}]
    set north     [expr {[row 3] + 15.2}]
    set cf_west   [expr {[column 2] - 15.93}]
    set cfb_east  [expr {[column 1] + 15.93}]
    set cfb_south [expr {[row 2] - 15.2}]

    load supply_filter -silent

    #--------------------------------------------------------------------------
    # Resistors
    #--------------------------------------------------------------------------

    device sky130_fd_pr__res_generic_po XRF 90 28.5 38.5 \
        {w 60 l 49.75 guard 1 viagl 60 viagr 60}
    device sky130_fd_pr__res_generic_po XRFB 90 6.0 3.0 \
        {w 3 l 3 guard 0}

    #--------------------------------------------------------------------------
    # Capacitors
    #--------------------------------------------------------------------------

    set index 1
    for {set r 0} {$r < 4} {incr r} {
        for {set c 2} {$c < 6} {incr c} {
            device sky130_fd_pr__cap_mim_m3_1 XCF$index 0 \
                [column $c] [row $r] {w 30 l 30}
            incr index
        }
    }

    set index 1
    for {set r 2} {$r < 4} {incr r} {
        for {set c 0} {$c < 2} {incr c} {
            device sky130_fd_pr__cap_mim_m3_1 XCFB$index 0 \
                [column $c] [row $r] {w 30 l 30}
            incr index
        }
    }

    #--------------------------------------------------------------------------
    # VSS
    #--------------------------------------------------------------------------

    # bottom plates as one metal3 sheet
    rect metal3 $cf_west 0 $east $north
    rect metal3 0 $cfb_south $cf_west $north

    # RF guard ring to the CFB plates
    rect metal1 20.0 68.9 40.0 72.5
    rect via1   20.3 70.0 39.7 72.2
    rect via2   20.3 70.0 39.7 72.2
    rect metal3 20.0 69.8 40.0 $cfb_south

    #--------------------------------------------------------------------------
    # VDD
    #--------------------------------------------------------------------------

    # 5.36 mA over 4.4 um of metal1 is 1.2 mA/um, under the 2.8 mA/um that the
    # kit allows at a junction temperature of 90 C.
    rect metal1 0 0 4.445 68.48

    #--------------------------------------------------------------------------
    # VDDF
    #--------------------------------------------------------------------------

    # 5.2 mA over 6 um of metal1 is 0.87 mA/um (limit 2.8 mA/um at 90 C). The
    # capacitor stack carries no DC current.
    rect metal1 53.43 8.52 62.5 68.48
    rect metal1 56.5 0 62.5 8.52

    # stack to the CF top plates
    rect metal2 57.5 12.0 62.5 60.0
    rect via1   57.5 12.0 62.5 60.0
    rect via2   57.5 12.0 62.5 60.0
    rect via3   57.5 12.0 62.5 60.0
    rect metal4 57.5 6.5 62.5 66.0
    rect metal4 57.5 6.5 $east 11.2
    for {set c 2} {$c < 6} {incr c} {
        set x [column $c]
        rect metal4 [expr {$x - 8}] 6.5 [expr {$x + 6}] [row 3]
    }

    #--------------------------------------------------------------------------
    # VDDB
    #--------------------------------------------------------------------------

    rect metal1 7.555 0 12.5 4.48
    rect via1   10.5 0.5 12.5 4.4
    rect metal2 10.5 0.5 12.5 73.5
    rect via2   10.5 71.5 12.5 73.5
    rect via3   10.5 71.5 12.5 73.5

    # CFB top plates
    rect metal4 0 71.5 $cfb_east 75.4
    for {set c 0} {$c < 2} {incr c} {
        set x [column $c]
        rect metal4 [expr {$x - 8}] 71.5 [expr {$x + 6}] [row 3]
    }

    #--------------------------------------------------------------------------
    # Ports
    #--------------------------------------------------------------------------

    pin VDD  1 metal1 0       0 4.445 1.5
    pin VSS  2 metal3 $cf_west 0 $east 1.5
    pin VDDF 3 metal1 56.5    0 62.5  1.5
    pin VDDB 4 metal1 7.555   0 12.5  1.5
}

supply_filter::draw

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

load supply_filter
writeall force supply_filter {*}[cellname list children supply_filter]
# A second gds write in one session drops the RPM implant of cells already
# streamed out, so the cell writes its own GDS only when run alone.
if {![info exists ::echtr_nested]} {
    gds write supply_filter.gds
    quit -noprompt
}
