#------------------------------------------------------------------------------
# mu_record.tcl    Record of mu to 40 GHz with skin-effect windings
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] im3_record.tcl]

namespace eval ::echtr::mu_record {
    variable header  {circuit commit corner mode mu_min mu_min_ghz mu_band_min mu_band_ghz}
    variable note    "written by make mu-record (tcl/mu_record.tcl), sp and sp_lowgain to 40 GHz with skin-effect windings on the extracted core"
    variable names   {mu_min mu_min_ghz mu_band_min mu_band_ghz}
    variable benches {high mu_record low mu_record_lowgain}
}

# Rows of the circuit's earlier runs under other names are kept, so one file
# holds the design before and after a change.
proc ::echtr::mu_record::kept_rows {path circuit} {
    variable header
    if {![file exists $path]} {
        return {}
    }
    set rows {}
    foreach line [split [::echtr::read_text $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path: \"$line\" has [llength $fields] fields where the record has [llength $header]"
        }
        if {[lindex $fields 0] eq [lindex $header 0] || [lindex $fields 0] eq $circuit} {
            continue
        }
        lappend rows $line
    }
    return $rows
}

# A run's folder is named after its corner, followed by the parameters that
# --at set, so exactly one folder must match.
proc ::echtr::mu_record::run_folder {run_folder bench corner} {
    set parent [file join $run_folder spec $bench]
    set found [glob -nocomplain -types d -directory $parent $corner ${corner}_*]
    if {[llength $found] != 1} {
        error "[llength $found] runs of $bench at $corner under $parent, where the record needs one"
    }
    lindex $found 0
}

# Writes the record and returns 1 when any corner or mode lacks a figure. A
# run without figures keeps its row with empty fields, so the record shows
# the miss.
proc ::echtr::mu_record::write {run_folder path circuit commit corners} {
    variable header
    variable note
    variable names
    variable benches
    foreach {name value} [list circuit $circuit commit $commit] {
        if {![regexp {^[A-Za-z0-9_-]+$} $value]} {
            error "$name \"$value\" must be one word"
        }
    }
    set failed 0
    set lines [list "# $note" [join $header ,]]
    lappend lines {*}[kept_rows $path $circuit]

    foreach corner $corners {
        foreach {mode bench} $benches {
            set values [lrepeat [llength $names] ""]
            if {[catch {
                set log [file join [run_folder $run_folder $bench $corner] post.log]
                set figures [::echtr::log_figures $log]
                ::echtr::record::require $figures $names $log
                set values [lmap name $names {dict get $figures $name}]
            } message]} {
                puts stderr "$bench $corner: $message"
                set failed 1
            }
            set fields [list $circuit $commit $corner $mode]
            foreach pattern {%.4f %.3f %.4f %.3f} value $values {
                lappend fields [::echtr::field $pattern $value]
            }
            lappend lines [join $fields ,]
        }
    }

    ::echtr::write_record $path $lines
    puts [join $lines \n]
    return $failed
}

proc ::echtr::mu_record::main {arguments} {
    ::echtr::record_main mu_record.tcl "RUN_FOLDER RECORD.csv CIRCUIT COMMIT CORNER ?CORNER ...?" 4 \
        ::echtr::mu_record::write $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::mu_record::main $argv]
}
