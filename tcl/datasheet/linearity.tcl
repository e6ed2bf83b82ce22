#------------------------------------------------------------------------------
# linearity.tcl    Model benches and two-tone records of both modes
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {
    variable high_names {
        iip3_dbm gain_error_db gain_model_db gain_ac_db iip3_fit_dbm band_error_db
        gain_1g2_model_db gain_1g2_ac_db gain_6g3_model_db gain_6g3_ac_db
    }
    variable low_names {
        iip3_lowgain_dbm iip3_fit_dbm a3_phase_deg gain_error_db gain_model_db gain_ac_db
        band_error_db gain_1g2_model_db gain_1g2_ac_db gain_6g3_model_db gain_6g3_ac_db
        gain_off_model_db gain_off_ac_db gain_off_error_db levels_fitted
    }
    variable settle_names {
        settle_error_pct en_rise_model_us en_rise_transistor_us lowgain_rise_model_us
        lowgain_rise_transistor_us lowgain_fall_model_us lowgain_fall_transistor_us
    }
    variable low_header {
        corner pin_dbm tone_v fund_v im3_v two_tone_dbm phasor_fit_dbm a3_phase_deg shift_db difference_db
    }
}

#------------------------------------------------------------------------------
# Source levels
#------------------------------------------------------------------------------

# Amplitude at the input pin of a matched source of the given available power.
proc ::echtr::datasheet::pin_amplitude {dbm} {
    variable r_reference
    expr {sqrt(2.0 * $r_reference * 1e-3 * 10.0 ** ($dbm / 10.0))}
}

proc ::echtr::datasheet::check_amplitude {dbm amplitude where} {
    set expected [pin_amplitude $dbm]
    if {abs($amplitude / $expected - 1.0) > 0.01} {
        error [format "%s: amplitude %.6g V is not that of %.6g dBm into 50 ohm (%.6g V)" \
            $where $amplitude $dbm $expected]
    }
}

#------------------------------------------------------------------------------
# Two-tone records
#------------------------------------------------------------------------------

proc ::echtr::datasheet::check_level {path line_number dbm tone fund im3} {
    if {!($tone > 0) || !($fund > 0) || !($im3 > 0)} {
        error "$path:$line_number: amplitudes must be positive"
    }
    if {!($im3 < $fund)} {
        error "$path:$line_number: the IM3 product is not below the fundamental"
    }
    check_amplitude $dbm $tone $path:$line_number
}

proc ::echtr::datasheet::sort_levels {path record least} {
    dict for {corner levels} $record {
        set powers [lsort -unique -real [lmap level $levels {dict get $level pin_dbm}]]
        if {[llength $powers] != [llength $levels]} {
            error "$path: $corner holds one power twice"
        }
        if {[llength $levels] < $least} {
            error "$path: $corner has [llength $levels] level, where the record needs $least"
        }
        dict set record $corner [lsort -real -command {apply {{a b} {
            expr {[dict get $a pin_dbm] < [dict get $b pin_dbm] ? -1 : 1}}}} $levels]
    }
    return $record
}

# Returns a dict of corner to its levels, each a dict, in ascending power.
proc ::echtr::datasheet::read_record {path} {
    set record [dict create]
    foreach row [read_csv $path {corner pin_dbm tone_v fund_v im3_v iip3_dbm}] {
        lassign $row line_number fields
        set corner [lindex $fields 0]
        if {![regexp {^\w+$} $corner]} {
            error "$path:$line_number: corner \"$corner\" is garbled"
        }
        lassign [lmap field [lrange $fields 1 end] {::echtr::parse_number $field $path:$line_number}] \
            dbm tone fund im3 iip3
        check_level $path $line_number $dbm $tone $fund $im3
        dict lappend record $corner [dict create pin_dbm $dbm tone_v $tone fund_v $fund im3_v $im3 iip3_dbm $iip3]
    }
    sort_levels $path $record 2
}

# The low-gain record holds one level or more a corner, each with the
# record's own phasor fit beside it.
proc ::echtr::datasheet::read_lowgain_record {path} {
    variable low_header
    set record [dict create]
    foreach row [read_csv $path $low_header] {
        lassign $row line_number fields
        set corner [lindex $fields 0]
        if {![regexp {^\w+$} $corner]} {
            error "$path:$line_number: corner \"$corner\" is garbled"
        }
        set level [dict create]
        foreach name [lrange $low_header 1 end] field [lrange $fields 1 end] {
            dict set level $name [::echtr::parse_number $field $path:$line_number]
        }
        dict with level {
            check_level $path $line_number $pin_dbm $tone_v $fund_v $im3_v
        }
        dict lappend record $corner $level
    }
    sort_levels $path $record 1
}

# The intercept that a record gives at a corner is that of its worse level.
proc ::echtr::datasheet::record_iip3 {levels {name iip3_dbm}} {
    tcl::mathfunc::min {*}[lmap level $levels {dict get $level $name}]
}

# The model's intercept and the transistors' fit, each against the record.
proc ::echtr::datasheet::compare_iip3 {model fit record} {
    variable iip3_tolerance
    set model_difference [expr {$model - $record}]
    set fit_difference [expr {$fit - $record}]
    dict create model_difference $model_difference fit_difference $fit_difference \
        miss [expr {abs($model_difference) > $iip3_tolerance || abs($fit_difference) > $iip3_tolerance}]
}

#------------------------------------------------------------------------------
# Model benches
#------------------------------------------------------------------------------

proc ::echtr::datasheet::model_folder {build bench corner} {
    set folder [run_folder $build echtr $bench $corner]
    if {![file isdirectory $folder]} {
        error "no $bench bench run at $corner ($folder is missing); the $bench bench must run in signoff run signoff/echtr.toml"
    }
    return $folder
}

# Every row that reads one of the printed figures must hold the same value
# at the corner, or the log and values.csv are not of one run.
proc ::echtr::datasheet::check_rows {rows bench corner printed folder} {
    foreach row $rows {
        lassign [split [dict get $row figure] .] row_bench name
        if {$row_bench ne $bench || ![dict exists $printed $name]} {
            continue
        }
        set index [lsearch -exact -index 0 [dict get $row pairs] $corner]
        if {$index < 0} {
            continue
        }
        set judged [lindex [dict get $row pairs] $index 1]
        set value [dict get $printed $name]
        if {abs($judged - $value) > 1e-3 * max(1.0, abs($judged))} {
            error "$folder: $name of $value is not the $judged of row [dict get $row name]"
        }
    }
}

# A sweep of gain in dB against frequency, rising, from a run folder.
proc ::echtr::datasheet::read_band {path} {
    set table [::echtr::read_table $path]
    set frequencies [::echtr::column $table frequency]
    set gains [::echtr::column $table gain_db]
    if {[llength $frequencies] < 2} {
        error "$path holds [llength $frequencies] point, where a sweep needs two or more"
    }
    ::echtr::check_ascending $frequencies frequency
    list $frequencies $gains
}

# The high-gain fit's line is drawn from a1 and a3, which follow from the
# model's in-band gain (the fit's a1) and the fit's intercept.
proc ::echtr::datasheet::model_results {build corners rows} {
    variable high_names
    set results [dict create]
    foreach corner $corners {
        set folder [model_folder $build model $corner]
        set printed [read_bench $folder $high_names]
        check_rows $rows model $corner $printed $folder
        set a1 [expr {10.0 ** ([dict get $printed gain_model_db] / 20.0)}]
        set amplitude [pin_amplitude [dict get $printed iip3_fit_dbm]]
        dict set printed a1 $a1
        dict set printed a3 [expr {-4.0 / 3.0 * $a1 / $amplitude**2}]
        dict set printed band [read_band [file join $folder band_high.dat]]
        dict set results $corner $printed
    }
    return $results
}

# The low-gain fit is made again from the printed levels and the EMFs of
# the level files, and must give back the printed intercept and angle.
proc ::echtr::datasheet::lowgain_results {build corners rows} {
    variable low_names
    set results [dict create]
    foreach corner $corners {
        set folder [model_folder $build model_lowgain $corner]
        set printed [read_bench $folder $low_names]
        check_rows $rows model_lowgain $corner $printed $folder
        set count [dict get $printed levels_fitted]
        if {$count != int($count) || $count < 2} {
            error "$folder: levels_fitted of $count is not a count of two or more"
        }
        set count [expr {int($count)}]
        # The fit leaves out levels beyond its cubic range from the top.
        set files [::echtr::level_files $folder lowgain_ 2]
        if {[llength $files] < $count} {
            error "$folder holds [llength $files] lowgain_<EMF>.dat files for $count levels fitted"
        }
        set names {}
        for {set index 1} {$index <= [llength $files]} {incr index} {
            lappend names gain_db_$index phase_deg_$index
        }
        set level_figures [read_bench $folder $names]
        set files [lrange $files 0 [expr {$count - 1}]]

        set levels {}
        set index 0
        foreach pair $files {
            incr index
            set input [expr {0.5 * [lindex $pair 0]}]
            set size [expr {$input * 10.0 ** ([dict get $level_figures gain_db_$index] / 20.0)}]
            set angle [expr {[dict get $level_figures phase_deg_$index] * acos(-1.0) / 180.0}]
            lappend levels [dict create input $input \
                output [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]]
        }
        set fit [::echtr::phasor::fit $levels]
        set intercept [::echtr::phasor::intercept_dbm $fit]
        if {abs($intercept - [dict get $printed iip3_fit_dbm]) > 0.05} {
            error [format "%s: the printed levels give an intercept of %.3f dBm, not the iip3_fit_dbm of %.3f" \
                $folder $intercept [dict get $printed iip3_fit_dbm]]
        }
        set angle [::echtr::phasor::cangle [::echtr::phasor::cdiv [dict get $fit a3] [dict get $fit a1]]]
        set step [expr {fmod(fmod($angle - [dict get $printed a3_phase_deg], 360.0) + 540.0, 360.0) - 180.0}]
        if {abs($step) > 0.5} {
            error [format "%s: the printed levels give a3 at %.1f degrees, not the a3_phase_deg of %.1f" \
                $folder $angle [dict get $printed a3_phase_deg]]
        }

        dict set printed a1 [::echtr::cabs [dict get $fit a1]]
        dict set printed a3 [::echtr::cabs [dict get $fit a3]]
        dict set printed levels [lmap level $levels {
            list [dict get $level input] [::echtr::cabs [dict get $level output]]
        }]
        dict set printed band [read_band [file join $folder band_low.dat]]
        dict set results $corner $printed
    }
    return $results
}

proc ::echtr::datasheet::settle_results {build corners rows} {
    variable settle_names
    set results [dict create]
    foreach corner $corners {
        set folder [model_folder $build model_settle $corner]
        set printed [read_bench $folder $settle_names]
        check_rows $rows model_settle $corner $printed $folder
        dict set results $corner $printed
    }
    return $results
}

#------------------------------------------------------------------------------
# Intercept tables
#------------------------------------------------------------------------------

proc ::echtr::datasheet::iip3_table {model record corners} {
    set cells {}
    set misses {}
    foreach corner $corners {
        if {![dict exists $record $corner]} {
            error "the high-gain two-tone record has no level at $corner"
        }
        set recorded [record_iip3 [dict get $record $corner]]
        set model_iip3 [dict get $model $corner iip3_dbm]
        set fit_iip3 [dict get $model $corner iip3_fit_dbm]
        set comparison [compare_iip3 $model_iip3 $fit_iip3 $recorded]
        set verdict [expr {[dict get $comparison miss] ? "miss" : "within 1 dB"}]
        if {[dict get $comparison miss]} {
            lappend misses "$corner (high-gain mode)"
        }
        lappend cells [list $corner [format %.2f $model_iip3] [format %.2f $fit_iip3] [format %.2f $recorded] \
            [format %+.2f [dict get $comparison model_difference]] \
            [format %+.2f [dict get $comparison fit_difference]] $verdict]
    }
    set table [markdown_table {Corner {Model (dBm)} {Single-tone fit (dBm)} {Two-tone record (dBm)} \
        {Model less record (dB)} {Fit less record (dB)} Result} $cells]
    list $table $misses
}

proc ::echtr::datasheet::lowgain_iip3_table {model record corners} {
    set cells {}
    set misses {}
    foreach corner $corners {
        if {![dict exists $record $corner]} {
            error "the low-gain two-tone record has no level at $corner"
        }
        set recorded [record_iip3 [dict get $record $corner] two_tone_dbm]
        set model_iip3 [dict get $model $corner iip3_lowgain_dbm]
        set fit_iip3 [dict get $model $corner iip3_fit_dbm]
        set comparison [compare_iip3 $model_iip3 $fit_iip3 $recorded]
        set verdict [expr {[dict get $comparison miss] ? "miss" : "within 1 dB"}]
        if {[dict get $comparison miss]} {
            lappend misses "$corner (low-gain mode)"
        }
        lappend cells [list $corner [format %.2f $model_iip3] [format %.2f $fit_iip3] \
            [format %.1f [dict get $model $corner a3_phase_deg]] [format %.2f $recorded] \
            [format %+.2f [dict get $comparison model_difference]] \
            [format %+.2f [dict get $comparison fit_difference]] $verdict]
    }
    set table [markdown_table {Corner {Model (dBm)} {Phasor fit (dBm)} {a3 angle (deg)} \
        {Two-tone record (dBm)} {Model less record (dB)} {Fit less record (dB)} Result} $cells]
    list $table $misses
}
