#------------------------------------------------------------------------------
# ratings.tcl    Absolute maximum input and the gain control's levels
#------------------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] strong_record.tcl]

namespace eval ::echtr::datasheet {
    variable strong_header  {corner state pin_dbm gain_db vds_peak vgd_peak vgs_peak stress_peak}
    variable summary_header {corner highgain_stress_dbm lowgain_stress_dbm off_stress_dbm
                             highgain_p1db_dbm leave_highgain_dbm}
    variable strong_states  {highgain lowgain off}
}

#------------------------------------------------------------------------------
# Strong-signal record
#------------------------------------------------------------------------------

# Returns the record's note and a dict of corner and state to the levels,
# each {pin_dbm gain_db stress_peak}, in rising power.
proc ::echtr::datasheet::read_strong {path corners} {
    variable strong_header
    variable strong_states
    set record [dict create]
    foreach row [read_csv $path $strong_header notes] {
        lassign $row line_number fields
        lassign $fields corner state
        if {$corner ni $corners} {
            error "$path:$line_number: corner \"$corner\" is not a corner of signoff/echtr.toml"
        }
        if {$state ni $strong_states} {
            error "$path:$line_number: state \"$state\" is none of [join $strong_states {, }]"
        }
        set values [lmap field [lrange $fields 2 end] {::echtr::parse_number $field $path:$line_number}]
        lassign $values pin_dbm gain_db - - - stress
        if {!($stress > 0)} {
            error "$path:$line_number: M1's peak must be positive"
        }
        set levels {}
        if {[dict exists $record $corner $state]} {
            set levels [dict get $record $corner $state]
        }
        dict set record $corner $state [linsert $levels end [list $pin_dbm $gain_db $stress]]
    }
    set reference ""
    foreach corner $corners {
        foreach state $strong_states {
            if {![dict exists $record $corner $state]} {
                error "$path has no level at $corner in state $state"
            }
            set levels [lsort -real -index 0 [dict get $record $corner $state]]
            set powers [lmap level $levels {lindex $level 0}]
            if {[llength [lsort -unique -real $powers]] != [llength $powers]} {
                error "$path: $corner $state holds one power twice"
            }
            if {$reference eq ""} {
                set reference $powers
            } elseif {$powers ne $reference} {
                error "$path: $corner $state runs other levels than the first state"
            }
            dict set record $corner $state $levels
        }
    }
    if {[llength $notes] != 1} {
        error "$path holds [llength $notes] note lines, where make strong writes one"
    }
    list [lindex $notes 0] $record
}

# A crossing as make strong writes it: a level, a level "or lower", or
# "none up to" the top level. Returns {dBm kind} with kind exact, below or
# above.
proc ::echtr::datasheet::parse_crossing {text where} {
    if {[regexp {^([-+]?[0-9.]+) or lower$} $text -> value]} {
        return [list [::echtr::parse_number $value $where] below]
    }
    if {[regexp {^none up to ([-+]?[0-9.]+) dBm$} $text -> value]} {
        return [list [::echtr::parse_number $value $where] above]
    }
    list [::echtr::parse_number $text $where] exact
}

proc ::echtr::datasheet::read_strong_summary {path corners} {
    variable summary_header
    set summary [dict create]
    foreach row [read_csv $path $summary_header notes] {
        lassign $row line_number fields
        set corner [lindex $fields 0]
        if {$corner ni $corners} {
            error "$path:$line_number: corner \"$corner\" is not a corner of signoff/echtr.toml"
        }
        if {[dict exists $summary $corner]} {
            error "$path:$line_number: $corner is given twice"
        }
        set entry [dict create]
        foreach name [lrange $summary_header 1 end] field [lrange $fields 1 end] {
            dict set entry $name [parse_crossing $field $path:$line_number]
        }
        dict set summary $corner $entry
    }
    foreach corner $corners {
        if {![dict exists $summary $corner]} {
            error "$path has no row for $corner"
        }
    }
    if {[llength $notes] != 1} {
        error "$path holds [llength $notes] note lines, where make strong writes one"
    }
    list [lindex $notes 0] $summary
}

#------------------------------------------------------------------------------
# Ratings
#------------------------------------------------------------------------------

proc ::echtr::datasheet::crossing_text {crossing} {
    lassign $crossing value kind
    switch $kind {
        below   {format "%+.1f dBm or lower" $value}
        above   {format "%+.1f dBm or more" $value}
        default {format "%+.1f dBm" $value}
    }
}

# The summary's stress crossings must follow from the levels, and its leave
# level from its own crossings, or the two files are not of one run.
proc ::echtr::datasheet::check_strong {record summary corners} {
    variable strong_states
    set limit $::echtr::strong_record::stress_limit
    set margin $::echtr::strong_record::margin_db
    foreach corner $corners {
        foreach state $strong_states {
            set levels [dict get $record $corner $state]
            set text [::echtr::strong_record::crossing [lmap level $levels {lindex $level 0}] \
                [lmap level $levels {lindex $level 2}] $limit]
            lassign [dict get $summary $corner ${state}_stress_dbm] given kind
            if {$text eq ""} {
                set found [list [lindex $levels end 0] above]
            } else {
                set found [parse_crossing $text $corner]
            }
            if {[lindex $found 1] ne $kind || abs([lindex $found 0] - $given) > 0.06} {
                error "the summary gives M1 at $limit V in state $state at $corner as [crossing_text [list $given $kind]], while the levels give [crossing_text $found]"
            }
        }
        set leave [dict get $summary $corner leave_highgain_dbm]
        set lower [expr {min([lindex [dict get $summary $corner highgain_p1db_dbm] 0],
                              [lindex [dict get $summary $corner highgain_stress_dbm] 0])}]
        if {abs([lindex $leave 0] - ($lower - $margin)) > 0.06} {
            error "the summary's leave level at $corner is not $margin dB under its crossings"
        }
    }
}

# The rating of a state is its lowest crossing over the corners.
proc ::echtr::datasheet::lowest_crossing {summary corners name} {
    set worst ""
    foreach corner $corners {
        set crossing [dict get $summary $corner $name]
        if {$worst eq "" || [lindex $crossing 0] < [lindex $worst 1 0]} {
            set worst [list $corner $crossing]
        }
    }
    return $worst
}

# A control that refers both modes' readings to the input with one fixed
# gain step misreads a signal by the step's spread over the corners, so the
# hysteresis is that spread at the leave level, rounded up to 0.1 dB.
proc ::echtr::datasheet::hysteresis {record corners level} {
    set steps {}
    foreach corner $corners {
        set gains {}
        foreach state {highgain lowgain} {
            set levels [dict get $record $corner $state]
            lappend gains [::echtr::interpolate [lmap entry $levels {lindex $entry 0}] \
                [lmap entry $levels {lindex $entry 1}] $level]
        }
        lappend steps [expr {[lindex $gains 0] - [lindex $gains 1]}]
    }
    set spread [expr {[tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps]}]
    list [expr {ceil($spread * 10.0 - 1e-9) / 10.0}] $steps
}

proc ::echtr::datasheet::ratings {record summary corners} {
    check_strong $record $summary $corners
    set states {
        highgain {high low {high-gain mode}}
        lowgain  {high high {low-gain mode}}
        off      {low either {EN low}}
    }
    set cells {}
    dict for {state entry} $states {
        lassign $entry en lowgain label
        lassign [lowest_crossing $summary $corners ${state}_stress_dbm] corner crossing
        lappend cells [list "Input power, $label" $en $lowgain [crossing_text $crossing] $corner]
    }
    set rating_table [markdown_table {Parameter EN LOWGAIN {Maximum} {Set at}} $cells]

    lassign [lowest_crossing $summary $corners leave_highgain_dbm] leave_corner leave
    if {[lindex $leave 1] ne "exact"} {
        error "the leave level at $leave_corner is [crossing_text $leave], so the record gives no level to leave at"
    }
    set leave_dbm [lindex $leave 0]
    lassign [hysteresis $record $corners $leave_dbm] margin steps
    set return_dbm [expr {$leave_dbm - $margin}]

    set cells {}
    foreach corner $corners step $steps {
        set entry [dict get $summary $corner]
        lappend cells [list $corner \
            [crossing_text [dict get $entry highgain_stress_dbm]] \
            [crossing_text [dict get $entry lowgain_stress_dbm]] \
            [crossing_text [dict get $entry off_stress_dbm]] \
            [crossing_text [dict get $entry highgain_p1db_dbm]] \
            [crossing_text [dict get $entry leave_highgain_dbm]] [format "%.2f dB" $step]]
    }
    set corner_table [markdown_table {Corner {M1 at 2.2 V, high gain} {M1 at 2.2 V, low gain} \
        {M1 at 2.2 V, EN low} {High-gain 1 dB compression} {Leave the high gain} {Gain step at the leave level}} $cells]

    set control_table [markdown_table {Level {Input power} {Set at}} [list \
        [list "Leave the high-gain mode above" [format "%+.1f dBm" $leave_dbm] $leave_corner] \
        [list "Return to the high-gain mode below" [format "%+.1f dBm" $return_dbm] \
            [format "%.1f dB of hysteresis" $margin]]]]

    dict create ratings $rating_table corners $corner_table control $control_table \
        leave_dbm $leave_dbm return_dbm $return_dbm hysteresis_db $margin
}
