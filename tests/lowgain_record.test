#------------------------------------------------------------------------------
# lowgain_record.test    Tests of the low-gain two-tone record writer
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set record [file join $here .. tcl im3_lowgain_record.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_lowgain_record_[pid]]
file mkdir $scratch

proc new_run {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_log {folder bench corner lines} {
    set path [file join $folder spec $bench $corner]
    file mkdir $path
    set channel [open [file join $path post.log] w]
    puts $channel [join $lines \n]
    close $channel
}

proc write_im3 {folder corner iip3} {
    write_log $folder im3_lowgain $corner [list \
        "pin_dbm_1 = -9.99957" "tone_v_1 = 0.1" "fund_v_1 = 0.028617" \
        "im3_v_1 = 5.5534e-05" "iip3_dbm_1 = $iip3" "iip3_dbm = $iip3"]
}

proc write_fit {folder corner iip3 {shift -0.159}} {
    write_log $folder im3_phasor $corner [list "iip3_lowgain_dbm = $iip3" "a1_db = -10.856" \
        "a3_phase_deg = -86.545" "misfit_pct = 0.9" "shift_db = $shift" "levels_fitted = 4"]
}

# Runs the record writer and returns the exit status, the record's lines
# and the error text.
proc run_record {folder args} {
    set path [file join $folder im3_lowgain.csv]
    file delete $path
    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::record $folder $path {*}$args 2> $error_file} \
        output options]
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
    set channel [open $error_file r]
    set error_text [string trim [read $channel]]
    close $channel
    list $code $lines $error_text
}

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

test lowgain-record-1.1 {two corners beside their phasor fits} -body {
    set folder [new_run both]
    write_im3 $folder tt_1v8_27 17.1
    write_fit $folder tt_1v8_27 17.113
    write_im3 $folder ff_1v98_85 15.2
    write_fit $folder ff_1v98_85 15.584 0.05
    run_record $folder tt_1v8_27 ff_1v98_85
} -result [list 0 \
    [list corner,pin_dbm,tone_v,fund_v,im3_v,two_tone_dbm,phasor_fit_dbm,a3_phase_deg,shift_db,difference_db \
        tt_1v8_27,-10.00,0.1,0.028617,5.5534e-05,17.100,17.113,-86.5,-0.159,-0.013 \
        ff_1v98_85,-10.00,0.1,0.028617,5.5534e-05,15.200,15.584,-86.5,0.050,-0.384] \
    {}]

test lowgain-record-1.2 {more than 1 dB from the fit is a listed miss, not a failure} -body {
    set folder [new_run miss]
    write_im3 $folder ss_1v62_m40 21.0
    write_fit $folder ss_1v62_m40 19.282 -0.709
    lassign [run_record $folder ss_1v62_m40] code lines error_text
    list $code [lindex [split [lindex $lines 1] ,] end] \
        [string match {im3 low-gain ss_1v62_m40: miss*1.72 dB*moves -0.71 dB*} $error_text]
} -result {0 1.718 1}

#------------------------------------------------------------------------------
# Missing and garbled runs
#------------------------------------------------------------------------------

test lowgain-record-2.1 {corner without a two-tone run fails and keeps its row} -body {
    set folder [new_run no_im3]
    write_fit $folder tt_1v8_27 17.113
    lassign [run_record $folder tt_1v8_27] code lines error_text
    list $code [lindex $lines 1] [string match {im3_lowgain tt_1v8_27: cannot read*} $error_text]
} -result {1 tt_1v8_27,,,,,,17.113,-86.5,-0.159, 1}

test lowgain-record-2.2 {corner whose fit printed no intercept fails} -body {
    set folder [new_run no_fit]
    write_im3 $folder tt_1v8_27 17.1
    write_log $folder im3_phasor tt_1v8_27 {"phasor.tcl: no fit: the gain's phase jumps"}
    lassign [run_record $folder tt_1v8_27] code lines error_text
    list $code [lindex $lines 1] [string match {*holds no figure iip3_lowgain_dbm*} $error_text]
} -result {1 tt_1v8_27,-10.00,0.1,0.028617,5.5534e-05,17.100,,,, 1}

test lowgain-record-2.3 {garbled figure fails} -body {
    set folder [new_run garbled]
    write_im3 $folder tt_1v8_27 nan
    write_fit $folder tt_1v8_27 17.113
    lassign [run_record $folder tt_1v8_27] code lines error_text
    list $code [string match {*post.log:5*not a number*} $error_text]
} -result {1 1}

test lowgain-record-2.4 {missing run folder fails} -body {
    lindex [run_record [file join $scratch absent] tt_1v8_27] 0
} -result 1

test lowgain-record-2.5 {no corner exits with usage} -body {
    lindex [run_record [new_run usage]] 0
} -result 2

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
