#------------------------------------------------------------------------------
# esd_record.test    Tests of the protection's clamp record
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set record [file join $here .. tcl esd_record.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_esd_[pid]]
file mkdir $scratch

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

proc new_run {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# A corner's log as ngspice prints it, with a message line between figures
proc write_log {folder corner figures} {
    set path [file join $folder spec esd_sweep $corner run.log]
    file mkdir [file dirname $path]
    set lines [list "Circuit: ECHTR esd_sweep" "Doing analysis at TEMP = 27.000000"]
    foreach {name value} $figures {
        lappend lines [format "%-20s = %s" $name $value]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc good_figures {upper lower} {
    list upper_1ma_v $upper upper_10ma_v [expr {$upper + 0.3}] \
        lower_1ma_v $lower lower_10ma_v [expr {$lower - 0.1}] \
        leak_0v_pa 0.0 leak_plus_pa 2.5e-01 leak_minus_pa -1.25e+00 \
        rail_v 1.8 rail_ma 12.5
}

# Runs the record and returns its exit status and the lines it wrote.
proc run_record {folder args} {
    set path [file join $folder esd_sweep.csv]
    file delete $path
    set status [catch {exec [info nameofexecutable] $::record $folder $path "test record" \
        {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind - exit_code
        if {$kind eq "CHILDSTATUS"} {
            set code $exit_code
        }
    }
    set lines {}
    if {[file exists $path]} {
        set channel [open $path r]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    list $code $lines
}

#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

test esd-1.1 {figures land in their own columns, corner by corner} -body {
    set folder [new_run good]
    write_log $folder tt_1v8_27 [good_figures 1.25 -0.76]
    write_log $folder ss_1v62_m40 [good_figures 1.41 -0.86]
    lassign [run_record $folder tt_1v8_27 ss_1v62_m40] code lines
    list $code [lrange $lines 0 1] [lindex $lines 2] [lindex $lines 3]
} -result [list 0 \
    [list "# test record" "corner,temp_c,upper_1ma_v,upper_10ma_v,lower_1ma_v,lower_10ma_v,leak_minus_0v2_pa,leak_0v_pa,leak_plus_0v2_pa,rail_v,rail_ma"] \
    "tt_1v8_27,27,1.2500,1.5500,-0.7600,-0.8600,-1.25,0,0.25,1.800,12.5" \
    "ss_1v62_m40,-40,1.4100,1.7100,-0.8600,-0.9600,-1.25,0,0.25,1.800,12.5"]

test esd-1.2 {a corner's temperature comes from its name, not its order} -body {
    set folder [new_run order]
    write_log $folder ff_1v98_85 [good_figures 1.05 -0.61]
    write_log $folder ss_1v62_m40 [good_figures 1.41 -0.86]
    lassign [run_record $folder ff_1v98_85 ss_1v62_m40] code lines
    list $code [lmap line [lrange $lines 2 end] {lrange [split $line ,] 0 2}]
} -result {0 {{ff_1v98_85 85 1.0500} {ss_1v62_m40 -40 1.4100}}}

test esd-2.1 {a missing figure fails and keeps an empty row} -body {
    set folder [new_run missing]
    write_log $folder tt_1v8_27 [good_figures 1.25 -0.76]
    write_log $folder ff_1v98_85 [lrange [good_figures 1.05 -0.61] 0 end-2]
    lassign [run_record $folder tt_1v8_27 ff_1v98_85] code lines
    list $code [lindex $lines end]
} -result {1 ff_1v98_85,,,,,,,,,,}

test esd-2.2 {a garbled figure fails} -body {
    set folder [new_run garbled]
    write_log $folder tt_1v8_27 [lreplace [good_figures 1.25 -0.76] 1 1 nan]
    lindex [run_record $folder tt_1v8_27] 0
} -result 1

test esd-2.3 {a corner without a log fails} -body {
    set folder [new_run absent_corner]
    write_log $folder tt_1v8_27 [good_figures 1.25 -0.76]
    lassign [run_record $folder tt_1v8_27 ss_1v62_m40] code lines
    list $code [lindex $lines end]
} -result {1 ss_1v62_m40,,,,,,,,,,}

test esd-2.4 {a missing run folder fails} -body {
    lindex [run_record [file join $scratch absent] tt_1v8_27] 0
} -result 1

test esd-2.5 {too few arguments exit with usage} -body {
    set status [catch {exec [info nameofexecutable] $record a b} output options]
    lindex [dict get $options -errorcode] 2
} -result 2

file delete -force $scratch
cleanupTests
