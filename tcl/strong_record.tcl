#------------------------------------------------------------------------------
# strong_record.tcl    Strong-signal record and its summary
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::strong_record {
    variable bench          strong_sweep
    variable states         {highgain lowgain off}
    variable record_header  {corner state pin_dbm gain_db vds_peak vgd_peak vgs_peak stress_peak}
    variable summary_header {corner highgain_stress_dbm lowgain_stress_dbm off_stress_dbm
                             highgain_p1db_dbm leave_highgain_dbm}
    variable stress_limit   2.2
    variable compression_db 1.0
    variable margin_db      3.0
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# signoff names each run's folder after its corner and swept parameters,
# ending in pin_dbm_<level>.
proc ::echtr::strong_record::run_folders {folder state corner} {
    variable bench
    set found [dict create]
    set pattern [format {^%s_(.*_)?pin_dbm_([-+]?[0-9.]+)$} [string map {. \\.} $corner]]
    foreach path [glob -nocomplain -types d -directory [file join $folder $state spec $bench] *] {
        if {[regexp $pattern [file tail $path] -> - level]} {
            dict set found [format %.1f $level] $path
        }
    }
    return $found
}

# One level's figures as {gain_db gain_small_db vds vgd vgs stress}.
proc ::echtr::strong_record::level {path state pin_dbm} {
    set log [file join $path post.log]
    set figures [::echtr::log_figures $log]
    set names [list pin_dbm gain_${state}_db gain_small_${state}_db vds_peak_${state}_v \
        vgd_peak_${state}_v vgs_peak_${state}_v stress_${state}_v]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$log holds no figure $name"
        }
    }
    if {abs([dict get $figures pin_dbm] - $pin_dbm) > 0.01} {
        error [format "%s reads %g dBm where the sweep set %g dBm" $log [dict get $figures pin_dbm] $pin_dbm]
    }
    lmap name [lrange $names 1 end] {dict get $figures $name}
}

#------------------------------------------------------------------------------
# Crossings
#------------------------------------------------------------------------------

# The first level at which the values reach the limit, interpolated linearly
# from the level below. Returns {} when no level reaches it, and the lowest
# level's text when that one already does.
proc ::echtr::strong_record::crossing {levels values limit} {
    set previous_level ""
    set previous_value ""
    foreach level $levels value $values {
        if {$value >= $limit} {
            if {$previous_level eq ""} {
                return [format "%.1f or lower" $level]
            }
            set share [expr {($limit - $previous_value) / ($value - $previous_value)}]
            return [format %.1f [expr {$previous_level + $share * ($level - $previous_level)}]]
        }
        set previous_level $level
        set previous_value $value
    }
    return {}
}

# A gain control leaves the high-gain mode a margin under the lower of its
# 1 dB compression and the stress crossing, so that a signal strength reading
# a few dB low still protects M1.
proc ::echtr::strong_record::leave_level {p1db stress} {
    variable margin_db
    set known {}
    foreach value [list $p1db $stress] {
        if {[string is double -strict $value]} {
            lappend known $value
        } elseif {$value ne ""} {
            return ""
        }
    }
    if {[llength $known] == 0} {
        return ""
    }
    format %.1f [expr {[tcl::mathfunc::min {*}$known] - $margin_db}]
}

#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

proc ::echtr::strong_record::write_lines {path note lines} {
    set channel [open $path w]
    puts $channel "# $note"
    puts $channel [join $lines \n]
    close $channel
}

# Writes both files and returns 1 when any level lacks its figures. A missing
# level keeps a row of empty fields, and its state's crossings stay empty.
proc ::echtr::strong_record::write {folder record_path summary_path note levels corners} {
    variable states
    variable record_header
    variable summary_header
    variable stress_limit
    variable compression_db
    set failed 0
    set top [format "none up to %+.0f dBm" [tcl::mathfunc::max {*}$levels]]
    set record_lines [list [join $record_header ,]]
    set summary_lines [list [join $summary_header ,]]

    foreach corner $corners {
        set summary [list $corner]
        set p1db ""
        set high_stress ""
        foreach state $states {
            set folders [run_folders $folder $state $corner]
            set complete 1
            set stresses {}
            set compressions {}
            foreach pin_dbm $levels {
                set key [format %.1f $pin_dbm]
                if {[catch {
                    if {![dict exists $folders $key]} {
                        error "no run at $key dBm under [file join $folder $state]"
                    }
                    level [dict get $folders $key] $state $pin_dbm
                } result]} {
                    puts stderr "strong $corner $state: $result"
                    lappend record_lines "$corner,$state,$key,,,,,"
                    set complete 0
                    set failed 1
                    continue
                }
                lassign $result gain gain_small vds vgd vgs stress
                lappend record_lines [format "%s,%s,%s,%.3f,%.4f,%.4f,%.4f,%.4f" \
                    $corner $state $key $gain $vds $vgd $vgs $stress]
                lappend stresses $stress
                lappend compressions [expr {$gain_small - $gain}]
            }

            set stress_text ""
            if {$complete} {
                set stress_text [crossing $levels $stresses $stress_limit]
                if {$stress_text eq ""} {
                    set stress_text $top
                }
            }
            lappend summary $stress_text
            if {$state eq "highgain" && $complete} {
                set high_stress $stress_text
                set p1db [crossing $levels $compressions $compression_db]
                if {$p1db eq ""} {
                    set p1db $top
                }
            }
        }
        lappend summary $p1db [leave_level $p1db $high_stress]
        lappend summary_lines [join $summary ,]
    }

    write_lines $record_path $note $record_lines
    write_lines $summary_path $note $summary_lines
    puts [join $summary_lines \n]
    return $failed
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::strong_record::main {arguments} {
    set usage "usage: tclsh tcl/strong_record.tcl RUN_FOLDER RECORD.csv SUMMARY.csv NOTE LEVELS CORNER ?CORNER ...?"
    if {[llength $arguments] < 6} {
        puts stderr $usage
        return 2
    }
    lassign $arguments folder record_path summary_path note level_text
    if {![file isdirectory $folder]} {
        puts stderr "strong_record.tcl: $folder is not a folder"
        return 1
    }
    if {[catch {
        set levels [lmap text [split $level_text ,] {::echtr::parse_number [string trim $text] LEVELS}]
        if {[llength $levels] < 2 || [lsort -real -unique $levels] ne $levels} {
            error "LEVELS must be two or more rising levels, got $level_text"
        }
        write $folder $record_path $summary_path $note $levels [lrange $arguments 5 end]
    } failed]} {
        puts stderr "strong_record.tcl: $failed"
        return 1
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::strong_record::main $argv]
}
