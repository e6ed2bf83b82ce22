#------------------------------------------------------------------------------
# files.tcl    Text, tables, git and reports for the datasheet
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {}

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
# Lines that begin with # are notes, and their text is returned beside the
# rows when asked for.
proc ::echtr::datasheet::read_csv {path header {notes_name ""}} {
    if {$notes_name ne ""} {
        upvar 1 $notes_name notes
    }
    set header [lrange $header 0 end]
    set notes {}
    set rows {}
    set line_number 0
    set seen_header 0
    foreach line [split [::echtr::read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            lappend notes [string trim [string range $line 1 end]]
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

# A run folder's figures, from the log of its command or of its post step,
# whichever signoff wrote.
proc ::echtr::datasheet::read_bench {folder names} {
    set logs [lmap name {command.log post.log} {
        if {![file isfile [file join $folder $name]]} continue
        file join $folder $name
    }]
    if {[llength $logs] != 1} {
        error "$folder holds [llength $logs] of command.log and post.log, where signoff writes one"
    }
    read_printed [lindex $logs 0] $names
}

proc ::echtr::datasheet::write_curve {path rows} {
    set lines {}
    foreach row $rows {
        lappend lines [join [lmap value $row {format %.9g $value}] " "]
    }
    write_text $path "[join $lines \n]\n"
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

# The commit that holds a record as it stands, so the datasheet can name it.
proc ::echtr::datasheet::record_commit {file} {
    set commit [git log -1 --format=%h -- $file]
    if {$commit eq "" || [git status --porcelain -- $file] ne ""} {
        error "$file is not committed as it stands, so its run can't be named"
    }
    return $commit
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

proc ::echtr::datasheet::core_area {report {cell lna_core}} {
    set figures [dict get $report figures]
    if {![dict exists $figures $cell.area_um2]} {
        error "the $cell report holds no $cell.area_um2"
    }
    set area [::echtr::parse_number [dict get $figures $cell.area_um2] $cell.area_um2]
    if {!($area > 0)} {
        error "$cell.area_um2 of $area is not an area"
    }
    return $area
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
