#------------------------------------------------------------------------------
# protection.tcl    Protection, winding and gate records for the datasheet
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {
    variable esd_header {corner temp_c upper_1ma_v upper_10ma_v lower_1ma_v lower_10ma_v
                         leak_minus_0v2_pa leak_0v_pa leak_plus_0v2_pa rail_v rail_ma}
    variable mu_header   {circuit commit corner mode mu_min mu_min_ghz mu_band_min mu_band_ghz}
    variable gate_header {view corner bench gate gate_ohm nf_db cost_db}
}

#------------------------------------------------------------------------------
# Records
#------------------------------------------------------------------------------

# Every row of a record as a dict keyed by its header, checked for numbers in
# the named fields and for one row per key.
proc ::echtr::datasheet::read_keyed {path header keys numbers corners {notes_name ""}} {
    if {$notes_name ne ""} {
        upvar 1 $notes_name notes
    }
    set table [dict create]
    foreach row [read_csv $path $header notes] {
        lassign $row line_number fields
        set entry [dict create]
        foreach name $header field $fields {
            if {$name in $numbers} {
                set field [::echtr::parse_number $field "$path:$line_number, $name"]
            }
            dict set entry $name $field
        }
        set key [lmap name $keys {dict get $entry $name}]
        if {[dict exists $table $key]} {
            error "$path:$line_number: [join $key {, }] is given twice"
        }
        dict set table $key $entry
    }
    foreach corner $corners {
        if {[lsearch -exact [lmap key [dict keys $table] {lindex $key [lsearch $keys corner]}] $corner] < 0} {
            error "$path holds no row at $corner"
        }
    }
    return $table
}

proc ::echtr::datasheet::read_esd_sweep {path corners} {
    variable esd_header
    set table [read_keyed $path $esd_header {corner} [lrange $esd_header 1 end] $corners notes]
    if {[llength $notes] == 0} {
        error "$path does not say what wrote it"
    }
    dict create note [lindex $notes 0] table $table
}

proc ::echtr::datasheet::read_mu_record {path corners} {
    variable mu_header
    read_keyed $path $mu_header {circuit corner mode} [lrange $mu_header 4 end] $corners
}

proc ::echtr::datasheet::read_gate_record {path corners} {
    variable gate_header
    read_keyed $path $gate_header {view corner bench gate} {gate_ohm nf_db cost_db} $corners
}

#------------------------------------------------------------------------------
# Tables
#------------------------------------------------------------------------------

# Clamp voltages and leakage of the protection, with the string's row judged
# against the limits of its own configuration.
proc ::echtr::datasheet::protection_table {sweep corners config} {
    set spec ""
    foreach entry [entries $config spec] {
        if {[dict get $entry name] eq "clamp_string"} {
            set spec $entry
        }
    }
    if {$spec eq ""} {
        error "signoff/esd_rfin.toml has no row clamp_string"
    }
    set cells {}
    set missed {}
    foreach corner $corners {
        set row [dict get $sweep table $corner]
        set upper [dict get $row upper_1ma_v]
        if {![within $spec $upper]} {
            lappend missed $corner
        }
        # a matched source puts half its EMF on the pin
        set lower [dict get $row lower_1ma_v]
        set available [expr {10 * log10((2 * $lower) ** 2 / (8 * 50.0) / 1e-3)}]
        lappend cells [list $corner [format %.0f [dict get $row temp_c]] \
            [format %.3f $upper] [format %.3f [dict get $row upper_10ma_v]] \
            [format %.3f [dict get $row lower_1ma_v]] [format %.3f [dict get $row lower_10ma_v]] \
            [format %.3g [expr {[dict get $row leak_minus_0v2_pa] / 1e3}]] \
            [format %.3g [expr {[dict get $row leak_plus_0v2_pa] / 1e3}]] [format %+.1f $available]]
    }
    set table [markdown_table {Corner {Temperature (C)} {String, +1 mA (V)} {String, +10 mA (V)}
        {Lower diode, -1 mA (V)} {Lower diode, -10 mA (V)} {Leakage at -0.2 V (nA)} {Leakage at +0.2 V (nA)}
        {Available input for -1 mA, matched (dBm)}} $cells]
    set limit [limit_text $spec]
    if {[llength $missed] == 0} {
        set verdict "The string's voltage at +1 mA meets the row clamp_string ($limit V) at every corner."
    } else {
        set verdict "The string's voltage at +1 mA misses the row clamp_string ($limit V) at [join_places $missed], which section 13 lists."
    }
    list $table $verdict
}

# A current given in milliamperes, written in A, mA or uA.
proc ::echtr::datasheet::current_text {ma} {
    if {abs($ma) >= 1000} {
        return [format "%.3g A" [expr {$ma / 1000.0}]]
    }
    if {abs($ma) < 0.1} {
        return [format "%.3g uA" [expr {$ma * 1000.0}]]
    }
    format "%.3g mA" $ma
}

# The pin's DC levels: where each side of the protection carries 1 mA at the
# corner that reaches it first, and what the string carries with the pin held
# at the supply.
proc ::echtr::datasheet::protection_dc_text {sweep corners} {
    set upper ""
    set lower ""
    set rails {}
    foreach corner $corners {
        set row [dict get $sweep table $corner]
        if {$upper eq "" || [dict get $row upper_1ma_v] < [lindex $upper 0]} {
            set upper [list [dict get $row upper_1ma_v] $corner]
        }
        if {$lower eq "" || [dict get $row lower_1ma_v] > [lindex $lower 0]} {
            set lower [list [dict get $row lower_1ma_v] $corner]
        }
        lappend rails [format "%s at %s (%.2f V)" \
            [current_text [dict get $row rail_ma]] $corner [dict get $row rail_v]]
    }
    format "%s %s %s" \
        "RFIN sits at 0 V, and any other DC level on the pin lands on the diodes." \
        [format "The string carries 1 mA from %+.3f V (%s) and the lower diode from %+.3f V (%s), and with the pin held at the supply the string carries %s in the same sweep." \
            {*}$upper {*}$lower [join_places $rails]] \
        "A source or fixture with a DC level other than 0 V is therefore coupled to RFIN through a capacitor."
}

# Least mu with skin-effect windings at each corner and mode, from the rows of
# the sign-off run, beside the record of the circuit without the damping.
proc ::echtr::datasheet::winding_table {rows record corners} {
    set cells {}
    foreach {mode row} {high-gain mu_real_windings low-gain mu_real_windings_lowgain} {
        set pairs [row_pairs $rows $row]
        set key [expr {$mode eq "high-gain" ? "high" : "low"}]
        foreach corner $corners {
            set value ""
            foreach pair $pairs {
                if {[corner_of [lindex $pair 0]] eq $corner} {
                    set value [lindex $pair 1]
                }
            }
            if {$value eq ""} {
                error "row $row has no figure at $corner"
            }
            if {![dict exists $record [list undamped $corner $key]]} {
                error "the mu record has no undamped row at $corner in the $mode mode"
            }
            set before [dict get $record [list undamped $corner $key]]
            lappend cells [list $mode $corner [format %.3f $value] \
                [format "%.3f at %.2f GHz" [dict get $before mu_min] [dict get $before mu_min_ghz]]]
        }
    }
    markdown_table {Mode Corner {Least mu, run R1} {Least mu without RDAMP, mu record}} $cells
}

# Noise figure with and without the estimated gate resistance on the
# extracted core, for both contact schemes.
proc ::echtr::datasheet::gate_table {record corners typical} {
    set cells {}
    foreach {bench mode} {noise high-gain noise_lowgain low-gain} {
        foreach corner $corners {
            if {$bench eq "noise_lowgain" && $corner ne $typical} {
                continue
            }
            set figures {}
            foreach gate {none both_end one_end} {
                set key [list extracted $corner $bench $gate]
                if {![dict exists $record $key]} {
                    error "the gate record has no $gate row of $bench at $corner"
                }
                lappend figures [dict get $record $key]
            }
            lassign $figures none both one
            lappend cells [list $mode $corner [format %.2f [dict get $none nf_db]] \
                [format "%.2f (%.2f ohm)" [dict get $both nf_db] [dict get $both gate_ohm]] \
                [format "%.2f (%.2f ohm)" [dict get $one nf_db] [dict get $one gate_ohm]]]
        }
    }
    markdown_table {Mode Corner {NF, no gate resistance (dB)} {NF, both ends contacted (dB)} {NF, one end contacted (dB)}} $cells
}
