#------------------------------------------------------------------------------
# datasheet.tcl    ECHTR datasheet and plots from the sign-off run
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require json

namespace eval ::echtr::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable settings {
        build     build/signoff
        record    records/im3.csv
        template  tcl/datasheet.md.in
        out       doc/datasheet.md
        plots     doc
        scratch   build/datasheet
    }

    variable typical        tt_1v8_27
    variable r_reference    50.0
    variable iip3_tolerance 1.0
    variable model_figures  {model.iip3_dbm model.gain_error_db}
    variable png_signature  "\x89PNG\r\n\x1a\n"
    variable command        "make datasheet"
}

#------------------------------------------------------------------------------
# Text files
#------------------------------------------------------------------------------


proc ::echtr::datasheet::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lines of a comma-separated file whose header must read exactly as given.
# Quoted fields are refused, since none of the files read here has any.
proc ::echtr::datasheet::read_csv {path header} {
    set rows {}
    set line_number 0
    set seen_header 0
    foreach line [split [::echtr::read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string first \" $line] >= 0} {
            error "$path:$line_number: quoted fields are not expected"
        }
        set fields [lmap field [split $line ,] {string trim $field}]
        if {!$seen_header} {
            if {$fields ne $header} {
                error "$path:$line_number: header must be \"[join $header ,]\", got \"$line\""
            }
            set seen_header 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$line_number: [llength $fields] fields where the header has [llength $header]"
        }
        lappend rows [list $line_number $fields]
    }
    if {!$seen_header} {
        error "$path: empty file"
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    return $rows
}

#------------------------------------------------------------------------------
# Sign-off configuration
#------------------------------------------------------------------------------

proc ::echtr::datasheet::strip_comment {line} {
    set quoted 0
    set escaped 0
    set index 0
    foreach character [split $line ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $character eq "\\"} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character eq "#"} {
            return [string trim [string range $line 0 $index-1]]
        }
        incr index
    }
    string trim $line
}

# Splits the inside of an inline array or table at its top-level commas.
proc ::echtr::datasheet::split_items {text where} {
    set items {}
    set current ""
    set quoted 0
    set escaped 0
    set depth 0
    foreach character [split $text ""] {
        if {$escaped} {
            set escaped 0
        } elseif {$quoted && $character eq "\\"} {
            set escaped 1
        } elseif {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character in {[ \{}} {
            incr depth
        } elseif {!$quoted && $character in {] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $character eq ","} {
            lappend items [string trim $current]
            set current ""
            continue
        }
        append current $character
    }
    if {$quoted || $depth != 0} {
        error "$where: unbalanced quotes or brackets"
    }
    set current [string trim $current]
    if {$current ne ""} {
        lappend items $current
    }
    if {"" in $items} {
        error "$where: empty item in \"$text\""
    }
    return $items
}

# The TOML values that the sign-off files use: strings, numbers, booleans,
# one-line arrays and one-line inline tables.
proc ::echtr::datasheet::parse_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [string map {\\\" \" \\\\ \\} $body]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[regexp $::echtr::number_pattern $text]} {
        return [::echtr::parse_number $text $where]
    }
    if {[regexp {^\[(.*)\]$} $text -> inside]} {
        return [lmap item [split_items $inside $where] {parse_value $item $where}]
    }
    if {[regexp {^\{(.*)\}$} $text -> inside]} {
        set table [dict create]
        foreach item [split_items $inside $where] {
            if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $item -> key value]} {
                error "$where: cannot read \"$item\" in an inline table"
            }
            dict set table $key [parse_value $value $where]
        }
        return $table
    }
    error "$where: cannot read the value \"$text\""
}

# Returns a dict of array-table name to its entries, each a dict, with the
# included files' entries first. Plain tables such as [library] are skipped.
proc ::echtr::datasheet::read_config {path {root .} {seen {}}} {
    set normal [file normalize $path]
    if {$normal in $seen} {
        error "$path includes itself"
    }
    lappend seen $normal
    set tables [dict create]
    set current ""
    set entry [dict create]
    set line_number 0

    foreach line [split [::echtr::read_text $path] \n] {
        incr line_number
        set where $path:$line_number
        set line [strip_comment $line]
        if {$line eq ""} {
            continue
        }

        # table headers
        if {[regexp {^\[\[\s*([A-Za-z_][\w.-]*)\s*\]\]$} $line -> name]} {
            if {$current ni {"" plain}} {
                dict lappend tables $current $entry
            }
            set current $name
            set entry [dict create]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_][\w.-]*)\s*\]$} $line]} {
            if {$current ni {"" plain}} {
                dict lappend tables $current $entry
            }
            set current plain
            continue
        }

        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$where: cannot read \"$line\""
        }
        set value [parse_value $text $where]
        if {$current eq "" && $key eq "include"} {
            set included [read_config [file join $root $value] $root $seen]
            dict for {name entries} $included {
                dict lappend tables $name {*}$entries
            }
            continue
        }
        if {$current eq "plain" || $current eq ""} {
            continue
        }
        if {[dict exists $entry $key]} {
            error "$where: $key is given twice in one \[\[$current\]\]"
        }
        dict set entry $key $value
    }
    if {$current ni {"" plain}} {
        dict lappend tables $current $entry
    }
    return $tables
}

proc ::echtr::datasheet::entries {config name} {
    if {![dict exists $config $name]} {
        return {}
    }
    dict get $config $name
}

proc ::echtr::datasheet::corner {config name} {
    foreach entry [entries $config corner] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "the configuration has no corner $name"
}

#------------------------------------------------------------------------------
# Sign-off results
#------------------------------------------------------------------------------

proc ::echtr::datasheet::read_values {path} {
    set values {}
    foreach row [read_csv $path {row where value unit netlist}] {
        lassign $row line_number fields
        lassign $fields name where value unit netlist
        if {![regexp {^\w+$} $name]} {
            error "$path:$line_number: row name \"$name\" is garbled"
        }
        if {![regexp {^\w+( sample [0-9]+)?$} $where]} {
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
# Model bench and two-tone record
#------------------------------------------------------------------------------

# Figures printed as "name = number". Each must be there, once or with
# one value.
proc ::echtr::datasheet::read_printed {path names} {
    set found [dict create]
    set line_number 0
    foreach line [split [::echtr::read_text $path] \n] {
        incr line_number
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name text]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [::echtr::parse_number $text $path:$line_number]
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            error "$path:$line_number: $name is printed twice with different values"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no line \"$name = ...\""
        }
    }
    return $found
}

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

proc ::echtr::datasheet::read_levels {path} {
    set levels {}
    foreach row [read_csv $path {pin_dbm vin_v vout_v}] {
        lassign $row line_number fields
        lassign [lmap field $fields {::echtr::parse_number $field $path:$line_number}] dbm vin vout
        if {!($vin > 0) || !($vout > 0)} {
            error "$path:$line_number: amplitudes must be positive"
        }
        check_amplitude $dbm $vin $path:$line_number
        lappend levels [list $dbm $vin $vout]
    }
    set levels [lsort -real -index 0 $levels]
    if {[llength [lsort -unique -real [lmap level $levels {lindex $level 0}]]] < 3} {
        error "$path: the fit's levels need at least 3 distinct powers"
    }
    return $levels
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
        if {!($tone > 0) || !($fund > 0) || !($im3 > 0)} {
            error "$path:$line_number: amplitudes must be positive"
        }
        if {!($im3 < $fund)} {
            error "$path:$line_number: the IM3 product is not below the fundamental"
        }
        check_amplitude $dbm $tone $path:$line_number
        dict lappend record $corner [dict create pin_dbm $dbm tone_v $tone fund_v $fund im3_v $im3 iip3_dbm $iip3]
    }
    dict for {corner levels} $record {
        set powers [lsort -unique -real [lmap level $levels {dict get $level pin_dbm}]]
        if {[llength $powers] != [llength $levels]} {
            error "$path: $corner holds one power twice"
        }
        if {[llength $levels] < 2} {
            error "$path: $corner has [llength $levels] level, where the record needs two"
        }
        dict set record $corner [lsort -real -command {apply {{a b} {
            expr {[dict get $a pin_dbm] < [dict get $b pin_dbm] ? -1 : 1}}}} $levels]
    }
    return $record
}

proc ::echtr::datasheet::record_iip3 {levels} {
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + [dict get $level iip3_dbm]}]
    }
    expr {$sum / [llength $levels]}
}

# The model's intercept and the single-tone fit, each against the record.
proc ::echtr::datasheet::compare_iip3 {model fit record} {
    variable iip3_tolerance
    set model_difference [expr {$model - $record}]
    set fit_difference [expr {$fit - $record}]
    dict create model_difference $model_difference fit_difference $fit_difference \
        miss [expr {abs($model_difference) > $iip3_tolerance || abs($fit_difference) > $iip3_tolerance}]
}

#------------------------------------------------------------------------------
# Curves
#------------------------------------------------------------------------------

proc ::echtr::datasheet::nf_curve {table temp_c} {
    set curve {}
    foreach freq [::echtr::column $table frequency] density [::echtr::column $table inoise_spectrum] {
        lappend curve [list [expr {$freq / 1e9}] [::echtr::noise_figure $density $temp_c 50.0]]
    }
    return $curve
}

proc ::echtr::datasheet::mu_curve {table} {
    set curve {}
    foreach freq [::echtr::column $table frequency] \
            s11 [::echtr::complex_column $table S_1_1] s12 [::echtr::complex_column $table S_1_2] \
            s21 [::echtr::complex_column $table S_2_1] s22 [::echtr::complex_column $table S_2_2] {
        lappend curve [list [expr {$freq / 1e9}] [::echtr::stability_mu $s11 $s12 $s21 $s22]]
    }
    return $curve
}

# Largest magnitude in each bin of the given width, as the output's envelope.
proc ::echtr::datasheet::envelope {times values width} {
    if {!($width > 0)} {
        error "envelope: bin width $width must be positive"
    }
    ::echtr::check_ascending $times time
    set curve {}
    set start [lindex $times 0]
    set peak 0.0
    foreach time $times value $values {
        while {$time >= $start + $width} {
            lappend curve [list [expr {$start + 0.5 * $width}] $peak]
            set start [expr {$start + $width}]
            set peak 0.0
        }
        set peak [expr {max($peak, abs($value))}]
    }
    return $curve
}

proc ::echtr::datasheet::write_curve {path rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.9g $value}] " "]
    }
    write_text $path "[join $lines \n]\n"
}

#------------------------------------------------------------------------------
# Markdown
#------------------------------------------------------------------------------

proc ::echtr::datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "table row of [llength $row] cells under [llength $header] headings: $row"
        }
        foreach cell $row {
            if {[string trim $cell] eq ""} {
                error "blank cell in table row: $row"
            }
        }
        lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
    }
    join $lines \n
}

# Fills every @@NAME@@ of the template. A placeholder without a value and a
# value without a placeholder both fail.
proc ::echtr::datasheet::fill_template {text values} {
    set wanted [lsort -unique [regexp -all -inline {@@[A-Za-z0-9_]+@@} $text]]
    set given [lsort [lmap name [dict keys $values] {format @@%s@@ $name}]]
    foreach name $wanted {
        if {$name ni $given} {
            error "the template asks for $name, which was not made"
        }
    }
    foreach name $given {
        if {$name ni $wanted} {
            error "$name was made, but the template has no place for it"
        }
    }
    set map {}
    dict for {name value} $values {
        if {[string trim $value] eq ""} {
            error "@@$name@@ is blank"
        }
        lappend map @@$name@@ $value
    }
    string map $map $text
}

#------------------------------------------------------------------------------
# Plots
#------------------------------------------------------------------------------

proc ::echtr::datasheet::check_png {path} {
    variable png_signature
    if {![file isfile $path]} {
        error "no picture at $path"
    }
    set channel [open $path rb]
    set head [read $channel 24]
    close $channel
    if {[string range $head 0 7] ne $png_signature || [string range $head 12 15] ne "IHDR"} {
        error "$path is not a PNG file"
    }
    binary scan [string range $head 16 23] II width height
    if {!($width > 0 && $height > 0)} {
        error "$path has no pixels"
    }
    list $width $height
}

# gnuplot prints its warnings (an empty data file, a bad range) on stderr and
# still exits with 0, so any text there fails the plot.
proc ::echtr::datasheet::gnuplot {script_path script output} {
    write_text $script_path $script
    file delete -force $output
    if {[catch {exec gnuplot $script_path 2>@1} message]} {
        error "gnuplot failed on $script_path: $message"
    }
    if {[string trim $message] ne ""} {
        error "gnuplot warned on $script_path: $message"
    }
    check_png $output
}

# The footer is a list of lines.
proc ::echtr::datasheet::plot_header {output title footer {height 400}} {
    string cat \
        "set terminal pngcairo size 640,$height font 'DejaVu Sans,9' noenhanced\n" \
        "set output '$output'\n" \
        "set encoding utf8\n" \
        "set grid lc rgb '#d0d0d0'\n" \
        "set title '$title'\n" \
        "set label 100 \"[join $footer {\n}]\" at screen 0.01, screen [expr {0.015 + 0.022 * ([llength $footer] - 1)}] font 'DejaVu Sans,7' tc rgb '#505050'\n" \
        "set bmargin [expr {4 + [llength $footer]}]\n"
}

#------------------------------------------------------------------------------
# Git
#------------------------------------------------------------------------------

proc ::echtr::datasheet::git {args} {
    variable root
    if {[catch {exec git -C $root {*}$args 2>@1} output]} {
        error "git $args failed: $output"
    }
    return $output
}

# The run's inputs that git tracks must equal the files of HEAD, so that the
# commit named for the run is the one that was simulated. Built inputs such
# as the GDS are compared only where they are present.
proc ::echtr::datasheet::check_inputs {report_path inputs} {
    variable root
    set tracked [split [git ls-files] \n]
    set changed {}
    dict for {path digest} $inputs {
        set file [file normalize [file join $root $path]]
        set name [string range $file [string length $root/] end]
        if {$name in $tracked} {
            if {![file isfile $file] || [git status --porcelain -- $name] ne ""} {
                lappend changed $name
                continue
            }
        } elseif {![file isfile $file]} {
            continue
        }
        if {[lindex [exec sha256sum $file] 0] ne $digest} {
            lappend changed $name
        }
    }
    set changed [lsort -unique $changed]
    if {[llength $changed] > 0} {
        error "the run of $report_path is not of the files of HEAD: [join $changed {, }] changed since; run it again"
    }
}

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

proc ::echtr::datasheet::read_report {path} {
    set text [::echtr::read_text $path]
    if {[catch {::json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    foreach key {name verdict checks inputs} {
        if {![dict exists $report $key]} {
            error "$path holds no $key"
        }
    }
    if {[dict get $report verdict] ni {PASS OPEN FAIL PARTIAL}} {
        error "$path: unknown verdict [dict get $report verdict]"
    }
    return $report
}

#------------------------------------------------------------------------------
# Rows of a run
#------------------------------------------------------------------------------

# Every row of the configuration with its summary and the netlist that each
# of its figures came from.
proc ::echtr::datasheet::rows_of_run {build name config values} {
    variable typical
    variable model_figures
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
            # The model bench also prints its transistor fit, whose rows
            # are marked by the netlist that the bench simulated.
            if {[dict get $spec figure] in $model_figures} {
                lappend kinds model
            } else {
                lappend kinds [netlist_kind [run_folder $build $name $bench [lindex $pair 0]]]
            }
        }
        set kinds [lsort -unique $kinds]
        if {[llength $kinds] != 1} {
            error "row $row mixes netlists over its runs: [join $kinds {, }]"
        }
        lappend rows [dict merge $spec $summary \
            [dict create netlist [lindex $kinds 0] bench $bench pairs $pairs]]
    }
    return $rows
}

proc ::echtr::datasheet::characteristics_table {rows run} {
    set cells {}
    foreach row $rows {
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
    markdown_table {Parameter Limit Typical Worst Unit {Worst at} Netlist Run Status} $cells
}

#------------------------------------------------------------------------------
# Model bench and record at each corner
#------------------------------------------------------------------------------

proc ::echtr::datasheet::model_results {build corners rows} {
    set printed_names {a1 a3 iip3_fit_dbm iip3_dbm gain_model_db gain_ac_db gain_error_db}
    set iip3_pairs {}
    foreach row $rows {
        if {[dict get $row name] eq "iip3"} {
            set iip3_pairs [dict get $row pairs]
        }
    }
    set results [dict create]
    foreach corner $corners {
        set folder [run_folder $build echtr model $corner]
        if {![file isdirectory $folder]} {
            error "no model bench run at $corner ($folder is missing); the model bench must run in signoff run signoff/echtr.toml"
        }
        set levels [read_levels [file join $folder levels.csv]]
        set printed [read_printed [file join $folder command.log] $printed_names]

        # The fit's line is drawn from a1 and a3, so its intercept must be
        # the one printed.
        set implied [::echtr::iip3_dbm [dict get $printed a1] [dict get $printed a3]]
        if {abs($implied - [dict get $printed iip3_fit_dbm]) > 0.05} {
            error [format "%s: a1 and a3 give an intercept of %.3f dBm, not the iip3_fit_dbm of %.3f" \
                $folder $implied [dict get $printed iip3_fit_dbm]]
        }

        # row iip3 is the figure printed here
        set index [lsearch -exact -index 0 $iip3_pairs $corner]
        if {$index < 0} {
            error "row iip3 has no figure at $corner"
        }
        set judged [lindex $iip3_pairs $index 1]
        if {abs($judged - [dict get $printed iip3_dbm]) > 1e-3 * max(1.0, abs($judged))} {
            error "$folder: iip3_dbm of [dict get $printed iip3_dbm] is not the $judged of row iip3"
        }
        dict set results $corner [dict merge $printed [dict create levels $levels]]
    }
    return $results
}

proc ::echtr::datasheet::iip3_table {model record corners} {
    set cells {}
    set misses {}
    foreach corner $corners {
        if {![dict exists $record $corner]} {
            error "the two-tone record has no level at $corner"
        }
        set recorded [record_iip3 [dict get $record $corner]]
        set model_iip3 [dict get $model $corner iip3_dbm]
        set fit_iip3 [dict get $model $corner iip3_fit_dbm]
        set comparison [compare_iip3 $model_iip3 $fit_iip3 $recorded]
        set verdict [expr {[dict get $comparison miss] ? "miss" : "within 1 dB"}]
        if {[dict get $comparison miss]} {
            lappend misses $corner
        }
        lappend cells [list $corner [format %.2f $model_iip3] [format %.2f $fit_iip3] [format %.2f $recorded] \
            [format %+.2f [dict get $comparison model_difference]] \
            [format %+.2f [dict get $comparison fit_difference]] $verdict]
    }
    set table [markdown_table {Corner {Model (dBm)} {Single-tone fit (dBm)} {Two-tone record (dBm)} \
        {Model less record (dB)} {Fit less record (dB)} Result} $cells]
    list $table $misses
}

proc ::echtr::datasheet::model_table {model corners} {
    set cells {}
    foreach corner $corners {
        set figures [dict get $model $corner]
        lappend cells [list $corner \
            [format %.5g [dict get $figures a1]] [format %.5g [dict get $figures a3]] \
            [format %.2f [dict get $figures gain_model_db]] [format %.2f [dict get $figures gain_ac_db]] \
            [format %.3f [dict get $figures gain_error_db]]]
    }
    markdown_table {Corner a1 {a3 (1/V2)} {Model gain (dB)} {Transistor .ac gain (dB)} {Difference (dB)}} $cells
}

#------------------------------------------------------------------------------
# Plots of the run
#------------------------------------------------------------------------------

proc ::echtr::datasheet::corner_style {index} {
    set colours {#1f4e9c #c0392b #2e8b57 #8e44ad #d68910}
    format "lc rgb '%s' lw 1.5" [lindex $colours [expr {$index % [llength $colours]}]]
}

# Each plot returns its curves' figure at every corner, for a check
# against the row.
proc ::echtr::datasheet::plot_gain_s11 {build corners scratch output footer netlist} {
    set figures {}
    set plots {}
    set index 0
    foreach corner $corners {
        set table [::echtr::read_table [file join [run_folder $build echtr ac $corner] ac.dat]]
        set rows {}
        foreach freq [::echtr::column $table frequency] \
                gain [::echtr::column $table gain_sweep_db] s11 [::echtr::column $table s11_sweep_db] {
            lappend rows [list [expr {$freq / 1e9}] $gain $s11]
        }
        set data [file join $scratch ac_$corner.dat]
        write_curve $data $rows
        dict set figures $corner [::echtr::interpolate \
            [::echtr::column $table frequency] [::echtr::column $table gain_sweep_db] 2.44e9]
        set style [corner_style $index]
        lappend plots "'$data' using 1:2 with lines $style dt 1 title 'gain, $corner'"
        lappend plots "'$data' using 1:3 axes x1y2 with lines $style dt 2 title 'S11, $corner'"
        incr index
    }
    set script [plot_header $output "Gain and S11 against frequency, $netlist core" $footer]
    append script \
        "set xlabel 'Frequency (GHz)'\n" \
        "set ylabel 'Gain (dB)'\n" \
        "set y2label 'S11 (dB)'\n" \
        "set ytics nomirror\n" \
        "set y2tics\n" \
        "set key bottom left box opaque font ',8' maxrows 3\n" \
        "set object 1 rect from 2.40, graph 0 to 2.48, graph 1 behind fillcolor rgb '#eeeeee' fillstyle solid 1.0 noborder\n" \
        "plot [join $plots {, }]\n"
    gnuplot [file join $scratch gain_s11.gp] $script $output
    return $figures
}

proc ::echtr::datasheet::plot_nf {config build corners scratch output footer netlist} {
    set figures {}
    set plots {}
    set index 0
    foreach corner $corners {
        set temp_c [dict get [corner $config $corner] temp]
        set table [::echtr::read_table [file join [run_folder $build echtr noise $corner] noise.dat]]
        set data [file join $scratch nf_$corner.dat]
        set curve [nf_curve $table $temp_c]
        write_curve $data $curve
        dict set figures $corner [::echtr::interpolate \
            [lmap point $curve {lindex $point 0}] [lmap point $curve {lindex $point 1}] 2.44]
        lappend plots "'$data' using 1:2 with linespoints [corner_style $index] pt 7 ps 0.5 title '$corner'"
        incr index
    }
    set script [plot_header $output "Noise figure against frequency, 50 ohm source at 290 K, $netlist core" $footer]
    append script \
        "set xlabel 'Frequency (GHz)'\n" \
        "set ylabel 'NF (dB)'\n" \
        "set autoscale xfix\n" \
        "set key top center horizontal box opaque\n" \
        "set offsets 0, 0, graph 0.15, graph 0.05\n" \
        "plot [join $plots {, }]\n"
    gnuplot [file join $scratch nf.gp] $script $output
    return $figures
}

proc ::echtr::datasheet::plot_mu {build corners scratch output footer netlist} {
    set figures {}
    set plots {}
    set index 0
    foreach corner $corners {
        set table [::echtr::read_table [file join [run_folder $build echtr sp $corner] sp.dat]]
        set data [file join $scratch mu_$corner.dat]
        set curve [mu_curve $table]
        write_curve $data $curve
        dict set figures $corner [tcl::mathfunc::min {*}[lmap point $curve {lindex $point 1}]]
        lappend plots "'$data' using 1:2 with lines [corner_style $index] title '$corner'"
        incr index
    }
    set script [plot_header $output "Stability factor mu from 0.1 to 10 GHz, $netlist core" $footer]
    append script \
        "set xlabel 'Frequency (GHz)'\n" \
        "set ylabel 'mu'\n" \
        "set logscale x\n" \
        "set xrange \[0.1:10\]\n" \
        "set yrange \[0.9:*\]\n" \
        "set key top left box opaque\n" \
        "plot [join $plots {, }], 1 with lines lc rgb '#000000' dt 3 title 'limit'\n"
    gnuplot [file join $scratch mu.gp] $script $output
    return $figures
}

# Three panels: the late start-up's supply current, and the function bench's
# output envelope and supply current through every enable state.
proc ::echtr::datasheet::plot_startup {build corners scratch output footer netlist} {
    set startup_plots {}
    set envelope_plots {}
    set current_plots {}
    set index 0
    foreach corner $corners {
        set style [corner_style $index]

        set table [::echtr::read_table [file join [run_folder $build echtr startup_late $corner] startup.dat]]
        set rows {}
        foreach time [::echtr::column $table time] idd [::echtr::column $table idd] {
            lappend rows [list [expr {$time * 1e6}] [expr {$idd * 1e3}]]
        }
        set data [file join $scratch startup_$corner.dat]
        write_curve $data $rows
        lappend startup_plots "'$data' using 1:2 with lines $style title '$corner'"

        set table [::echtr::read_table [file join [run_folder $build echtr function $corner] function.dat]]
        set times [::echtr::column $table time]
        set rows [lmap point [envelope $times [::echtr::column $table vd] 2e-9] {
            list [expr {[lindex $point 0] * 1e6}] [expr {[lindex $point 1] * 1e3}]
        }]
        set data [file join $scratch envelope_$corner.dat]
        write_curve $data $rows
        lappend envelope_plots "'$data' using 1:2 with lines $style title '$corner'"

        set rows {}
        foreach time $times idd [::echtr::column $table idd] {
            lappend rows [list [expr {$time * 1e6}] [expr {$idd * 1e3}]]
        }
        set data [file join $scratch function_$corner.dat]
        write_curve $data $rows
        lappend current_plots "'$data' using 1:2 with lines $style title '$corner'"
        incr index
    }

    set script [plot_header $output "" $footer 720]
    append script \
        "unset title\n" \
        "set multiplot layout 3,1 title 'Start-up and enable, $netlist core'\n" \
        "set key top center horizontal box opaque\n" \
        "set offsets 0, 0, graph 0.3, 0\n" \
        "set xlabel 'Time (us), supply ramp 0 to 10 us, EN rises at 12 us'\n" \
        "set ylabel 'Supply current (mA)'\n" \
        "set xrange \[11.5:14\]\n" \
        "plot [join $startup_plots {, }]\n" \
        "set xrange \[0:1.2\]\n" \
        "set xlabel 'Time (us), EN high at 0.05 us, low 0.55 to 0.60 us, low from 1.10 us'\n" \
        "set ylabel 'Output amplitude (mV)'\n" \
        "plot [join $envelope_plots {, }]\n" \
        "set ylabel 'Supply current (mA)'\n" \
        "plot [join $current_plots {, }]\n" \
        "unset multiplot\n"
    gnuplot [file join $scratch startup.gp] $script $output
}

# Output fundamental and IM3 in dBV against power per tone, for one corner.
proc ::echtr::datasheet::plot_iip3 {figures levels scratch output footer corner} {
    set a1 [dict get $figures a1]
    set a3 [dict get $figures a3]
    set intercept [dict get $figures iip3_fit_dbm]

    set rows [lmap level [dict get $figures levels] {
        list [lindex $level 0] [expr {20.0 * log10([lindex $level 2])}]
    }]
    set single [file join $scratch single_$corner.dat]
    write_curve $single $rows

    set rows [lmap level $levels {
        list [dict get $level pin_dbm] [expr {20.0 * log10([dict get $level fund_v])}] \
            [expr {20.0 * log10([dict get $level im3_v])}]
    }]
    set record [file join $scratch record_$corner.dat]
    write_curve $record $rows

    set low [expr {min([lindex [dict get $figures levels] 0 0], [dict get [lindex $levels 0] pin_dbm]) - 5}]
    set high [expr {$intercept + 5}]
    set script [plot_header $output "Single-tone fit against the two-tone record at $corner" $footer 440]
    append script \
        "a1 = $a1\n" \
        "a3 = $a3\n" \
        "amplitude(p) = sqrt(0.1 * 10**(p / 10.0))\n" \
        "fundamental(p) = 20 * log10(a1 * amplitude(p))\n" \
        "im3(p) = 20 * log10(0.75 * abs(a3) * amplitude(p)**3)\n" \
        "set xrange \[$low:$high\]\n" \
        "set samples 200\n" \
        "set xlabel 'Available power per tone (dBm)'\n" \
        "set ylabel 'Output, v(MIXP)-v(MIXN) (dBV)'\n" \
        "set key top left box opaque\n" \
        "set arrow 1 from $intercept, graph 0 to $intercept, graph 1 nohead lc rgb '#808080' dt 3\n" \
        "set label 2 sprintf('fit IIP3 %.2f dBm', $intercept) at $intercept, graph 0.08 right offset -0.5, 0\n" \
        "plot fundamental(x) with lines [corner_style 0] title 'fit, fundamental', " \
        "im3(x) with lines [corner_style 1] title 'fit, IM3', " \
        "'$single' using 1:2 with points pt 7 ps 0.8 lc rgb '#1f4e9c' title 'single tone, transistors', " \
        "'$record' using 1:2 with points pt 5 ps 1 lc rgb '#2e8b57' title 'two tones, fundamental', " \
        "'$record' using 1:3 with points pt 9 ps 1.2 lc rgb '#2e8b57' title 'two tones, IM3'\n"
    gnuplot [file join $scratch iip3.gp] $script $output
}

# A plotted curve must give its row's own figure, or the data files and
# values.csv are not of one run.
proc ::echtr::datasheet::check_plotted {name plotted rows tolerance} {
    set pairs ""
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            set pairs [dict get $row pairs]
        }
    }
    if {$pairs eq ""} {
        error "there is no row $name to check the plot against"
    }
    dict for {corner value} $plotted {
        set index [lsearch -exact -index 0 $pairs $corner]
        if {$index < 0} {
            error "row $name has no figure at $corner to check the plot against"
        }
        set judged [lindex $pairs $index 1]
        if {abs($value - $judged) > $tolerance} {
            error [format "the plotted %s at %s is %.6g, not the %.6g of row %s, so the data files and values.csv are not of one run" \
                $name $corner $value $judged $name]
        }
    }
}

#------------------------------------------------------------------------------
# Text of the datasheet
#------------------------------------------------------------------------------

proc ::echtr::datasheet::corners_table {config} {
    set cells {}
    foreach entry [entries $config corner] {
        set passives typical
        if {[dict exists $entry res]} {
            set passives "res [dict get $entry res], cap [dict get $entry cap]"
        }
        lappend cells [list [dict get $entry name] [dict get $entry process] \
            "[number [dict get $entry vdd]] V" "[number [dict get $entry temp]] C" $passives]
    }
    markdown_table {Corner Process Supply Temperature {Resistors and capacitors}} $cells
}

# The project's own rows of the pending list, which signoff does not read,
# as key and reason pairs.
proc ::echtr::datasheet::pending_rows {path} {
    set rows {}
    foreach line [split [::echtr::read_text $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path: row \"$line\" has no reason"
        }
        if {[string first : $key] < 0} {
            lappend rows $key [string trim $reason]
        }
    }
    return $rows
}

# Items of a report that did not pass, one sentence each.
proc ::echtr::datasheet::open_items {report config} {
    set lines {}
    dict for {check result} [dict get $report checks] {
        if {[dict get $result status] in {pass n/a}} {
            continue
        }
        foreach item [dict get $result items] {
            set status [dict get $item status]
            if {$status eq "pass"} {
                continue
            }
            set line "- Item [dict get $item name] of check $check in `signoff run $config`"
            set words {fail failed error {could not run}}
            if {[dict exists $item pending]} {
                append line " is open"
            } elseif {[dict exists $words $status]} {
                append line " [dict get $words $status]"
            } else {
                append line " is $status"
            }
            set text [string trim [dict get $item text]]
            if {$text ne ""} {
                append line " ($text)"
            }
            append line .
            if {[dict exists $item pending]} {
                append line " It stands in signoff/pending: [dict get $item pending]."
            }
            lappend lines $line
        }
    }
    return $lines
}

proc ::echtr::datasheet::core_area {report} {
    set figures [dict get $report figures]
    if {![dict exists $figures lna_core.area_um2]} {
        error "the lna_core report holds no lna_core.area_um2"
    }
    set area [::echtr::parse_number [dict get $figures lna_core.area_um2] lna_core.area_um2]
    if {!($area > 0)} {
        error "lna_core.area_um2 of $area is not an area"
    }
    return $area
}

proc ::echtr::datasheet::figure_text {number file caption} {
    format "!\[Figure %d\](%s)\n\nFigure %d. %s" $number $file $number $caption
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::datasheet::parse_options {arguments} {
    variable settings
    ::echtr::parse_flags $settings $arguments
}

proc ::echtr::datasheet::make {options} {
    variable root
    variable typical
    variable command
    set path [dict map {name value} $options {file join $root $value}]
    set build [dict get $path build]
    set scratch [dict get $path scratch]

    # configurations and runs
    set echtr_config [read_config [file join $root signoff echtr.toml] $root]
    set core_config [read_config [file join $root signoff lna_core.toml] $root]
    set corners [lmap entry [entries $echtr_config corner] {dict get $entry name}]
    if {$typical ni $corners} {
        error "signoff/echtr.toml has no corner $typical"
    }
    set runs {}
    foreach name {echtr lna_core} {
        set report_path [file join $build $name report.json]
        set report [read_report $report_path]
        if {[dict get $report name] ne $name} {
            error "$report_path is the report of [dict get $report name], not $name"
        }
        if {[dict get $report verdict] eq "PARTIAL"} {
            error "$report_path is of a partial run (--only); the datasheet needs a whole signoff run signoff/$name.toml"
        }
        check_inputs $report_path [dict get $report inputs]
        dict set runs $name $report
    }
    set commit [git rev-parse --short=7 HEAD]

    # rows
    set echtr_rows [rows_of_run $build echtr $echtr_config \
        [read_values [file join $build echtr spec values.csv]]]
    set core_rows [rows_of_run $build lna_core $core_config \
        [read_values [file join $build lna_core spec values.csv]]]
    set netlists {}
    foreach row $echtr_rows {
        if {[dict get $row netlist] ne "model"} {
            lappend netlists [dict get $row netlist]
        }
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        error "the transistor rows of echtr mix netlists: [join $netlists {, }]"
    }
    set netlist [lindex $netlists 0]

    # model bench and two-tone record
    set model [model_results $build $corners $echtr_rows]
    set record_path [dict get $path record]
    set record [read_record $record_path]
    set record_file [dict get $options record]
    set record_commit [git log -1 --format=%h -- $record_file]
    if {$record_commit eq "" || [git status --porcelain -- $record_file] ne ""} {
        error "$record_file is not committed as it stands, so its run can't be named"
    }
    lassign [iip3_table $model $record $corners] iip3_table misses

    # plots, made in the scratch folder and copied once all are made
    file delete -force $scratch
    file mkdir $scratch
    set footer [list "Made by $command from signoff run signoff/echtr.toml on the files of commit $commit"]
    set plots {
        gain_s11 datasheet_gain_s11.png
        nf       datasheet_nf.png
        mu       datasheet_mu.png
        startup  datasheet_startup.png
        iip3     datasheet_iip3.png
    }
    dict for {plot file} $plots {
        dict set pngs $plot [file join $scratch $file]
    }
    check_plotted gain \
        [plot_gain_s11 $build $corners $scratch [dict get $pngs gain_s11] $footer $netlist] $echtr_rows 0.01
    check_plotted nf \
        [plot_nf $echtr_config $build $corners $scratch [dict get $pngs nf] $footer $netlist] $echtr_rows 0.01
    check_plotted mu \
        [plot_mu $build $corners $scratch [dict get $pngs mu] $footer $netlist] $echtr_rows 1e-4
    plot_startup $build $corners $scratch [dict get $pngs startup] $footer $netlist
    plot_iip3 [dict get $model $typical] [dict get $record $typical] $scratch [dict get $pngs iip3] \
        [linsert $footer end "and from make im3 (records/im3.csv at commit $record_commit)"] $typical
    set layout [file join $root doc lna_core_layout.png]
    check_png $layout

    # text
    set verdicts [dict map {name report} $runs {dict get $report verdict}]
    set values [dict create \
        COMMIT          $commit \
        RECORD_COMMIT   $record_commit \
        ECHTR_VERDICT   "SIGNOFF [dict get $verdicts echtr]" \
        CORE_VERDICT    "SIGNOFF [dict get $verdicts lna_core]" \
        CORE_AREA       [format %.0f [core_area [dict get $runs lna_core]]] \
        CORNERS         [corners_table $echtr_config] \
        CHARACTERISTICS [characteristics_table $echtr_rows R1] \
        CORE_ROWS       [characteristics_table $core_rows R2] \
        IIP3            $iip3_table \
        MODEL           [model_table $model $corners]]

    if {[llength $misses] == 0} {
        dict set values IIP3_MISSES "No difference exceeds 1 dB at any corner."
    } else {
        set places [join $misses " and "]
        if {[llength $misses] > 2} {
            set places "[join [lrange $misses 0 end-1] {, }] and [lindex $misses end]"
        }
        dict set values IIP3_MISSES \
            "The difference exceeds 1 dB at $places, which section 11 lists as a miss."
    }

    set open {}
    foreach name {echtr lna_core} {
        lappend open {*}[open_items [dict get $runs $name] signoff/$name.toml]
    }
    foreach corner $misses {
        lappend open "- The model's or the fit's IIP3 lies more than 1 dB from the two-tone record at $corner."
    }
    if {[llength $open] == 0} {
        lappend open "- Every check of both sign-off runs passed, and every IIP3 lies within 1 dB of the two-tone record."
    }
    foreach {key reason} [pending_rows [file join $root signoff pending]] {
        lappend open "- signoff/pending, $key: $reason"
    }
    dict set values OPEN [join $open \n]

    set captions [dict create \
        gain_s11 "Gain (solid) and S11 (dashed) against frequency at the three corners, from the ac bench of run R1 on the $netlist core. The shaded band is 2.40 to 2.48 GHz." \
        nf       "Noise figure against frequency at the three corners, from the noise bench of run R1 on the $netlist core, referred to a 50 ohm source at 290 K." \
        mu       "Stability factor mu from 0.1 to 10 GHz at the three corners, from the S-parameters of the sp bench of run R1 on the $netlist core, with windings of Q 8." \
        startup  "Supply current after EN rises 2 us after the supply ramp ends (startup_late bench), and the output amplitude and supply current of the function bench through every enable state with a -30 dBm tone, from run R1 on the $netlist core." \
        iip3     "Output fundamental and IM3 against available power per tone at $typical. The points are the model bench's single-tone transistor levels of run R1 and the two-tone transistor record R3, and the lines are the fit's a1 and a3, extrapolated to its intercept."]
    set number 0
    dict for {plot file} $plots {
        dict set values FIGURE_[string toupper $plot] [figure_text [incr number] $file [dict get $captions $plot]]
    }
    dict set values FIGURE_LAYOUT [figure_text [incr number] lna_core_layout.png \
        "The drawn core lna_core, made by `make picture` from the layout that `make layout` builds."]

    set template [::echtr::read_text [dict get $path template]]
    regsub {^<!--.*?-->} $template "" template
    set template [string trimleft $template]
    set text [fill_template $template $values]

    # outputs, once everything is made
    set plot_folder [dict get $path plots]
    file mkdir $plot_folder
    dict for {plot file} $plots {
        file copy -force [dict get $pngs $plot] [file join $plot_folder $file]
    }
    write_text [dict get $path out] $text
    puts "datasheet: wrote [dict get $options out] and [dict size $plots] plots under [dict get $options plots]"
}

proc ::echtr::datasheet::main {arguments} {
    if {[catch {make [parse_options $arguments]} message]} {
        puts stderr "datasheet: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::datasheet::main $argv]
}
