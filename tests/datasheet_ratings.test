#------------------------------------------------------------------------------
# datasheet_ratings.test    Tests of the ratings and the crossings record
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
source [file join $root tcl datasheet.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_datasheet_ratings_[pid]]
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set corners {tt_1v8_27 ff_1v98_85}
set note    "# written by make strong on the extracted core"
set header  corner,state,pin_dbm,gain_db,vds_peak,vgd_peak,vgs_peak,stress_peak

# Levels of -20, -15 and -10 dBm. M1 reaches 2.2 V in the high-gain mode at
# -12.5 dBm at tt_1v8_27 and -13.0 dBm at ff_1v98_85, and in the low-gain
# mode only at ff_1v98_85 (-12.5 dBm).
set strong_levels {
    tt_1v8_27  highgain {15.0 2.0}   {14.9 2.1}   {14.6 2.3}
    tt_1v8_27  lowgain  {-12.0 1.8}  {-12.0 1.9}  {-12.0 2.0}
    tt_1v8_27  off      {-12.0 1.8}  {-12.0 1.9}  {-12.0 2.0}
    ff_1v98_85 highgain {15.5 2.0}   {15.4 2.12}  {15.0 2.32}
    ff_1v98_85 lowgain  {-11.03 2.0} {-11.03 2.1} {-11.03 2.3}
    ff_1v98_85 off      {-11.03 2.0} {-11.03 2.1} {-11.03 2.3}
}

proc strong_text {{levels ""}} {
    if {$levels eq ""} {
        set levels $::strong_levels
    }
    set lines [list $::note $::header]
    foreach {corner state first second third} $levels {
        foreach pin_dbm {-20.0 -15.0 -10.0} entry [list $first $second $third] {
            lassign $entry gain stress
            lappend lines "$corner,$state,$pin_dbm,$gain,$stress,1.0,0.5,$stress"
        }
    }
    return "[join $lines \n]\n"
}

set summary_text [join [list $note \
    corner,highgain_stress_dbm,lowgain_stress_dbm,off_stress_dbm,highgain_p1db_dbm,leave_highgain_dbm \
    "tt_1v8_27,-12.5,none up to -10 dBm,none up to -10 dBm,-4.0,-15.5" \
    "ff_1v98_85,-13.0,-12.5,-12.5,-5.0,-16.0"] \n]\n

proc read_both {strong summary corners} {
    lassign [::echtr::datasheet::read_strong [write_text strong.csv $strong] $corners] - record
    lassign [::echtr::datasheet::read_strong_summary [write_text summary.csv $summary] $corners] - entries
    list $record $entries
}

#------------------------------------------------------------------------------
# Strong-signal record
#------------------------------------------------------------------------------

test strong-1.1 {levels by corner and state, in rising power, with the note} -body {
    lassign [::echtr::datasheet::read_strong [write_text strong.csv [strong_text]] $corners] read_note record
    list $read_note [dict get $record ff_1v98_85 highgain]
} -result {{written by make strong on the extracted core} {{-20.0 15.5 2.0} {-15.0 15.4 2.12} {-10.0 15.0 2.32}}}

test strong-1.2 {crossings as make strong writes them} {
    list [::echtr::datasheet::parse_crossing -12.5 here] \
        [::echtr::datasheet::parse_crossing "-20.0 or lower" here] \
        [::echtr::datasheet::parse_crossing "none up to +10 dBm" here]
} {{-12.5 exact} {-20.0 below} {10.0 above}}

test strong-2.1 {a state missing at a corner fails} -body {
    ::echtr::datasheet::read_strong [write_text strong.csv [strong_text [lrange $strong_levels 0 end-5]]] $corners
} -returnCodes error -match glob -result {*has no level at ff_1v98_85 in state off}

test strong-2.2 {an unknown state fails} -body {
    ::echtr::datasheet::read_strong [write_text strong.csv \
        [string map {,off, ,standby,} [strong_text]]] $corners
} -returnCodes error -match glob -result {*state "standby" is none of highgain, lowgain, off}

test strong-2.3 {an empty level fails} -body {
    ::echtr::datasheet::read_strong [write_text strong.csv \
        "[strong_text]ff_1v98_85,off,-5.0,,,,,\n"] $corners
} -returnCodes error -match glob -result {*strong.csv:21: "" is not a number}

test strong-2.4 {a record without its note fails} -body {
    ::echtr::datasheet::read_strong [write_text strong.csv \
        [string range [strong_text] [string length "$note\n"] end]] $corners
} -returnCodes error -match glob -result {*holds 0 note lines*}

test strong-2.5 {a garbled crossing fails} -body {
    ::echtr::datasheet::read_strong_summary [write_text summary.csv \
        [string map {-13.0 about-13} $summary_text]] $corners
} -returnCodes error -match glob -result {*"about-13" is not a number}

test strong-2.6 {a corner without a summary row fails} -body {
    ::echtr::datasheet::read_strong_summary [write_text summary.csv $summary_text] {tt_1v8_27 ss_1v62_m40}
} -returnCodes error -match glob -result {*corner "ff_1v98_85" is not a corner*}

#------------------------------------------------------------------------------
# Ratings and the gain control
#------------------------------------------------------------------------------

test ratings-1.1 {each state's rating is its lowest crossing} -body {
    lassign [read_both [strong_text] $summary_text $corners] record summary
    set rating [::echtr::datasheet::ratings $record $summary $corners]
    lrange [split [dict get $rating ratings] \n] 2 end
} -result {{| Input power, high-gain mode | high | low | -13.0 dBm | ff_1v98_85 |} {| Input power, low-gain mode | high | high | -12.5 dBm | ff_1v98_85 |} {| Input power, EN low | low | either | -12.5 dBm | ff_1v98_85 |}}

test ratings-1.2 {leave at the lowest leave level, return under it by the step's spread} -body {
    lassign [read_both [strong_text] $summary_text $corners] record summary
    set rating [::echtr::datasheet::ratings $record $summary $corners]
    list [dict get $rating leave_dbm] [dict get $rating hysteresis_db] [dict get $rating return_dbm] \
        [lindex [split [dict get $rating corners] \n] 2]
} -result {-16.0 0.5 -16.5 {| tt_1v8_27 | -12.5 dBm | -10.0 dBm or more | -10.0 dBm or more | -4.0 dBm | -15.5 dBm | 26.92 dB |}}

test ratings-1.3 {the corners in the other order give the same levels} -body {
    set reversed {ff_1v98_85 tt_1v8_27}
    lassign [read_both [strong_text] $summary_text $reversed] record summary
    set rating [::echtr::datasheet::ratings $record $summary $reversed]
    list [dict get $rating leave_dbm] [dict get $rating return_dbm] \
        [lindex [split [dict get $rating ratings] \n] 2]
} -result {-16.0 -16.5 {| Input power, high-gain mode | high | low | -13.0 dBm | ff_1v98_85 |}}

test ratings-1.4 {the hysteresis rounds the spread up, never down} {
    lassign [::echtr::datasheet::hysteresis \
        {a {highgain {{-20 15.0} {-10 15.0}} lowgain {{-20 -12.0} {-10 -12.0}}}
         b {highgain {{-20 15.0} {-10 15.0}} lowgain {{-20 -11.21} {-10 -11.21}}}} {a b} -15] margin steps
    list $margin $steps
} {0.8 {27.0 26.21}}

test ratings-2.1 {a summary that the levels do not give fails} -body {
    lassign [read_both [strong_text] [string map {tt_1v8_27,-12.5 tt_1v8_27,-11.5} $summary_text] $corners] record summary
    ::echtr::datasheet::ratings $record $summary $corners
} -returnCodes error -result {the summary gives M1 at 2.2 V in state highgain at tt_1v8_27 as -11.5 dBm, while the levels give -12.5 dBm}

test ratings-2.2 {a leave level that is not the margin under the crossings fails} -body {
    lassign [read_both [strong_text] [string map {-4.0,-15.5 -4.0,-14.5} $summary_text] $corners] record summary
    ::echtr::datasheet::ratings $record $summary $corners
} -returnCodes error -result {the summary's leave level at tt_1v8_27 is not 3.0 dB under its crossings}

test ratings-2.3 {a leave level outside the record's levels fails} -body {
    set moved [string map {-5.0,-16.0 -18.0,-21.0} $summary_text]
    lassign [read_both [strong_text] $moved $corners] record summary
    ::echtr::datasheet::ratings $record $summary $corners
} -returnCodes error -match glob -result {*-21.0 lies outside the data*}

#------------------------------------------------------------------------------
# Crossings record
#------------------------------------------------------------------------------

set crossings_text {Crossings
=========

2 Results
---------

Every figure below was made by ``make crossings`` at commit 1234abc, whose
first command is long.

3 Stability against winding Q
-----------------------------

The table below gives that minimum at ss_1v62_m40 for Q from 6.5 to 20.

=========  ================  =========  ==============
Winding Q  Least mu, 0.3 to  Frequency  Least mu, 0.1
           1.5 GHz                      to 10 GHz
=========  ================  =========  ==============
8          1.147             0.708 GHz  1.064
10.8       1.068             0.708 GHz  1.042
16         0.990             0.750 GHz  0.990
=========  ================  =========  ==============

4 Holding loop
--------------

=====  =====  =========  =====
9      1.0    1.0 GHz    1.0
=====  =====  =========  =====
}

test crossings-1.1 {the Q sweep's rows, corner and commit} -body {
    set record [::echtr::datasheet::read_q_sweep [write_text crossings.rst $crossings_text]]
    list [dict keys [dict get $record sweep]] [dict get $record sweep 10.8] \
        [dict get $record corner] [dict get $record commit]
} -result {{8.0 10.8 16.0} {1.068 0.708 1.042} ss_1v62_m40 1234abc}

test crossings-1.2 {stability is shown up to the last Q with mu above 1 over the whole sweep} -body {
    ::echtr::datasheet::stability_text [::echtr::datasheet::read_q_sweep [write_text crossings.rst $crossings_text]]
} -match glob -result {*Q up to 10.8, where the least mu from 0.1 to 10 GHz is 1.042 (1.068 at its minimum below the band, ss_1v62_m40, `make crossings` at commit 1234abc). With Q of 16 mu falls to 0.990 near 0.75 GHz*}

test crossings-1.3 {the project's own record gives 1.042 at Q of 10.8} -body {
    set record [::echtr::datasheet::read_q_sweep [file join $root doc crossings.rst]]
    lindex [dict get $record sweep 10.8] 2
} -result 1.042

test crossings-2.1 {a record without the section fails} -body {
    ::echtr::datasheet::read_q_sweep [write_text crossings.rst [string map {{3 Stability} {3 Steadiness}} $crossings_text]]
} -returnCodes error -match glob -result {*has no section "3 Stability against winding Q"}

test crossings-2.2 {a record that names no commit fails} -body {
    ::echtr::datasheet::read_q_sweep [write_text crossings.rst [string map {{at commit 1234abc} {later}} $crossings_text]]
} -returnCodes error -match glob -result {*names no commit of make crossings}

test crossings-2.3 {a sweep with mu under 1 at every Q fails} -body {
    ::echtr::datasheet::stability_text {sweep {8.0 {0.99 0.7 0.98}} corner ss_1v62_m40 commit 1234abc}
} -returnCodes error -result {the Q sweep holds mu above 1 at no winding Q}

test crossings-2.4 {a missing record fails} -body {
    ::echtr::datasheet::read_q_sweep [file join $scratch absent.rst]
} -returnCodes error -match glob -result {cannot read*absent.rst}

file delete -force $scratch
cleanupTests
