#------------------------------------------------------------------------------
# datasheet_protection.test    Tests of the protection, winding and gate records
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
    echtr_datasheet_protection_[pid]]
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
set esd_header corner,temp_c,upper_1ma_v,upper_10ma_v,lower_1ma_v,lower_10ma_v,leak_minus_0v2_pa,leak_0v_pa,leak_plus_0v2_pa,rail_v,rail_ma
set esd_rows {
    tt_1v8_27,27,1.45,1.62,-0.75,-0.83,-72,0,3,1.8,12
    ff_1v98_85,85,1.30,1.50,-0.64,-0.73,-15500,0,1900,1.98,30
}
set esd_config {
    [[spec]]
    name   = "clamp_string"
    figure = "esd_clamp.string_v"
    min    = 1.0
    max    = 1.6
}

proc esd_record {name rows {note "# written by make esd-sweep"}} {
    write_text $name "$note\n$::esd_header\n[join [lmap row [split [string trim $rows] \n] {string trim $row}] \n]\n"
}

proc clamp_verdict {rows} {
    set config [::echtr::datasheet::read_config [write_text esd.toml $::esd_config] $::scratch]
    set sweep [::echtr::datasheet::read_esd_sweep [esd_record sweep.csv $rows] $::corners]
    lassign [::echtr::datasheet::protection_table $sweep $::corners $config] table verdict
    return $verdict
}

#------------------------------------------------------------------------------
# Protection record
#------------------------------------------------------------------------------

test protection-1.1 {clamps inside the row's limits leave nothing missed} -body {
    clamp_verdict $esd_rows
} -match glob -result {*meets the row clamp_string*at every corner.}

test protection-1.2 {a string over the row's limit is missed at its corner} -body {
    clamp_verdict [string map {1.45,1.62 1.66,1.80} $esd_rows]
} -match glob -result {*misses the row clamp_string*at tt_1v8_27,*}

test protection-1.3 {a record without its note fails} -body {
    ::echtr::datasheet::read_esd_sweep [esd_record bare.csv $esd_rows ""] $corners
} -returnCodes error -match glob -result {*does not say what wrote it}

test protection-1.4 {a record short of a corner fails} -body {
    ::echtr::datasheet::read_esd_sweep [esd_record short.csv [lindex [split [string trim $esd_rows] \n] 0]] $corners
} -returnCodes error -match glob -result {*holds no row at ff_1v98_85}

test protection-1.5 {a garbled figure fails} -body {
    ::echtr::datasheet::read_esd_sweep [esd_record garbled.csv [string map {-0.75 volts} $esd_rows]] $corners
} -returnCodes error -match glob -result {*lower_1ma_v*}

test protection-1.6 {the DC text takes each side's lowest 1 mA level and every rail current} -body {
    set sweep [::echtr::datasheet::read_esd_sweep [esd_record dc.csv $esd_rows] $corners]
    ::echtr::datasheet::protection_dc_text $sweep $corners
} -match glob -result {*1 mA from +1.300 V (ff_1v98_85) and the lower diode from -0.640 V (ff_1v98_85)*12 mA at tt_1v8_27 (1.80 V) and 30 mA at ff_1v98_85 (1.98 V)*capacitor.}

test protection-1.7 {currents are written in A, mA or uA} -body {
    lmap ma {3100 12.8 0.00207} {::echtr::datasheet::current_text $ma}
} -result {{3.1 A} {12.8 mA} {2.07 uA}}

#------------------------------------------------------------------------------
# Gate record
#------------------------------------------------------------------------------

set gate_text "# written by tclsh records/gate_resistance.tcl\nview,corner,bench,gate,gate_ohm,nf_db,cost_db\n"
foreach corner $corners {
    foreach bench {noise noise_lowgain} base {1.80 17.00} {
        foreach gate {none one_end both_end} ohm {0 8.04 2.92} cost {0 0.4 0.15} {
            append gate_text "extracted,$corner,$bench,$gate,$ohm,[expr {$base + $cost}],$cost\n"
        }
    }
}

test gate-1.1 {the table gives each scheme's noise figure} -body {
    set record [::echtr::datasheet::read_gate_record [write_text gate.csv $gate_text] $corners]
    set table [::echtr::datasheet::gate_table $record $corners tt_1v8_27]
    list [regexp {high-gain \| tt_1v8_27 \| 1.80 \| 1.95 \(2.92 ohm\) \| 2.20 \(8.04 ohm\)} $table] \
        [regexp -all {low-gain} $table]
} -result {1 1}

test gate-1.2 {a row given twice fails} -body {
    ::echtr::datasheet::read_gate_record [write_text twice.csv "$gate_text[lindex [split $gate_text \n] 2]\n"] $corners
} -returnCodes error -match glob -result {*is given twice}

test gate-1.3 {a missing scheme fails} -body {
    set record [::echtr::datasheet::read_gate_record \
        [write_text scheme.csv [join [lsearch -all -inline -not [split $gate_text \n] *one_end*] \n]] $corners]
    ::echtr::datasheet::gate_table $record $corners tt_1v8_27
} -returnCodes error -match glob -result {*no one_end row*}

file delete -force $scratch
cleanupTests
