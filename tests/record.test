#------------------------------------------------------------------------------
# record.test    Tests of the two-tone record writer
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set record [file join $here .. tcl im3_record.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_record_[pid]]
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

# Figures of an im3 run with two levels, the second one the worse
proc write_im3 {folder corner {iip3 {4.734 4.757}}} {
    lassign $iip3 first second
    write_log $folder im3 $corner [list \
        "pin_dbm_1 = -24.999" "tone_v_1 = 0.017785" "fund_v_1 = 0.11554" \
        "im3_v_1 = 0.00012299" "iip3_dbm_1 = $first" \
        "pin_dbm_2 = -19.999" "tone_v_2 = 0.031625" "fund_v_2 = 0.20415" \
        "im3_v_2 = 0.00068361" "iip3_dbm_2 = $second" \
        "im3_slope = 2.98" "iip3_dbm = [expr {min($first, $second)}]"]
}

proc write_tran {folder corner iip3} {
    write_log $folder tran $corner [list "a1 = 6.5" "a3 = -27" "iip3_dbm = $iip3" \
        "fit_error_pct = 0.002" "gain_db_1 = 16.3"]
}

# Runs the record writer on a run folder and returns the exit status, both
# tables and the error text.
proc run_record {folder args} {
    set level_path [file join $folder im3.csv]
    set fit_path [file join $folder im3_fit.csv]
    file delete $level_path $fit_path
    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::record $folder $level_path $fit_path \
        {*}$args 2> $error_file} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind - exit_code
        if {$kind eq "CHILDSTATUS"} {
            set code $exit_code
        }
    }
    set tables {}
    foreach path [list $level_path $fit_path] {
        if {[file exists $path]} {
            set channel [open $path r]
            lappend tables [split [string trim [read $channel]] \n]
            close $channel
        } else {
            lappend tables {}
        }
    }
    set channel [open $error_file r]
    set error_text [string trim [read $channel]]
    close $channel
    list $code {*}$tables $error_text
}

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

test record-1.1 {two corners, worst level against the single-tone fit} -body {
    set folder [new_run both]
    write_im3 $folder tt_1v8_27
    write_tran $folder tt_1v8_27 5.087
    write_im3 $folder ss_1v62_m40 {3.9 3.5}
    write_tran $folder ss_1v62_m40 3.465
    lassign [run_record $folder tt_1v8_27 ss_1v62_m40] code levels fits error_text
    list $code $levels $fits $error_text
} -result [list 0 \
    [list corner,pin_dbm,tone_v,fund_v,im3_v,iip3_dbm \
        tt_1v8_27,-25.00,0.017785,0.11554,0.00012299,4.734 \
        tt_1v8_27,-20.00,0.031625,0.20415,0.00068361,4.757 \
        ss_1v62_m40,-25.00,0.017785,0.11554,0.00012299,3.900 \
        ss_1v62_m40,-20.00,0.031625,0.20415,0.00068361,3.500] \
    [list corner,two_tone_dbm,single_tone_dbm,fit_error_pct,difference_db \
        tt_1v8_27,4.734,5.087,0.002,-0.353 \
        ss_1v62_m40,3.500,3.465,0.002,0.035] \
    {}]

test record-1.2 {more than 1 dB from the fit is a listed miss, not a failure} -body {
    set folder [new_run miss]
    write_im3 $folder ff_1v98_85 {4.0 4.2}
    write_tran $folder ff_1v98_85 6.1
    lassign [run_record $folder ff_1v98_85] code levels fits error_text
    list $code [lindex $fits 1] [string match {*ff_1v98_85: miss*-2.10 dB*} $error_text]
} -result {0 ff_1v98_85,4.000,6.100,0.002,-2.100 1}

#------------------------------------------------------------------------------
# Missing and garbled runs
#------------------------------------------------------------------------------

test record-2.1 {corner without an im3 run fails and keeps an empty row} -body {
    set folder [new_run no_im3]
    write_im3 $folder tt_1v8_27
    write_tran $folder tt_1v8_27 5.087
    write_tran $folder ss_1v62_m40 3.465
    lassign [run_record $folder tt_1v8_27 ss_1v62_m40] code levels fits error_text
    list $code [lrange $levels 3 end] [lindex $fits 2] [string match {im3 ss_1v62_m40: cannot read*} $error_text]
} -result {1 ss_1v62_m40,,,,, ss_1v62_m40,,3.465,0.002, 1}

test record-2.2 {corner without a tran run fails} -body {
    set folder [new_run no_tran]
    write_im3 $folder tt_1v8_27
    lassign [run_record $folder tt_1v8_27] code levels fits error_text
    list $code [llength $levels] [lindex $fits 1] [string match {tran tt_1v8_27: cannot read*} $error_text]
} -result {1 3 tt_1v8_27,4.734,,, 1}

test record-2.3 {garbled figure fails} -body {
    set folder [new_run garbled]
    write_log $folder im3 tt_1v8_27 {"pin_dbm_1 = -25" "tone_v_1 = 0.0178" "fund_v_1 = 0.12" \
        "im3_v_1 = 1e-4" "iip3_dbm_1 = nan" "pin_dbm_2 = -20" "tone_v_2 = 0.0316" \
        "fund_v_2 = 0.2" "im3_v_2 = 7e-4" "iip3_dbm_2 = 4.7" "iip3_dbm = 4.7"}
    write_tran $folder tt_1v8_27 5.087
    lassign [run_record $folder tt_1v8_27] code levels fits error_text
    list $code [lindex $levels 1] [string match {*post.log:5*not a number*} $error_text]
} -result {1 tt_1v8_27,,,,, 1}

test record-2.4 {one level fails} -body {
    set folder [new_run one_level]
    write_log $folder im3 tt_1v8_27 {"pin_dbm_1 = -25" "tone_v_1 = 0.0178" "fund_v_1 = 0.12" \
        "im3_v_1 = 1e-4" "iip3_dbm_1 = 4.7" "iip3_dbm = 4.7"}
    write_tran $folder tt_1v8_27 5.087
    lassign [run_record $folder tt_1v8_27] code levels fits error_text
    list $code [string match {*holds 1 levels*} $error_text]
} -result {1 1}

test record-2.5 {level with a figure missing fails} -body {
    set folder [new_run no_product]
    write_log $folder im3 tt_1v8_27 {"pin_dbm_1 = -25" "tone_v_1 = 0.0178" "fund_v_1 = 0.12" \
        "iip3_dbm_1 = 4.7" "pin_dbm_2 = -20" "tone_v_2 = 0.0316" "fund_v_2 = 0.2" \
        "im3_v_2 = 7e-4" "iip3_dbm_2 = 4.7" "iip3_dbm = 4.7"}
    write_tran $folder tt_1v8_27 5.087
    lassign [run_record $folder tt_1v8_27] code levels fits error_text
    list $code [string match {*holds no figure im3_v_1*} $error_text]
} -result {1 1}

test record-2.6 {missing run folder fails} -body {
    lindex [run_record [file join $scratch absent] tt_1v8_27] 0
} -result 1

test record-2.7 {no corner exits with usage} -body {
    set folder [new_run usage]
    lindex [run_record $folder] 0
} -result 2

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
