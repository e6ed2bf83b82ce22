#------------------------------------------------------------------------------
# model.tcl    Modes and the model against the transistors
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {}

proc ::echtr::datasheet::pair_at {pairs corner} {
    set index [lsearch -exact -index 0 $pairs $corner]
    if {$index < 0} {
        error "no figure at $corner"
    }
    lindex $pairs $index 1
}

# Typical figure with the range over the corners, as "15.02 dB (14.29 to 15.52)".
proc ::echtr::datasheet::spread_text {pairs typical unit} {
    set values [lmap pair $pairs {lindex $pair 1}]
    format "%.2f %s (%.2f to %.2f)" [pair_at $pairs $typical] $unit \
        [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

#------------------------------------------------------------------------------
# Modes
#------------------------------------------------------------------------------

# The gain of each state, from the rows of both modes and, with EN low, from
# the low-gain model bench's own transistor run.
proc ::echtr::datasheet::modes_table {rows lowgain corners typical} {
    set high [spread_text [row_pairs $rows gain] $typical dB]
    set low [spread_text [row_pairs $rows gain_lowgain] $typical dB]
    set off [spread_text [lmap corner $corners {
        list $corner [dict get $lowgain $corner gain_off_ac_db]
    }] $typical dB]
    markdown_table {EN LOWGAIN Mode {Bias and M1 gate} {Bypass and termination} {Gain at 2.44 GHz, typical (corners)}} [list \
        [list high low high-gain "bias on, gate at VBIAS" off $high] \
        [list high high low-gain "bias off, gate clamped" on $low] \
        [list low "either" off "bias off, gate clamped" on $off]]
}

#------------------------------------------------------------------------------
# Model against transistors
#------------------------------------------------------------------------------

proc ::echtr::datasheet::model_table {model corners} {
    set cells {}
    foreach corner $corners {
        set figures [dict get $model $corner]
        set cell [list $corner]
        foreach pair {{gain_model_db gain_ac_db} {gain_1g2_model_db gain_1g2_ac_db} {gain_6g3_model_db gain_6g3_ac_db}} {
            lassign $pair model_name ac_name
            lappend cell [format "%.2f / %.2f" [dict get $figures $model_name] [dict get $figures $ac_name]]
        }
        lappend cell [format %.3f [dict get $figures gain_error_db]] [format %.3f [dict get $figures band_error_db]]
        lappend cells $cell
    }
    markdown_table {Corner {2.44 GHz (dB)} {1.2 GHz (dB)} {6.3 GHz (dB)} {In-band error (dB)} {Band error (dB)}} $cells
}

proc ::echtr::datasheet::lowgain_model_table {model corners} {
    set cells {}
    foreach corner $corners {
        set figures [dict get $model $corner]
        set cell [list $corner]
        foreach pair {{gain_model_db gain_ac_db} {gain_1g2_model_db gain_1g2_ac_db}
                      {gain_6g3_model_db gain_6g3_ac_db} {gain_off_model_db gain_off_ac_db}} {
            lassign $pair model_name ac_name
            lappend cell [format "%.2f / %.2f" [dict get $figures $model_name] [dict get $figures $ac_name]]
        }
        foreach name {gain_error_db band_error_db gain_off_error_db} {
            lappend cell [format %.3f [dict get $figures $name]]
        }
        lappend cells $cell
    }
    markdown_table {Corner {2.44 GHz (dB)} {1.2 GHz (dB)} {6.3 GHz (dB)} {EN low (dB)} \
        {In-band error (dB)} {Band error (dB)} {EN low error (dB)}} $cells
}

proc ::echtr::datasheet::settle_table {settle corners} {
    set cells {}
    foreach corner $corners {
        set figures [dict get $settle $corner]
        set cell [list $corner]
        foreach edge {en_rise lowgain_rise lowgain_fall} {
            lappend cell [format "%.3f / %.3f" [dict get $figures ${edge}_model_us] \
                [dict get $figures ${edge}_transistor_us]]
        }
        lappend cell [format %.1f [dict get $figures settle_error_pct]]
        lappend cells $cell
    }
    markdown_table {Corner {EN rises (us)} {LOWGAIN rises (us)} {LOWGAIN falls (us)} {Error (%)}} $cells
}
