#------------------------------------------------------------------------------
# strong.test    Tests of the strong-signal post step and record
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set post   [file join $here .. tcl strong.tcl]
set record [file join $here .. tcl strong_record.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_strong_[pid]]
file mkdir $scratch

proc near {got want tolerance} {
    if {![string is double -strict $got]} {
        return "got \"$got\", want $want"
    }
    if {abs($got - $want) <= $tolerance} {
        return 1
    }
    return "got $got, want $want within $tolerance"
}

proc new_run {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_file {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Runs a script and returns the exit status, its figures and the error text.
proc run_script {script folder args} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2> $error_file} output options]
    if {$saved eq ""} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $saved
    }

    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind - exit_code
        if {$kind eq "CHILDSTATUS"} {
            set code $exit_code
        }
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set channel [open $error_file r]
    set error_text [string trim [read $channel]]
    close $channel
    list $code $figures $error_text
}

set freq   2.44e9
set period [expr {1.0 / $freq}]
set omega  [expr {2.0 * acos(-1.0) * $freq}]

#------------------------------------------------------------------------------
# Post step
#------------------------------------------------------------------------------

# A run whose small-signal output is 0.15 V for 1 V of EMF. The tone's
# output starts with a 5 ns burst that the settled window must leave out.
proc write_strong {folder state emf_text output {stop 20e-9}} {
    write_file [file join $folder small_$state.dat] [list \
        " frequency vd vd" " 2.44e9 0.12 -0.09"]
    expr {srand(3)}
    set lines [list " time vd vds vgd vgs"]
    set time 0.0
    while {$time <= $stop} {
        set burst [expr {$time < 5e-9 ? 1.0 : 0.0}]
        set phase [expr {$::omega * $time}]
        lappend lines [format " %.10e %.8e %.8e %.8e %.8e" $time \
            [expr {0.2 + $output * sin($phase + 0.3) + 0.05 * $output * sin(3 * $phase) + $burst}] \
            [expr {1.8 + 0.2 * sin($phase) + 0.5 * $burst}] \
            [expr {-1.9 - 0.25 * sin($phase)}] \
            [expr {0.15 * sin($phase)}]]
        set time [expr {$time + $::period / 30 * (0.5 + rand())}]
    }
    write_file [file join $folder tone_${state}_$emf_text.dat] $lines
}

test post-1.1 {compression, peaks and stress in the low-gain state} -body {
    set folder [new_run low]
    write_strong $folder lowgain 0.2 0.028317
    lassign [run_script $post $folder --settle 10e-9] code figures
    list $code \
        [near [dict get $figures pin_dbm] -10.0 1e-4] \
        [near [dict get $figures gain_small_lowgain_db] -10.4576 1e-3] \
        [near [dict get $figures gain_lowgain_db] -10.9576 2e-3] \
        [near [dict get $figures compression_lowgain_db] 0.5 2e-3] \
        [near [dict get $figures vds_peak_lowgain_v] 2.0 5e-3] \
        [near [dict get $figures vgd_peak_lowgain_v] 2.15 5e-3] \
        [near [dict get $figures vgs_peak_lowgain_v] 0.15 5e-3] \
        [near [dict get $figures stress_lowgain_v] [dict get $figures vgd_peak_lowgain_v] 0]
} -result {0 1 1 1 1 1 1 1 1}

test post-1.2 {an expanding gain reads as a positive change} -body {
    set folder [new_run expand]
    write_strong $folder lowgain 0.2 0.031783
    lassign [run_script $post $folder --settle 10e-9] code figures
    list $code [near [dict get $figures compression_lowgain_db] 0.5 2e-3]
} -result {0 1}

test post-1.3 {figures are named after the state of the files} -body {
    set folder [new_run high]
    write_strong $folder highgain 0.632456 1.5
    lassign [run_script $post $folder --settle 10e-9] code figures
    list $code [near [dict get $figures pin_dbm] 0.0 1e-4] \
        [dict exists $figures stress_highgain_v] [dict exists $figures stress_lowgain_v]
} -result {0 1 1 0}

test post-2.1 {a refused run gives no figure} -body {
    lassign [run_script $post [new_run refused] --settle 10e-9] code figures error_text
    list $code [dict size $figures] [string match {*0 small_<state>.dat files*refused*} $error_text]
} -result {1 0 1}

test post-2.2 {two states in one run fail} -body {
    set folder [new_run two_states]
    write_strong $folder lowgain 0.2 0.028317
    write_strong $folder off 0.2 0.028317
    lassign [run_script $post $folder --settle 10e-9] code figures error_text
    list $code [dict size $figures] [string match {*2 small_<state>.dat files*} $error_text]
} -result {1 0 1}

test post-2.3 {two tones in one run fail} -body {
    set folder [new_run two_tones]
    write_strong $folder lowgain 0.2 0.028317
    write_strong $folder lowgain 0.1 0.014
    lassign [run_script $post $folder --settle 10e-9] code figures error_text
    list $code [string match {*2 tone_lowgain_<EMF>.dat files*} $error_text]
} -result {1 1}

test post-2.4 {settling past the end of the run fails} -body {
    set folder [new_run short]
    write_strong $folder lowgain 0.2 0.028317 8e-9
    lassign [run_script $post $folder --settle 10e-9] code figures error_text
    list $code [dict size $figures] [string match {*before the settled window starts*} $error_text]
} -result {1 0 1}

test post-2.5 {missing settling time fails} -body {
    set folder [new_run no_settle]
    write_strong $folder lowgain 0.2 0.028317
    lassign [run_script $post $folder] code figures error_text
    list $code [string match {*--settle is required*} $error_text]
} -result {1 1}

test post-2.6 {small-signal run at another frequency fails} -body {
    set folder [new_run other_freq]
    write_strong $folder lowgain 0.2 0.028317
    write_file [file join $folder small_lowgain.dat] [list " frequency vd vd" " 2.4e9 0.12 -0.09"]
    lassign [run_script $post $folder --settle 10e-9] code figures error_text
    list $code [string match {*must hold 2.44e+09 Hz alone*} $error_text]
} -result {1 1}

test post-2.7 {unknown state fails} -body {
    set folder [new_run unknown_state]
    write_strong $folder bypass 0.2 0.028317
    lassign [run_script $post $folder --settle 10e-9] code figures error_text
    list $code [string match {*unknown state "bypass"*} $error_text]
} -result {1 1}

#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

set levels {-4 -2 0 2}

# One state's runs, named as signoff names them, from lists of the gain and
# the three peaks at each level. A small-signal gain of 16 dB is assumed.
proc write_state {folder state corner gains vds vgd vgs} {
    foreach pin_dbm $::levels gain $gains d $vds g $vgd s $vgs {
        set run [format %s_enable_1.0_lowgain_0.0_pin_dbm_%.1f $corner $pin_dbm]
        write_file [file join $folder $state spec strong_sweep $run post.log] [list \
            "pin_dbm = $pin_dbm" "gain_small_${state}_db = 16" "gain_${state}_db = $gain" \
            "compression_${state}_db = [expr {abs(16 - $gain)}]" \
            "vds_peak_${state}_v = $d" "vgd_peak_${state}_v = $g" "vgs_peak_${state}_v = $s" \
            "stress_${state}_v = [expr {max($d, $g, $s)}]"]
    }
}

proc write_corner {folder corner} {
    write_state $folder highgain $corner {15.8 15.5 14.8 14} {2.0 2.1 2.3 2.5} \
        {1.2 1.4 1.6 1.8} {0.8 0.9 1.0 1.1}
    write_state $folder lowgain $corner {-10 -10 -10.1 -10.2} {1.8 1.8 1.9 1.9} \
        {1.9 1.95 2.0 2.1} {0.1 0.1 0.2 0.3}
    write_state $folder off $corner {-10 -10 -10.1 -10.2} {1.8 1.8 1.9 1.9} \
        {2.25 2.3 2.4 2.5} {0.1 0.1 0.2 0.3}
}

proc run_record {folder args} {
    set record_path [file join $folder strong.csv]
    set summary_path [file join $folder strong_summary.csv]
    file delete $record_path $summary_path
    lassign [run_script $::record $folder $folder $record_path $summary_path \
        "written by a test" [join $::levels ,] {*}$args] code - error_text
    set tables {}
    foreach path [list $record_path $summary_path] {
        if {[file exists $path]} {
            set channel [open $path r]
            lappend tables [split [string trim [read $channel]] \n]
            close $channel
        } else {
            lappend tables {}
        }
    }
    list $code {*}$tables $error_text
}

test record-1.1 {crossings, compression and the level to leave the high gain} -body {
    set folder [new_run record]
    write_corner $folder tt_1v8_27
    lassign [run_record $folder tt_1v8_27] code rows summary error_text
    list $code [llength $rows] [lrange $rows 0 2] [lindex $rows end] $summary $error_text
} -result [list 0 14 \
    [list "# written by a test" \
        corner,state,pin_dbm,gain_db,vds_peak,vgd_peak,vgs_peak,stress_peak \
        tt_1v8_27,highgain,-4.0,15.800,2.0000,1.2000,0.8000,2.0000] \
    tt_1v8_27,off,2.0,-10.200,1.9000,2.5000,0.3000,2.5000 \
    [list "# written by a test" \
        corner,highgain_stress_dbm,lowgain_stress_dbm,off_stress_dbm,highgain_p1db_dbm,leave_highgain_dbm \
        "tt_1v8_27,-1.0,none up to +2 dBm,-4.0 or lower,-0.6,-4.0"] \
    {}]

test record-2.1 {a missing level fails, keeps an empty row and empties its crossing} -body {
    set folder [new_run missing]
    write_corner $folder ss_1v62_m40
    file delete -force [file join $folder lowgain spec strong_sweep \
        ss_1v62_m40_enable_1.0_lowgain_0.0_pin_dbm_0.0]
    lassign [run_record $folder ss_1v62_m40] code rows summary error_text
    list $code [lindex $rows 8] [lindex $summary 2] \
        [string match {strong ss_1v62_m40 lowgain: no run at 0.0 dBm*} $error_text]
} -result {1 ss_1v62_m40,lowgain,0.0,,,,, {ss_1v62_m40,-1.0,,-4.0 or lower,-0.6,-4.0} 1}

test record-2.2 {figures of another state fail} -body {
    set folder [new_run crossed]
    write_corner $folder ff_1v98_85
    file delete -force [file join $folder off]
    write_state $folder off ff_1v98_85 {-10 -10 -10.1 -10.2} {1.8 1.8 1.9 1.9} \
        {2.25 2.3 2.4 2.5} {0.1 0.1 0.2 0.3}
    foreach path [glob [file join $folder off spec strong_sweep * post.log]] {
        set channel [open $path r]
        set text [string map {_off_ _lowgain_} [read $channel]]
        close $channel
        write_file $path [list $text]
    }
    lassign [run_record $folder ff_1v98_85] code rows summary error_text
    list $code [lindex $summary 2] [string match {*holds no figure gain_off_db*} $error_text]
} -result {1 {ff_1v98_85,-1.0,none up to +2 dBm,,-0.6,-4.0} 1}

test record-2.3 {a level other than the sweep's fails} -body {
    set folder [new_run shifted]
    write_corner $folder tt_1v8_27
    set path [file join $folder highgain spec strong_sweep \
        tt_1v8_27_enable_1.0_lowgain_0.0_pin_dbm_2.0 post.log]
    set channel [open $path r]
    set text [string map {"pin_dbm = 2" "pin_dbm = 3"} [read $channel]]
    close $channel
    write_file $path [list $text]
    lassign [run_record $folder tt_1v8_27] code rows summary error_text
    list $code [lindex $summary 2] [string match {*reads 3 dBm where the sweep set 2*} $error_text]
} -result {1 {tt_1v8_27,,none up to +2 dBm,-4.0 or lower,,} 1}

test record-2.4 {too few arguments exit with usage} -body {
    lindex [run_script $record [new_run usage] [new_run usage] a.csv] 0
} -result 2

test record-2.5 {missing run folder fails} -body {
    lindex [run_record [file join $scratch absent] tt_1v8_27] 0
} -result 1

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
