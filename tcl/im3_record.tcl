#------------------------------------------------------------------------------
# im3_record.tcl    Two-tone record from the im3 and tran runs
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::record {
    variable level_header {corner pin_dbm tone_v fund_v im3_v iip3_dbm}
    variable fit_header   {corner two_tone_dbm single_tone_dbm fit_error_pct difference_db}
    variable level_names  {pin_dbm tone_v fund_v im3_v iip3_dbm}
    variable bound_db     1.0
}

#------------------------------------------------------------------------------
# Figures of one run
#------------------------------------------------------------------------------

proc ::echtr::record::require {figures names path} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$path holds no figure $name"
        }
    }
}

# Rows of the levels in their order, and the worst intercept.
proc ::echtr::record::levels {path} {
    variable level_names
    set figures [::echtr::log_figures $path]
    set rows {}
    for {set index 1} {[dict exists $figures pin_dbm_$index]} {incr index} {
        set names [lmap name $level_names {format %s_%d $name $index}]
        require $figures $names $path
        lappend rows [lmap name $names {dict get $figures $name}]
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] levels, where the record needs at least 2"
    }
    require $figures iip3_dbm $path
    list $rows [dict get $figures iip3_dbm]
}

proc ::echtr::record::single_tone {path} {
    set figures [::echtr::log_figures $path]
    require $figures {iip3_dbm fit_error_pct} $path
    list [dict get $figures iip3_dbm] [dict get $figures fit_error_pct]
}

#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

# Writes both tables and returns 1 when any corner lacks a figure. A corner
# without figures keeps one row of empty fields, so the record shows the miss.
proc ::echtr::record::write {run_folder level_path fit_path corners} {
    variable level_header
    variable fit_header
    variable bound_db
    set failed 0
    set level_lines [list [join $level_header ,]]
    set fit_lines [list [join $fit_header ,]]

    foreach corner $corners {
        set two_tone ""
        set single ""
        set fit_error ""
        set difference ""

        set path [file join $run_folder spec im3 $corner post.log]
        if {[catch {levels $path} result]} {
            puts stderr "im3 $corner: $result"
            lappend level_lines "$corner,,,,,"
            set failed 1
        } else {
            lassign $result rows two_tone
            foreach row $rows {
                lassign $row pin_dbm tone fund im3 iip3
                lappend level_lines [format "%s,%.2f,%.6g,%.6g,%.6g,%.3f" \
                    $corner $pin_dbm $tone $fund $im3 $iip3]
            }
        }

        set path [file join $run_folder spec tran $corner post.log]
        if {[catch {single_tone $path} result]} {
            puts stderr "tran $corner: $result"
            set failed 1
        } else {
            lassign $result single fit_error
        }

        if {$two_tone ne "" && $single ne ""} {
            set difference [expr {$two_tone - $single}]
            if {abs($difference) > $bound_db} {
                puts stderr [format "im3 high-gain %s: miss, the record lies %.2f dB from the single-tone fit (bound %.1f dB)" \
                    $corner $difference $bound_db]
            }
        }
        set fields [list $corner [::echtr::field %.3f $two_tone] [::echtr::field %.3f $single] \
            [::echtr::field %.4g $fit_error] [::echtr::field %.3f $difference]]
        lappend fit_lines [join $fields ,]
    }

    ::echtr::write_record $level_path $level_lines
    ::echtr::write_record $fit_path $fit_lines
    puts [join $fit_lines \n]
    return $failed
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::record::main {arguments} {
    ::echtr::record_main im3_record.tcl "RUN_FOLDER RECORD.csv FIT.csv CORNER ?CORNER ...?" 3 \
        ::echtr::record::write $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::record::main $argv]
}
