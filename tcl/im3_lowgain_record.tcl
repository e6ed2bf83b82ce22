#------------------------------------------------------------------------------
# im3_lowgain_record.tcl    Low-gain two-tone record beside the phasor fit
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] im3_record.tcl]

namespace eval ::echtr::lowgain_record {
    variable header {corner pin_dbm tone_v fund_v im3_v two_tone_dbm phasor_fit_dbm a3_phase_deg shift_db difference_db}
    variable level_names {pin_dbm_1 tone_v_1 fund_v_1 im3_v_1 iip3_dbm}
    variable fit_names {iip3_lowgain_dbm a3_phase_deg shift_db}
    variable bound_db 1.0
}

# Writes the record and returns 1 when any corner lacks a figure. A corner
# without figures keeps its row with empty fields, so the record shows the
# miss.
proc ::echtr::lowgain_record::write {run_folder path corners} {
    variable header
    variable level_names
    variable fit_names
    variable bound_db
    set failed 0
    set lines [list [join $header ,]]

    foreach corner $corners {
        set level [lrepeat [llength $level_names] ""]
        set fit [lrepeat [llength $fit_names] ""]
        set difference ""

        foreach bench {im3_lowgain im3_phasor} names [list $level_names $fit_names] {
            set log [file join $run_folder spec $bench $corner post.log]
            if {[catch {
                set figures [::echtr::log_figures $log]
                ::echtr::record::require $figures $names $log
                set values [lmap name $names {dict get $figures $name}]
            } message]} {
                puts stderr "$bench $corner: $message"
                set failed 1
                continue
            }
            if {$bench eq "im3_lowgain"} {
                set level $values
            } else {
                set fit $values
            }
        }

        set two_tone [lindex $level end]
        lassign $fit phasor phase shift
        if {$two_tone ne "" && $phasor ne ""} {
            set difference [expr {$two_tone - $phasor}]
            if {abs($difference) > $bound_db} {
                puts stderr [format "im3 low-gain %s: miss, the record lies %.2f dB from the phasor fit (bound %.1f dB), whose intercept moves %.2f dB without its top level" \
                    $corner $difference $bound_db $shift]
            }
        }
        set fields [list $corner]
        foreach pattern {%.2f %.6g %.6g %.6g %.3f} value $level {
            lappend fields [::echtr::field $pattern $value]
        }
        foreach pattern {%.3f %.1f %.3f} value $fit {
            lappend fields [::echtr::field $pattern $value]
        }
        lappend fields [::echtr::field %.3f $difference]
        lappend lines [join $fields ,]
    }

    ::echtr::write_record $path $lines
    puts [join $lines \n]
    return $failed
}

proc ::echtr::lowgain_record::main {arguments} {
    ::echtr::record_main im3_lowgain_record.tcl "RUN_FOLDER RECORD.csv CORNER ?CORNER ...?" 2 \
        ::echtr::lowgain_record::write $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::lowgain_record::main $argv]
}
