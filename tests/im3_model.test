#------------------------------------------------------------------------------
# im3_model.test    Tests of the two-tone records beside the model
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set script [file join $here .. tcl im3_model.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_im3_model_[pid]]
file mkdir $scratch

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set fit_header corner,two_tone_dbm,single_tone_dbm,fit_error_pct,difference_db
set low_header corner,pin_dbm,tone_v,fund_v,im3_v,two_tone_dbm,phasor_fit_dbm,a3_phase_deg,shift_db,difference_db

# A sign-off run whose model benches print the given intercepts, the
# high-gain one from a command, the low-gain one from a post step.
proc new_run {name high low} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach {corner value} $high {
        write_text [file join $folder spec model $corner command.log] "iip3_dbm = $value\ngain_error_db = 0.03\n"
    }
    foreach {corner value} $low {
        write_text [file join $folder spec model_lowgain $corner post.log] "iip3_lowgain_dbm = $value\n"
    }
    return $folder
}

proc write_records {folder fit_lines low_lines} {
    write_text [file join $folder im3_fit.csv] "[join [linsert $fit_lines 0 $::fit_header] \n]\n"
    write_text [file join $folder im3_lowgain.csv] "[join [linsert $low_lines 0 $::low_header] \n]\n"
}

set fit_rows {tt_1v8_27,5.110,5.232,0.0004,-0.122 ff_1v98_85,6.328,6.493,0.0007,-0.164}
set low_rows {tt_1v8_27,-10.00,0.1,0.0245,3.69e-05,18.221,18.232,-105.5,-0.513,-0.012
              ff_1v98_85,-16.00,0.050119,0.0141,2.8e-06,17.300,17.125,-45.7,-0.292,0.175
              ff_1v98_85,-10.00,0.1,0.0283,5.56e-05,17.072,17.125,-45.7,-0.292,-0.053}

# Runs the script and returns its exit status, the table and the error text.
proc run_model {folder args} {
    set out [file join $folder im3_model.csv]
    file delete $out
    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::script $folder \
        [file join $folder im3_fit.csv] [file join $folder im3_lowgain.csv] $out {*}$args \
        2> $error_file} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind - exit_code
        if {$kind eq "CHILDSTATUS"} {
            set code $exit_code
        }
    }
    set lines {}
    if {[file exists $out]} {
        set channel [open $out r]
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

test model-1.1 {both modes beside the model, the low-gain record's worse level} -body {
    set folder [new_run both {tt_1v8_27 5.442 ff_1v98_85 6.829} {tt_1v8_27 17.932 ff_1v98_85 16.825}]
    write_records $folder $fit_rows $low_rows
    run_model $folder tt_1v8_27 ff_1v98_85
} -result [list 0 [list \
    corner,mode,two_tone_dbm,fit_dbm,model_dbm,model_less_record_db,fit_less_record_db,result \
    {tt_1v8_27,high-gain,5.110,5.232,5.442,+0.332,+0.122,within 1 dB} \
    {tt_1v8_27,low-gain,18.221,18.232,17.932,-0.289,+0.011,within 1 dB} \
    {ff_1v98_85,high-gain,6.328,6.493,6.829,+0.501,+0.165,within 1 dB} \
    {ff_1v98_85,low-gain,17.072,17.125,16.825,-0.247,+0.053,within 1 dB}] {}]

test model-1.2 {a model more than 1 dB off is a listed miss, with the model as its cause} -body {
    set folder [new_run model_miss {tt_1v8_27 5.442} {tt_1v8_27 16.9}]
    write_records $folder $fit_rows $low_rows
    lassign [run_model $folder tt_1v8_27] code lines error_text
    list $code [lindex $lines 2] \
        [string match {im3 low-gain tt_1v8_27: miss, the model's 16.90 dBm lies -1.32 dB*cause: the model lies -1.33 dB from the phasor fit*} $error_text]
} -result {0 tt_1v8_27,low-gain,18.221,18.232,16.900,-1.321,+0.011,miss 1}

test model-1.3 {a fit more than 1 dB from its record is named as the cause} -body {
    set folder [new_run fit_miss {tt_1v8_27 6.6} {tt_1v8_27 17.932}]
    write_records $folder {tt_1v8_27,5.110,6.500,0.0004,-1.390} $low_rows
    lassign [run_model $folder tt_1v8_27] code lines error_text
    list $code [lindex $lines 1] \
        [string match {im3 high-gain tt_1v8_27: miss*cause: the single-tone fit itself lies +1.39 dB from the record*model lies +0.10 dB from the fit} $error_text]
} -result {0 tt_1v8_27,high-gain,5.110,6.500,6.600,+1.490,+1.390,miss 1}

#------------------------------------------------------------------------------
# Missing and garbled inputs
#------------------------------------------------------------------------------

test model-2.1 {a corner without the model's low-gain figure fails and keeps its row} -body {
    set folder [new_run no_lowgain {tt_1v8_27 5.442} {}]
    write_records $folder $fit_rows $low_rows
    lassign [run_model $folder tt_1v8_27] code lines error_text
    list $code [lindex $lines 2] [string match {*model_lowgain/tt_1v8_27 holds 0 of command.log and post.log*} $error_text]
} -result {1 tt_1v8_27,low-gain,18.221,18.232,,,, 1}

test model-2.2 {a corner that the record left empty fails} -body {
    set folder [new_run empty {tt_1v8_27 5.442} {tt_1v8_27 17.932}]
    write_records $folder {tt_1v8_27,,5.232,0.0004,} $low_rows
    lassign [run_model $folder tt_1v8_27] code lines error_text
    list $code [lindex $lines 1] [string match {*no two-tone intercept at tt_1v8_27*} $error_text]
} -result {1 tt_1v8_27,high-gain,,,5.442,,, 1}

test model-2.3 {a garbled figure in the record fails} -body {
    set folder [new_run garbled {tt_1v8_27 5.442} {tt_1v8_27 17.932}]
    write_records $folder {tt_1v8_27,5.1x,5.232,0.0004,-0.122} $low_rows
    lassign [run_model $folder tt_1v8_27] code lines error_text
    list $code [string match {*im3_fit.csv:2: "5.1x" is not a number*} $error_text]
} -result {1 1}

test model-2.4 {a model figure that is not a number fails} -body {
    set folder [new_run nan {tt_1v8_27 nan} {tt_1v8_27 17.932}]
    write_records $folder $fit_rows $low_rows
    lassign [run_model $folder tt_1v8_27] code lines error_text
    list $code [lindex $lines 1] [string match {*command.log:1: "nan" is not a number*} $error_text]
} -result {1 tt_1v8_27,high-gain,5.110,5.232,,,, 1}

test model-2.5 {a missing record fails} -body {
    set folder [new_run no_record {tt_1v8_27 5.442} {tt_1v8_27 17.932}]
    lassign [run_model $folder tt_1v8_27] code lines error_text
    list $code [string match {im3 high-gain: cannot read*im3_fit.csv*} $error_text]
} -result {1 1}

test model-2.6 {a missing sign-off run fails} -body {
    lindex [run_model [file join $scratch absent] tt_1v8_27] 0
} -result 1

test model-2.7 {no corner exits with usage} -body {
    set folder [new_run usage {} {}]
    lindex [run_model $folder] 0
} -result 2

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
