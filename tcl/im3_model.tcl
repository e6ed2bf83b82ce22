#------------------------------------------------------------------------------
# im3_model.tcl    Both modes' two-tone records beside the model
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::im3_model {
    variable header      {corner mode two_tone_dbm fit_dbm model_dbm model_less_record_db fit_less_record_db result}
    variable fit_header  {corner two_tone_dbm single_tone_dbm fit_error_pct difference_db}
    variable low_header  {corner pin_dbm tone_v fund_v im3_v two_tone_dbm phasor_fit_dbm a3_phase_deg shift_db difference_db}
    variable bound_db    1.0

    # Bench and figure of the model's intercept in each mode, and the name
    # of the transistors' fit in the record.
    variable modes {
        high-gain {model iip3_dbm {single-tone fit}}
        low-gain  {model_lowgain iip3_lowgain_dbm {phasor fit}}
    }
}

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

# Rows of a record as dicts by corner, each a list of rows. A field that the
# record left empty stays empty.
proc ::echtr::im3_model::read_record {path header} {
    set rows [dict create]
    set lines [lmap line [split [::echtr::read_text $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        string trim $line
    }]
    if {[llength $lines] == 0 || [split [lindex $lines 0] ,] ne $header} {
        error "$path: header must be \"[join $header ,]\""
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path:$line_number: [llength $fields] fields where the header has [llength $header]"
        }
        set row [dict create]
        foreach name $header field $fields {
            if {$field ne "" && $name ne "corner"} {
                set field [::echtr::parse_number $field $path:$line_number]
            }
            dict set row $name $field
        }
        dict lappend rows [dict get $row corner] $row
    }
    return $rows
}

# The record's intercept at a corner, the worse level's, and its fit.
proc ::echtr::im3_model::record_figures {rows corner two_tone_name fit_name {shift_name ""}} {
    if {![dict exists $rows $corner]} {
        error "the record has no row at $corner"
    }
    set intercepts {}
    set fits {}
    set shift ""
    foreach row [dict get $rows $corner] {
        if {[dict get $row $two_tone_name] ne ""} {
            lappend intercepts [dict get $row $two_tone_name]
        }
        if {[dict get $row $fit_name] ne ""} {
            lappend fits [dict get $row $fit_name]
        }
        if {$shift_name ne "" && [dict get $row $shift_name] ne ""} {
            set shift [dict get $row $shift_name]
        }
    }
    if {[llength $intercepts] == 0} {
        error "the record has no two-tone intercept at $corner"
    }
    if {[llength [lsort -unique -real $fits]] != 1} {
        error "the record gives [llength [lsort -unique -real $fits]] values of its fit at $corner, where it holds one"
    }
    list [tcl::mathfunc::min {*}$intercepts] [lindex $fits 0] $shift
}

# The model's intercept from the last sign-off run, read from the log of
# its command or of its post step, whichever signoff wrote.
proc ::echtr::im3_model::model_figure {run_folder bench corner name} {
    set folder [file join $run_folder spec $bench $corner]
    set logs [lmap log {command.log post.log} {
        if {![file isfile [file join $folder $log]]} continue
        file join $folder $log
    }]
    if {[llength $logs] != 1} {
        error "$folder holds [llength $logs] of command.log and post.log, where signoff writes one"
    }
    set figures [::echtr::log_figures [lindex $logs 0]]
    if {![dict exists $figures $name]} {
        error "[lindex $logs 0] holds no figure $name"
    }
    dict get $figures $name
}

#------------------------------------------------------------------------------
# Comparison
#------------------------------------------------------------------------------

# The difference splits into the model against the fit and the fit against
# the record, and the larger part is named as the cause.
proc ::echtr::im3_model::cause {fit_name model fit record shift} {
    set model_part [expr {$model - $fit}]
    set fit_part [expr {$fit - $record}]
    if {abs($model_part) >= abs($fit_part)} {
        return [format "the model lies %+.2f dB from the %s, so its fitted coefficients or its two-tone run in Icarus depart from the transistors, or the sign-off run is of other files than the record, while the fit lies %+.2f dB from the record" \
            $model_part $fit_name $fit_part]
    }
    set text [format "the %s itself lies %+.2f dB from the record, so the fit does not hold the stage's distortion at the record's levels" \
        $fit_name $fit_part]
    if {$shift ne ""} {
        append text [format ", and its intercept moves %+.2f dB without its top level" $shift]
    }
    append text [format ", while the model lies %+.2f dB from the fit" $model_part]
    return $text
}

# Writes the table and returns 1 when any corner of either mode lacks a
# figure. Such a corner keeps its row with empty fields.
proc ::echtr::im3_model::write {run_folder fit_path low_path out_path corners} {
    variable header
    variable fit_header
    variable low_header
    variable bound_db
    variable modes
    set failed 0
    set records [dict create]
    foreach mode {high-gain low-gain} path [list $fit_path $low_path] columns [list $fit_header $low_header] {
        if {[catch {read_record $path $columns} rows]} {
            puts stderr "im3 $mode: $rows"
            set rows {}
            set failed 1
        }
        dict set records $mode $rows
    }

    set lines [list [join $header ,]]
    foreach corner $corners {
        dict for {mode entry} $modes {
            lassign $entry bench name fit_name
            set record ""
            set fit ""
            set model ""
            set shift ""
            if {[catch {
                if {$mode eq "high-gain"} {
                    lassign [record_figures [dict get $records $mode] $corner two_tone_dbm single_tone_dbm] record fit
                } else {
                    lassign [record_figures [dict get $records $mode] $corner two_tone_dbm phasor_fit_dbm shift_db] \
                        record fit shift
                }
            } message]} {
                puts stderr "im3 $mode $corner: $message"
                set failed 1
            }
            if {[catch {model_figure $run_folder $bench $corner $name} model]} {
                puts stderr "im3 $mode $corner: $model"
                set model ""
                set failed 1
            }

            set fields [list $corner $mode [::echtr::field %.3f $record] [::echtr::field %.3f $fit] [::echtr::field %.3f $model]]
            if {$record ne "" && $fit ne "" && $model ne ""} {
                set difference [expr {$model - $record}]
                set result "within 1 dB"
                if {abs($difference) > $bound_db} {
                    set result miss
                    puts stderr [format "im3 %s %s: miss, the model's %.2f dBm lies %+.2f dB from the two-tone record's %.2f dBm (bound %.1f dB); cause: %s" \
                        $mode $corner $model $difference $record $bound_db \
                        [cause $fit_name $model $fit $record $shift]]
                }
                lappend fields [format %+.3f $difference] [format %+.3f [expr {$fit - $record}]] $result
            } else {
                lappend fields "" "" ""
            }
            lappend lines [join $fields ,]
        }
    }

    ::echtr::write_record $out_path $lines
    puts [join $lines \n]
    return $failed
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::im3_model::main {arguments} {
    ::echtr::record_main im3_model.tcl "SIGNOFF_RUN FIT.csv LOWGAIN.csv OUT.csv CORNER ?CORNER ...?" 4 \
        ::echtr::im3_model::write $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::im3_model::main $argv]
}
