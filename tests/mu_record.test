#------------------------------------------------------------------------------
# mu_record.test    Tests of the mu record writer
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set record [file join $here .. tcl mu_record.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_mu_record_[pid]]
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

proc write_sp {folder bench corner mu ghz band band_ghz} {
    write_log $folder $bench $corner [list "mu_min = $mu" "mu_min_ghz = $ghz" \
        "mu_band_min = $band" "mu_band_ghz = $band_ghz"]
}

# Runs the writer and returns the exit status, the record's lines and the
# error text.
proc run_record {folder path args} {
    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::record $folder $path \
        {*}$args 2> $error_file} output options]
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

set header circuit,commit,corner,mode,mu_min,mu_min_ghz,mu_band_min,mu_band_ghz

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

test mu_record-1.1 {both modes of two corners, in the order given} -body {
    set folder [new_run both]
    set path [file join $folder mu.csv]
    write_sp $folder mu_record ss_1v62_m40 0.96123 0.7499 0.96123 0.7499
    write_sp $folder mu_record_lowgain ss_1v62_m40 1.0412 33.4 1.2 0.42
    write_sp $folder mu_record tt_1v8_27 1.0507 40 1.1 0.708
    write_sp $folder mu_record_lowgain tt_1v8_27 1.09 10 1.3 1.5
    lassign [run_record $folder $path undamped abc1234 tt_1v8_27 ss_1v62_m40] code lines error_text
    list $code [lrange $lines 1 end] $error_text [string match "# written by make mu-record*" [lindex $lines 0]]
} -result [list 0 [list $header \
    undamped,abc1234,tt_1v8_27,high,1.0507,40.000,1.1000,0.708 \
    undamped,abc1234,tt_1v8_27,low,1.0900,10.000,1.3000,1.500 \
    undamped,abc1234,ss_1v62_m40,high,0.9612,0.750,0.9612,0.750 \
    undamped,abc1234,ss_1v62_m40,low,1.0412,33.400,1.2000,0.420] {} 1]

test mu_record-1.2 {rows of another circuit stay, rows of the same one are replaced} -body {
    set folder [new_run kept]
    set path [file join $folder mu.csv]
    write_sp $folder mu_record tt_1v8_27 0.98 0.75 0.98 0.75
    write_sp $folder mu_record_lowgain tt_1v8_27 1.05 10 1.2 0.5
    run_record $folder $path undamped abc1234 tt_1v8_27
    run_record $folder $path damped def5678 tt_1v8_27
    write_sp $folder mu_record tt_1v8_27 1.04 10 1.06 0.8
    lassign [run_record $folder $path damped def5679 tt_1v8_27] code lines
    list $code [lrange $lines 2 end]
} -result {0 {undamped,abc1234,tt_1v8_27,high,0.9800,0.750,0.9800,0.750 undamped,abc1234,tt_1v8_27,low,1.0500,10.000,1.2000,0.500 damped,def5679,tt_1v8_27,high,1.0400,10.000,1.0600,0.800 damped,def5679,tt_1v8_27,low,1.0500,10.000,1.2000,0.500}}

test mu_record-1.3 {a run folder named with its --at parameters is found} -body {
    set folder [new_run at]
    set path [file join $folder mu.csv]
    write_sp $folder mu_record ff_1v98_85_sweep_stop_40e9_winding_loss_1 1.0576 0.1 1.0715 0.59566
    write_sp $folder mu_record_lowgain ff_1v98_85_sweep_stop_40e9_winding_loss_1 1.059 0.1 1.1022 0.31623
    lassign [run_record $folder $path undamped abc ff_1v98_85] code lines
    list $code [lrange $lines 2 end]
} -result {0 {undamped,abc,ff_1v98_85,high,1.0576,0.100,1.0715,0.596 undamped,abc,ff_1v98_85,low,1.0590,0.100,1.1022,0.316}}

#------------------------------------------------------------------------------
# Missing and garbled runs
#------------------------------------------------------------------------------

test mu_record-2.1 {missing low-gain run fails and keeps an empty row} -body {
    set folder [new_run no_low]
    set path [file join $folder mu.csv]
    write_sp $folder mu_record tt_1v8_27 1.05 10 1.1 0.7
    lassign [run_record $folder $path damped abc tt_1v8_27] code lines error_text
    list $code [lindex $lines end] [string match {mu_record_lowgain tt_1v8_27: 0 runs of*} $error_text]
} -result {1 damped,abc,tt_1v8_27,low,,,, 1}

test mu_record-2.2 {garbled figure fails} -body {
    set folder [new_run garbled]
    set path [file join $folder mu.csv]
    write_log $folder mu_record tt_1v8_27 {"mu_min = 1.05" "mu_min_ghz = nan" \
        "mu_band_min = 1.1" "mu_band_ghz = 0.7"}
    write_sp $folder mu_record_lowgain tt_1v8_27 1.09 10 1.3 1.5
    lassign [run_record $folder $path damped abc tt_1v8_27] code lines error_text
    list $code [lindex $lines 2] [string match {*post.log:2*not a number*} $error_text]
} -result {1 damped,abc,tt_1v8_27,high,,,, 1}

test mu_record-2.3 {figure missing fails} -body {
    set folder [new_run no_band]
    set path [file join $folder mu.csv]
    write_log $folder mu_record tt_1v8_27 {"mu_min = 1.05" "mu_min_ghz = 10"}
    write_sp $folder mu_record_lowgain tt_1v8_27 1.09 10 1.3 1.5
    lassign [run_record $folder $path damped abc tt_1v8_27] code lines error_text
    list $code [string match {*holds no figure mu_band_min*} $error_text]
} -result {1 1}

test mu_record-2.4 {garbled earlier record fails} -body {
    set folder [new_run old_garbled]
    set path [file join $folder mu.csv]
    set channel [open $path w]
    puts $channel "$header\nundamped,abc,tt_1v8_27,high,0.98"
    close $channel
    write_sp $folder mu_record tt_1v8_27 1.05 10 1.1 0.7
    write_sp $folder mu_record_lowgain tt_1v8_27 1.09 10 1.3 1.5
    lassign [run_record $folder $path damped abc tt_1v8_27] code lines error_text
    list $code [string match {*has 5 fields where the record has 8*} $error_text]
} -result {1 1}

test mu_record-2.5a {two runs of one corner fail} -body {
    set folder [new_run two_runs]
    set path [file join $folder mu.csv]
    write_sp $folder mu_record tt_1v8_27_winding_loss_1 1.05 10 1.1 0.7
    write_sp $folder mu_record tt_1v8_27_winding_loss_0 1.07 10 1.2 0.7
    write_sp $folder mu_record_lowgain tt_1v8_27 1.09 10 1.3 1.5
    lassign [run_record $folder $path damped abc tt_1v8_27] code lines error_text
    list $code [string match {mu_record tt_1v8_27: 2 runs of*} $error_text]
} -result {1 1}

test mu_record-2.5 {circuit name of two words fails} -body {
    set folder [new_run two_words]
    write_sp $folder mu_record tt_1v8_27 1.05 10 1.1 0.7
    lindex [run_record $folder [file join $folder mu.csv] "two words" abc tt_1v8_27] 0
} -result 1

test mu_record-2.6 {missing run folder fails} -body {
    lindex [run_record [file join $scratch absent] [file join $scratch mu.csv] damped abc tt_1v8_27] 0
} -result 1

test mu_record-2.7 {no corner exits with usage} -body {
    set folder [new_run usage]
    lindex [run_record $folder [file join $folder mu.csv] damped abc] 0
} -result 2

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
