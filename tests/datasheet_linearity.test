#------------------------------------------------------------------------------
# datasheet_linearity.test    Tests of the model benches and two-tone records
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root tcl datasheet.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_datasheet_linearity_[pid]]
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

proc write_text {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set build   [file join $cases datasheet_build]
set corners {tt_1v8_27 ss_1v62_m40 ff_1v98_85}
set emfs    {0.1002 0.1589 0.2518 0.3991}

# A low-gain model run whose levels follow out = a1 x + (3/4) a3 x^3 with
# complex a1 and a3, printed as the bench prints them.
proc write_lowgain {folder a1_size a1_deg a3_size a3_deg args} {
    set radians [expr {acos(-1.0) / 180.0}]
    set lines {}
    set index 0
    foreach emf $::emfs {
        incr index
        set x [expr {0.5 * $emf}]
        set re [expr {$a1_size * cos($a1_deg * $radians) + 0.75 * $a3_size * $x**2 * cos($a3_deg * $radians)}]
        set im [expr {$a1_size * sin($a1_deg * $radians) + 0.75 * $a3_size * $x**2 * sin($a3_deg * $radians)}]
        lappend lines [format "gain_db_%d = %.6g" $index [expr {20.0 * log10(hypot($re, $im))}]]
        lappend lines [format "phase_deg_%d = %.6g" $index [expr {atan2($im, $re) / $radians}]]
        write_text [file join $folder lowgain_$emf.dat] ""
    }
    set figures [dict create \
        iip3_lowgain_dbm 17.7 iip3_fit_dbm [::echtr::iip3_dbm $a1_size $a3_size] \
        a3_phase_deg [expr {$a3_deg - $a1_deg}] gain_error_db 0.01 gain_model_db -12.0 \
        gain_ac_db -12.01 band_error_db 0.3 gain_1g2_model_db -18.6 gain_1g2_ac_db -18.5 \
        gain_6g3_model_db -23.0 gain_6g3_ac_db -23.1 gain_off_model_db -12.0 \
        gain_off_ac_db -12.02 gain_off_error_db 0.02 levels_fitted [llength $::emfs]]
    foreach {name value} $args {
        dict set figures $name $value
    }
    dict for {name value} $figures {
        lappend lines [format "%s = %.6g" $name $value]
    }
    write_text [file join $folder command.log] "[join $lines \n]\n"
    write_text [file join $folder band_low.dat] " frequency gain_db\n 1e9 -20\n 2.44e9 -12.01\n 1e10 -30\n"
}

proc lowgain_folder {name corner} {
    file join $::scratch $name echtr spec model_lowgain $corner
}

#------------------------------------------------------------------------------
# Source levels and two-tone records
#------------------------------------------------------------------------------

test amplitude-1.1 {0 dBm into 50 ohm is 0.3162 V, -30 dBm 10 mV} {
    list [near [::echtr::datasheet::pin_amplitude 0] 0.316228 1e-6] \
        [near [::echtr::datasheet::pin_amplitude -30] 0.01 1e-9]
} {1 1}

test record-1.1 {record by corner, in ascending power, and the worse level's intercept} -body {
    set record [::echtr::datasheet::read_record [file join $cases datasheet_im3.csv]]
    list [dict keys $record] \
        [lmap level [dict get $record tt_1v8_27] {dict get $level pin_dbm}] \
        [::echtr::datasheet::record_iip3 [dict get $record tt_1v8_27]] \
        [::echtr::datasheet::record_iip3 [dict get $record ss_1v62_m40]]
} -result {{tt_1v8_27 ss_1v62_m40 ff_1v98_85} {-30.0 -24.0} 2.652 4.016}

test record-1.2 {each level's intercept follows from its own points} -body {
    set record [::echtr::datasheet::read_record [file join $cases datasheet_im3.csv]]
    lmap level [dict get $record ff_1v98_85] {
        set implied [expr {[dict get $level pin_dbm] + 10.0 * log10([dict get $level fund_v] / [dict get $level im3_v])}]
        near $implied [dict get $level iip3_dbm] 0.001
    }
} -result {1 1}

test record-2.1 {a corner with one level fails} -body {
    ::echtr::datasheet::read_record [write_text one.csv \
        "corner,pin_dbm,tone_v,fund_v,im3_v,iip3_dbm\ntt_1v8_27,-30,1.0e-02,5.69e-02,3.07e-05,2.67\n"]
} -returnCodes error -match glob -result {*tt_1v8_27 has 1 level, where the record needs 2}

test record-2.2 {IM3 above the fundamental fails} -body {
    ::echtr::datasheet::read_record [write_text swapped.csv \
        "corner,pin_dbm,tone_v,fund_v,im3_v,iip3_dbm\ntt_1v8_27,-30,1.0e-02,3.07e-05,5.69e-02,2.67\n"]
} -returnCodes error -match glob -result {*IM3 product is not below the fundamental}

test record-2.3 {wrong header fails} -body {
    ::echtr::datasheet::read_record [write_text header.csv "corner,pin_dbm,fund_v,im3_v\n"]
} -returnCodes error -match glob -result {*header must be*}

test record-2.4 {missing record fails} -body {
    ::echtr::datasheet::read_record [file join $scratch im3.csv]
} -returnCodes error -match glob -result {cannot read*}

test lowrecord-1.1 {low-gain record by corner, and the worse level's intercept} -body {
    set record [::echtr::datasheet::read_lowgain_record [file join $cases datasheet_im3_lowgain.csv]]
    list [dict keys $record] [lmap level [dict get $record ss_1v62_m40] {dict get $level pin_dbm}] \
        [::echtr::datasheet::record_iip3 [dict get $record ss_1v62_m40] two_tone_dbm] \
        [dict get [lindex [dict get $record tt_1v8_27] 0] a3_phase_deg]
} -result {{tt_1v8_27 ss_1v62_m40 ff_1v98_85} {-16.0 -10.0} 19.722 -105.5}

test lowrecord-2.1 {a corner that the record left empty fails} -body {
    ::echtr::datasheet::read_lowgain_record [write_text empty.csv \
        "corner,pin_dbm,tone_v,fund_v,im3_v,two_tone_dbm,phasor_fit_dbm,a3_phase_deg,shift_db,difference_db\ntt_1v8_27,,,,,,,,,\n"]
} -returnCodes error -match glob -result {*empty.csv:2: "" is not a number}

test lowrecord-2.2 {a tone that is not its level's power fails} -body {
    ::echtr::datasheet::read_lowgain_record [write_text tone.csv \
        "corner,pin_dbm,tone_v,fund_v,im3_v,two_tone_dbm,phasor_fit_dbm,a3_phase_deg,shift_db,difference_db\ntt_1v8_27,-10,0.2,0.0245,3.7e-05,18.2,18.2,-105,-0.5,0\n"]
} -returnCodes error -match glob -result {*tone.csv:2: amplitude 0.2 V is not that of -10 dBm*}

test compare-1.1 {differences against the record, within 1 dB} -body {
    set comparison [::echtr::datasheet::compare_iip3 2.70 2.7875 2.6625]
    list [near [dict get $comparison model_difference] 0.0375 1e-9] \
        [near [dict get $comparison fit_difference] 0.125 1e-9] [dict get $comparison miss]
} -result {1 1 0}

test compare-1.2 {more than 1 dB either way is a miss, for the model or the fit} {
    list [dict get [::echtr::datasheet::compare_iip3 3.7 2.7 2.6] miss] \
        [dict get [::echtr::datasheet::compare_iip3 2.6 1.5 2.6] miss] \
        [dict get [::echtr::datasheet::compare_iip3 1.5 2.6 2.6] miss] \
        [dict get [::echtr::datasheet::compare_iip3 3.5 3.5 2.6] miss]
} {1 1 1 0}

#------------------------------------------------------------------------------
# High-gain model bench
#------------------------------------------------------------------------------

test model-1.1 {a1 and a3 follow from the model's gain and the fit's intercept} -body {
    set rows {{name iip3 figure model.iip3_dbm pairs {{tt_1v8_27 2.70}}}}
    set model [::echtr::datasheet::model_results $build {tt_1v8_27} $rows]
    set figures [dict get $model tt_1v8_27]
    list [near [dict get $figures a1] 5.7 1e-3] [near [dict get $figures a3] -40.0 0.05] \
        [dict get $figures iip3_fit_dbm] [llength [lindex [dict get $figures band] 0]]
} -result {1 1 2.7875 5}

test model-2.1 {corner without a model run fails} -body {
    ::echtr::datasheet::model_results $build {ff_1v98_85} {}
} -returnCodes error -match glob -result {no model bench run at ff_1v98_85*}

test model-2.2 {a run without its band sweep fails} -body {
    ::echtr::datasheet::model_results $build {ss_1v62_m40} {}
} -returnCodes error -match glob -result {cannot read*ss_1v62_m40/band_high.dat}

test model-2.3 {row iip3 that differs from the printed figure fails} -body {
    ::echtr::datasheet::model_results $build {tt_1v8_27} {{name iip3 figure model.iip3_dbm pairs {{tt_1v8_27 3.1}}}}
} -returnCodes error -match glob -result {*iip3_dbm of 2.7 is not the 3.1 of row iip3}

test model-2.4 {a log without a new figure fails} -body {
    set folder [file join $scratch old_model echtr spec model tt_1v8_27]
    write_text [file join $folder command.log] "iip3_dbm = 2.7\ngain_error_db = 0.03\n"
    ::echtr::datasheet::model_results [file join $scratch old_model] {tt_1v8_27} {}
} -returnCodes error -match glob -result {*command.log: no line "gain_model_db = ..."}

test iip3-1.1 {high-gain table row and misses at each corner} -body {
    set record [::echtr::datasheet::read_record [file join $cases datasheet_im3.csv]]
    set model [dict create \
        tt_1v8_27 {iip3_dbm 2.70 iip3_fit_dbm 2.7875} \
        ss_1v62_m40 {iip3_dbm 4.10 iip3_fit_dbm 4.00} \
        ff_1v98_85 {iip3_dbm 2.60 iip3_fit_dbm 1.40}]
    lassign [::echtr::datasheet::iip3_table $model $record $corners] table misses
    list [lindex [split $table \n] 2] $misses
} -result {{| tt_1v8_27 | 2.70 | 2.79 | 2.65 | +0.05 | +0.14 | within 1 dB |} {{ff_1v98_85 (high-gain mode)}}}

#------------------------------------------------------------------------------
# Low-gain model bench
#------------------------------------------------------------------------------

test lowgain-1.1 {the printed levels give back a1, a3 and the intercept} -body {
    write_lowgain [lowgain_folder good tt_1v8_27] 0.25 -177.0 0.05283 -282.5
    set results [::echtr::datasheet::lowgain_results [file join $scratch good] {tt_1v8_27} {}]
    set figures [dict get $results tt_1v8_27]
    list [near [dict get $figures a1] 0.25 1e-4] [near [dict get $figures a3] 0.05283 2e-4] \
        [near [dict get $figures iip3_fit_dbm] 18.0 0.01] [llength [dict get $figures levels]] \
        [near [lindex [dict get $figures levels] 0 0] 0.0501 1e-9]
} -result {1 1 1 4 1}

test lowgain-2.1 {a printed intercept that the levels do not give fails} -body {
    write_lowgain [lowgain_folder shifted tt_1v8_27] 0.25 -177.0 0.05283 -282.5 iip3_fit_dbm 18.3
    ::echtr::datasheet::lowgain_results [file join $scratch shifted] {tt_1v8_27} {}
} -returnCodes error -match glob -result {*levels give an intercept of 18.000 dBm, not the iip3_fit_dbm of 18.300}

test lowgain-2.2 {an angle of a3 with its sign swapped fails} -body {
    write_lowgain [lowgain_folder angle tt_1v8_27] 0.25 -177.0 0.05283 -282.5 a3_phase_deg 105.5
    ::echtr::datasheet::lowgain_results [file join $scratch angle] {tt_1v8_27} {}
} -returnCodes error -match glob -result {*give a3 at -105.5 degrees, not the a3_phase_deg of 105.5}

test lowgain-2.3 {a level file too many fails} -body {
    set folder [lowgain_folder extra tt_1v8_27]
    write_lowgain $folder 0.25 -177.0 0.05283 -282.5
    write_text [file join $folder lowgain_0.5.dat] ""
    ::echtr::datasheet::lowgain_results [file join $scratch extra] {tt_1v8_27} {}
} -returnCodes error -match glob -result {*no line "gain_db_5 = ..."}

test lowgain-2.5 {more levels fitted than level files fails} -body {
    write_lowgain [lowgain_folder over tt_1v8_27] 0.25 -177.0 0.05283 -282.5 levels_fitted 6
    ::echtr::datasheet::lowgain_results [file join $scratch over] {tt_1v8_27} {}
} -returnCodes error -match glob -result {*holds 4 lowgain_<EMF>.dat files for 6 levels fitted}

test lowgain-2.4 {a level's figures missing fails} -body {
    write_lowgain [lowgain_folder short tt_1v8_27] 0.25 -177.0 0.05283 -282.5 levels_fitted 5
    write_text [file join [lowgain_folder short tt_1v8_27] lowgain_0.5.dat] ""
    ::echtr::datasheet::lowgain_results [file join $scratch short] {tt_1v8_27} {}
} -returnCodes error -match glob -result {*no line "gain_db_5 = ..."}

test lowgain-2.5 {a row that differs from the printed figure fails} -body {
    write_lowgain [lowgain_folder row tt_1v8_27] 0.25 -177.0 0.05283 -282.5
    ::echtr::datasheet::lowgain_results [file join $scratch row] {tt_1v8_27} \
        {{name iip3_lowgain figure model_lowgain.iip3_lowgain_dbm pairs {{tt_1v8_27 16.7}}}}
} -returnCodes error -match glob -result {*iip3_lowgain_dbm of 17.7 is not the 16.7 of row iip3_lowgain}

test lowiip3-1.1 {low-gain table row and misses at each corner} -body {
    set record [::echtr::datasheet::read_lowgain_record [file join $cases datasheet_im3_lowgain.csv]]
    set model [dict create \
        tt_1v8_27 {iip3_lowgain_dbm 17.90 iip3_fit_dbm 18.23 a3_phase_deg -105.5} \
        ss_1v62_m40 {iip3_lowgain_dbm 18.50 iip3_fit_dbm 19.64 a3_phase_deg -135.8} \
        ff_1v98_85 {iip3_lowgain_dbm 17.00 iip3_fit_dbm 17.13 a3_phase_deg -45.7}]
    lassign [::echtr::datasheet::lowgain_iip3_table $model $record $corners] table misses
    list [lindex [split $table \n] 3] $misses
} -result {{| ss_1v62_m40 | 18.50 | 19.64 | -135.8 | 19.72 | -1.22 | -0.08 | miss |} {{ss_1v62_m40 (low-gain mode)}}}

test modes-1.1 {each state's gain, typical with the corners' range} -body {
    set rows {{name gain pairs {{tt_1v8_27 15.02} {ss_1v62_m40 14.29} {ff_1v98_85 15.52}}}
              {name gain_lowgain pairs {{tt_1v8_27 -12.16} {ss_1v62_m40 -13.52} {ff_1v98_85 -10.94}}}}
    set lowgain {tt_1v8_27 {gain_off_ac_db -12.17} ss_1v62_m40 {gain_off_ac_db -13.5} ff_1v98_85 {gain_off_ac_db -10.95}}
    lrange [split [::echtr::datasheet::modes_table $rows $lowgain $corners tt_1v8_27] \n] 2 end
} -result {{| high | low | high-gain | bias on, gate at VBIAS | off | 15.02 dB (14.29 to 15.52) |} {| high | high | low-gain | bias off, gate clamped | on | -12.16 dB (-13.52 to -10.94) |} {| low | either | off | bias off, gate clamped | on | -12.17 dB (-13.50 to -10.95) |}}

#------------------------------------------------------------------------------
# Settling and band
#------------------------------------------------------------------------------

set settle_log "settle_error_pct = 4.5\nen_rise_model_us = 0.25\nen_rise_transistor_us = 0.27\nlowgain_rise_model_us = 0.2\nlowgain_rise_transistor_us = 0.21\nlowgain_fall_model_us = 0.31\nlowgain_fall_transistor_us = 0.3\n"

test settle-1.1 {settling of every edge, model beside transistors} -body {
    write_text [file join settle echtr spec model_settle ss_1v62_m40 command.log] $settle_log
    set settle [::echtr::datasheet::settle_results [file join $scratch settle] {ss_1v62_m40} {}]
    lindex [split [::echtr::datasheet::settle_table $settle {ss_1v62_m40}] \n] 2
} -result {| ss_1v62_m40 | 0.250 / 0.270 | 0.200 / 0.210 | 0.310 / 0.300 | 4.5 |}

test settle-2.1 {a settling run without the fall of LOWGAIN fails} -body {
    write_text [file join no_fall echtr spec model_settle ss_1v62_m40 command.log] \
        [string map {lowgain_fall_model_us lowgain_fell} $settle_log]
    ::echtr::datasheet::settle_results [file join $scratch no_fall] {ss_1v62_m40} {}
} -returnCodes error -match glob -result {*no line "lowgain_fall_model_us = ..."}

test band-1.1 {the sweep gives the bench's figures at 2.44, 1.2 and 6.3 GHz} -body {
    lassign [::echtr::datasheet::read_band [file join $build echtr spec model tt_1v8_27 band_high.dat]] freqs gains
    ::echtr::datasheet::check_band $freqs $gains {gain_ac_db 15.147 gain_1g2_ac_db 10.05 gain_6g3_ac_db 1.05} tt
} -result {}

test band-2.1 {a sweep of another corner fails} -body {
    lassign [::echtr::datasheet::read_band [file join $build echtr spec model tt_1v8_27 band_high.dat]] freqs gains
    ::echtr::datasheet::check_band $freqs $gains {gain_ac_db 14.29 gain_1g2_ac_db 10.05 gain_6g3_ac_db 1.05} ss
} -returnCodes error -result {ss: the sweep gives 15.147 dB at 2.44 GHz, not the gain_ac_db of 14.290 dB}

test band-2.2 {a sweep that falls in frequency fails} -body {
    ::echtr::datasheet::read_band [write_text falling.dat " frequency gain_db\n 2e9 10\n 1e9 5\n"]
} -returnCodes error -match glob -result {frequency is not in ascending order*}

test band-2.3 {a sweep without its gain column fails} -body {
    ::echtr::datasheet::read_band [write_text columns.dat " frequency gain\n 1e9 5\n 2e9 10\n"]
} -returnCodes error -match glob -result {*gain_db*}

file delete -force $scratch
cleanupTests
