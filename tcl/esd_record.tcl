#------------------------------------------------------------------------------
# esd_record.tcl    Clamp and leakage record of the input protection
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::esd_record {
    variable bench   esd_sweep
    variable figures {upper_1ma_v upper_10ma_v lower_1ma_v lower_10ma_v
                      leak_minus_pa leak_0v_pa leak_plus_pa rail_v rail_ma}
    variable header  {corner temp_c upper_1ma_v upper_10ma_v lower_1ma_v lower_10ma_v
                      leak_minus_0v2_pa leak_0v_pa leak_plus_0v2_pa rail_v rail_ma}
}

# One corner's figures in the order of the record. The temperature is the
# last field of the corner's name (m40 for -40).
proc ::echtr::esd_record::corner_row {folder corner} {
    variable bench
    variable figures
    set log [file join $folder spec $bench $corner run.log]
    set found [::echtr::log_figures $log]
    set row [list $corner]
    if {![regexp {_(m?)([0-9]+)$} $corner -> sign degrees]} {
        error "corner $corner does not end in its temperature"
    }
    lappend row [expr {$sign eq "m" ? -$degrees : $degrees}]
    foreach name $figures {
        if {![dict exists $found $name]} {
            error "$log holds no figure $name"
        }
        lappend row [dict get $found $name]
    }
    return $row
}

# Writes the record and returns 1 when a corner lacks its figures. Such a
# corner keeps a row of empty fields.
proc ::echtr::esd_record::write {folder path note corners} {
    variable header
    set failed 0
    set lines [list "# $note" [join $header ,]]
    foreach corner $corners {
        if {[catch {corner_row $folder $corner} row]} {
            puts stderr "esd_record $corner: $row"
            lappend lines $corner[string repeat , [expr {[llength $header] - 1}]]
            set failed 1
            continue
        }
        lassign $row name temp upper_1 upper_10 lower_1 lower_10 minus zero plus rail rail_ma
        lappend lines [format "%s,%d,%.4f,%.4f,%.4f,%.4f,%.4g,%.4g,%.4g,%.3f,%.4g" \
            $name $temp $upper_1 $upper_10 $lower_1 $lower_10 $minus $zero $plus $rail $rail_ma]
    }
    ::echtr::write_record $path $lines
    puts [join [lrange $lines 1 end] \n]
    return $failed
}

proc ::echtr::esd_record::main {arguments} {
    ::echtr::record_main esd_record.tcl "RUN_FOLDER RECORD.csv NOTE CORNER ?CORNER ...?" 3 \
        ::echtr::esd_record::write $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::esd_record::main $argv]
}
