#------------------------------------------------------------------------------
# text.tcl    Markdown, template and crossings record for the datasheet
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {}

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

proc ::echtr::datasheet::figure_text {number file caption} {
    format "!\[Figure %d\](%s)\n\nFigure %d. %s" $number $file $number $caption
}

# Places joined as "a", "a and b" or "a, b and c".
proc ::echtr::datasheet::join_places {places} {
    if {[llength $places] <= 2} {
        return [join $places " and "]
    }
    return "[join [lrange $places 0 end-1] {, }] and [lindex $places end]"
}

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

#------------------------------------------------------------------------------
# Crossings record
#------------------------------------------------------------------------------

# The Q sweep of ECHTR crossings, section 3, as a dict of winding Q to
# {least mu below the band, its frequency in GHz, least mu from 0.1 to
# 10 GHz}, with the corner and the commit of the run.
proc ::echtr::datasheet::read_q_sweep {path} {
    set lines [split [::echtr::read_text $path] \n]
    set start [lsearch -regexp $lines {^3 Stability against winding Q\s*$}]
    if {$start < 0 || ![regexp {^-+$} [lindex $lines $start+1]]} {
        error "$path has no section \"3 Stability against winding Q\""
    }
    set section {}
    foreach line [lrange $lines $start+2 end] {
        if {[regexp {^-+$} $line]} {
            set section [lrange $section 0 end-1]
            break
        }
        lappend section $line
    }

    set sweep [dict create]
    foreach line $section {
        if {[regexp {^\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.]+) GHz\s+([0-9.]+)\s*$} $line -> q band freq full]} {
            set q [::echtr::parse_number $q "$path, winding Q"]
            if {[dict exists $sweep $q]} {
                error "$path gives winding Q of $q twice"
            }
            dict set sweep $q [lmap value [list $band $freq $full] {::echtr::parse_number $value "$path, Q $q"}]
        }
    }
    if {[dict size $sweep] < 2} {
        error "$path, section 3: the Q sweep's table holds [dict size $sweep] rows"
    }
    if {![regexp {minimum at (\w+) for Q from} [join $section " "] -> corner]} {
        error "$path, section 3: no corner is named for the Q sweep"
    }
    if {![regexp {made by\s+``make crossings``\s+at commit ([0-9a-f]{7,40})} \
            [join $lines " "] -> commit]} {
        error "$path names no commit of make crossings"
    }
    dict create sweep $sweep corner $corner commit $commit
}

# The highest Q for which mu stays above 1 over the whole sweep, and the next
# Q of the sweep, under which it does not.
proc ::echtr::datasheet::stability_text {record} {
    set shown ""
    set failed ""
    foreach q [lsort -real [dict keys [dict get $record sweep]]] {
        lassign [dict get $record sweep $q] band freq full
        if {$full > 1.0 && $failed eq ""} {
            set shown [list $q $band $full]
        } elseif {$failed eq ""} {
            set failed [list $q $band $freq]
        }
    }
    if {$shown eq ""} {
        error "the Q sweep holds mu above 1 at no winding Q"
    }
    lassign $shown q band full
    set text [format "Every winding has Q of 8 at 2.44 GHz in every row. mu has a second minimum near 0.75 GHz that falls as Q rises, and stability is shown for windings of Q up to %s, where the least mu from 0.1 to 10 GHz is %.3f (%.3f at its minimum below the band, %s, `make crossings` at commit %s)." \
        [number $q] $full $band [dict get $record corner] [dict get $record commit]]
    if {$failed ne ""} {
        lassign $failed q band freq
        append text [format " With Q of %s mu falls to %.3f near %.2f GHz, so windings of higher Q need more loss or more source feedback below the band (ECHTR crossings, section 3)." \
            [number $q] $band $freq]
    }
    return $text
}
