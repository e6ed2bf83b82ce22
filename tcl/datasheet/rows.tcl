#------------------------------------------------------------------------------
# rows.tcl    Rows of a sign-off run, summarized by mode
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {
    # Section of the datasheet that each bench's rows belong to. A bench
    # missing here fails the datasheet, so a new bench is never filed by
    # guess.
    variable bench_modes {
        ac              high
        sp              high
        noise           high
        psr             high
        supply          high
        power           high
        startup         high
        startup_late    high
        function        high
        bias            high
        loop            high
        tran            high
        model           high
        ac_lowgain      low
        sp_lowgain      low
        noise_lowgain   low
        strong          low
        lowgain_current low
        model_lowgain   low
        mode            change
        states          change
        model_settle    change
    }

    # Figures of the model benches that come from their own transistor runs.
    # Every other figure of these benches is the model's.
    variable model_benches      {model model_lowgain model_settle}
    variable transistor_figures {iip3_fit_dbm *_ac_db *_transistor_us}
}

#------------------------------------------------------------------------------
# Values
#------------------------------------------------------------------------------

proc ::echtr::datasheet::read_values {path} {
    set values {}
    foreach row [read_csv $path {row where value unit netlist}] {
        lassign $row line_number fields
        lassign $fields name where value unit netlist
        if {![regexp {^\w+$} $name]} {
            error "$path:$line_number: row name \"$name\" is garbled"
        }
        if {![regexp {^\w+( sample [0-9]+)?( \w+=[-\w.+]+)*$} $where]} {
            error "$path:$line_number: \"$where\" names no corner"
        }
        lappend values [dict create row $name where $where \
            value [::echtr::parse_number $value $path:$line_number] unit $unit netlist $netlist]
    }
    return $values
}

proc ::echtr::datasheet::corner_of {where} {
    lindex [split $where " "] 0
}

# The folder that signoff gives a run, named from its corner and sample.
proc ::echtr::datasheet::run_folder {build config bench where} {
    file join $build $config spec $bench [regsub -all {[^\w.+-]} $where _]
}

# Extracted cells come first in cells.spice, each under a title line, and
# the kit's buffer may come ahead of the core.
proc ::echtr::datasheet::netlist_kind {folder} {
    set path [file join $folder cells.spice]
    set lines [split [::echtr::read_text $path] \n]
    if {![string match "\\* The cells of bench *" [lindex $lines 0]]} {
        error "$path does not begin as signoff writes it"
    }
    set index [lsearch -regexp $lines {^\* lna_core, extracted by Magic}]
    if {$index < 0} {
        return schematic
    }
    if {![regexp -nocase {^\.subckt\s+lna_core\s} [lindex $lines $index+1]]} {
        error "$path:[expr {$index + 2}]: the extracted lna_core has no .subckt line under its title"
    }
    return extracted
}

proc ::echtr::datasheet::is_model_figure {figure} {
    variable model_benches
    variable transistor_figures
    lassign [split $figure .] bench name
    if {$bench ni $model_benches} {
        return 0
    }
    foreach pattern $transistor_figures {
        if {[string match $pattern $name]} {
            return 0
        }
    }
    return 1
}

proc ::echtr::datasheet::mode_of {bench} {
    variable bench_modes
    if {![dict exists $bench_modes $bench]} {
        error "bench $bench is in no mode's section of the datasheet"
    }
    dict get $bench_modes $bench
}

#------------------------------------------------------------------------------
# Limits and summaries
#------------------------------------------------------------------------------

proc ::echtr::datasheet::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [number [dict get $spec min]]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [number [dict get $spec max]]"
    }
    if {[llength $parts] == 0} {
        error "row [dict get $spec name] has no limit"
    }
    join $parts " and "
}

proc ::echtr::datasheet::within {spec value} {
    expr {!([dict exists $spec min] && $value < [dict get $spec min])
          && !([dict exists $spec max] && $value > [dict get $spec max])}
}

# Margin to the nearer bound, negative when the value is outside.
proc ::echtr::datasheet::margin {spec value} {
    set margin Inf
    if {[dict exists $spec min]} {
        set margin [expr {min($margin, $value - [dict get $spec min])}]
    }
    if {[dict exists $spec max]} {
        set margin [expr {min($margin, [dict get $spec max] - $value)}]
    }
    return $margin
}

# Worst and typical figures of one row from its values, each a {where value}
# pair. With mismatch samples at the typical corner, the typical figure is
# their worst. Every corner of the row must have a figure.
proc ::echtr::datasheet::summarize {spec values corners typical} {
    set name [dict get $spec name]
    if {[llength $values] == 0} {
        error "row $name has no figure in values.csv, so bench [lindex [split [dict get $spec figure] .] 0] gave none"
    }
    set wanted [expr {[dict exists $spec corners] ? [dict get $spec corners] : $corners}]
    foreach corner $wanted {
        if {[lsearch -exact [lmap pair $values {corner_of [lindex $pair 0]}] $corner] < 0} {
            error "row $name has no figure at $corner"
        }
    }

    set worst ""
    set typical_pair ""
    set met 1
    foreach pair $values {
        lassign $pair where value
        if {![within $spec $value]} {
            set met 0
        }
        if {$worst eq "" || [margin $spec $value] < [margin $spec [lindex $worst 1]]} {
            set worst $pair
        }
        if {[corner_of $where] eq $typical} {
            if {$typical_pair eq "" || [margin $spec $value] < [margin $spec [lindex $typical_pair 1]]} {
                set typical_pair $pair
            }
        }
    }
    dict create worst $worst typical $typical_pair met $met \
        samples [expr {[lsearch -regexp [lmap pair $values {lindex $pair 0}] { sample }] >= 0}]
}

proc ::echtr::datasheet::number {value} {
    set text [format %.4g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

#------------------------------------------------------------------------------
# Rows of a run
#------------------------------------------------------------------------------

# Every row of the configuration with its summary, its mode and the netlist
# that each of its figures came from.
proc ::echtr::datasheet::rows_of_run {build name config values} {
    variable typical
    set corners [lmap entry [entries $config corner] {dict get $entry name}]
    set rows {}
    foreach spec [entries $config spec] {
        set row [dict get $spec name]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set pairs {}
        foreach value $values {
            if {[dict get $value row] eq $row} {
                lappend pairs [list [dict get $value where] [dict get $value value]]
            }
        }
        set summary [summarize $spec $pairs $corners $typical]

        set kinds {}
        foreach pair $pairs {
            if {[is_model_figure [dict get $spec figure]]} {
                lappend kinds model
            } else {
                lappend kinds [netlist_kind [run_folder $build $name $bench [lindex $pair 0]]]
            }
        }
        set kinds [lsort -unique $kinds]
        if {[llength $kinds] != 1} {
            error "row $row mixes netlists over its runs: [join $kinds {, }]"
        }
        lappend rows [dict merge $spec $summary [dict create netlist [lindex $kinds 0] \
            bench $bench mode [mode_of $bench] pairs $pairs]]
    }
    return $rows
}

proc ::echtr::datasheet::row_pairs {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return [dict get $row pairs]
        }
    }
    error "there is no row $name"
}

proc ::echtr::datasheet::characteristics_table {rows run {mode ""}} {
    set cells {}
    foreach row $rows {
        if {$mode ne "" && [dict get $row mode] ne $mode} {
            continue
        }
        lassign [dict get $row worst] worst_where worst_value
        lassign [dict get $row typical] typical_where typical_value
        set typical_text [expr {$typical_where eq "" ? "not run" : [number $typical_value]}]
        set status [expr {[dict get $row met] ? "met" : "missed"}]
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            append status " (stretch)"
        }
        set unit [expr {[dict exists $row unit] ? [dict get $row unit] : "none"}]
        lappend cells [list [dict get $row about] [limit_text $row] $typical_text \
            [number $worst_value] $unit $worst_where [dict get $row netlist] $run $status]
    }
    if {[llength $cells] == 0} {
        error "run $run has no row of mode $mode"
    }
    markdown_table {Parameter Limit Typical Worst Unit {Worst at} Netlist Run Status} $cells
}
