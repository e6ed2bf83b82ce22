#------------------------------------------------------------------------------
# config.tcl    Sign-off configuration reader for the datasheet
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {}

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
