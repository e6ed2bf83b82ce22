#------------------------------------------------------------------------------
# run.tcl    Run folder, options and figures of post steps
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc ::echtr::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $::env(SIGNOFF_DIR) is not a folder"
    }
    return $::env(SIGNOFF_DIR)
}

# Options of one kind of post step, every one of them given a value
proc ::echtr::kind_options {options kind arguments} {
    set settings [::echtr::parse_flags [dict get $options $kind] $arguments]
    dict for {name value} $settings {
        if {$value eq ""} {
            error "option --$name is required for $kind"
        }
    }
    return $settings
}

proc ::echtr::option_number {settings name} {
    ::echtr::parse_number [dict get $settings $name] --$name
}

# Lines of the form "name = value" in a run's log are figures, and every one
# must hold a number. Other lines are the post step's own messages.
proc ::echtr::log_figures {path} {
    set text [::echtr::read_text $path]
    set figures [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^\s*(\S+)\s+=\s*(.*?)\s*$} $line -> name value]} {
            dict set figures $name [::echtr::parse_number $value $path:$line_number]
        }
    }
    return $figures
}

proc ::echtr::print_figures {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

# Entry point of a post step with several kinds, each a procedure of the
# namespace, which holds the kinds' options and collects the figures. The
# figures are printed only once every one of them is known, so a failed run
# leaves none behind.
proc ::echtr::kind_main {namespace script arguments} {
    set options [set ${namespace}::options]
    set kinds [dict keys $options]
    if {[llength $arguments] < 1 || [lindex $arguments 0] ni $kinds} {
        puts stderr "usage: tclsh tcl/$script [join $kinds |] ?--option value ...?"
        return 2
    }
    set kind [lindex $arguments 0]
    if {[catch {
        set settings [::echtr::kind_options $options $kind [lrange $arguments 1 end]]
        ${namespace}::$kind $settings
    } message]} {
        puts stderr "$script $kind: $message"
        return 1
    }
    ::echtr::print_figures [set ${namespace}::figures]
    return 0
}

#------------------------------------------------------------------------------
# Record writers
#------------------------------------------------------------------------------

# A number in a record's field, or an empty field for a figure not found.
proc ::echtr::field {pattern value} {
    if {$value eq ""} {
        return ""
    }
    format $pattern $value
}

proc ::echtr::write_record {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Entry point of a record writer, which reads a run folder and takes its
# fixed arguments, the run folder first, and then one or more corners. The
# command is called with the fixed arguments and the list of corners, and
# returns 1 when a corner failed.
proc ::echtr::record_main {script usage fixed command arguments} {
    if {[llength $arguments] <= $fixed} {
        puts stderr "usage: tclsh tcl/$script $usage"
        return 2
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        puts stderr "$script: $folder is not a folder"
        return 1
    }
    if {[catch {{*}$command {*}[lrange $arguments 0 [expr {$fixed - 1}]] \
                    [lrange $arguments $fixed end]} failed]} {
        puts stderr "$script: $failed"
        return 1
    }
    return $failed
}
