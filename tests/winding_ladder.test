#------------------------------------------------------------------------------
# winding_ladder.test    Skin-effect ladder of the windings against sqrt(f)
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here     [file dirname [file normalize [info script]]]
set circuits [file join $here .. circuits]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

proc spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+)([fpnumkg]?)$} $text -> mantissa suffix]} {
        error "\"$text\" is not a plain SPICE number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# The ladder's parameters of one circuit file
proc ladder {file} {
    set channel [open [file join $::circuits $file] r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\.param\s+(ladder_.*)$} $line -> assignments]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            dict set values $name [spice_number $value]
        }
    }
    return $values
}

# Impedance of the ladder per ohm of the 2.44 GHz resistance, as {re im}
proc impedance {values freq} {
    set omega [expr {2 * acos(-1) * $freq}]
    set re [dict get $values ladder_dc]
    set im 0.0
    foreach section {1 2 3 4} {
        set r [dict get $values ladder_r$section]
        set x [expr {$omega * [dict get $values ladder_l$section]}]
        set denominator [expr {$r * $r + $x * $x}]
        set re [expr {$re + $r * $x * $x / $denominator}]
        set im [expr {$im + $r * $r * $x / $denominator}]
    }
    list $re $im
}

# Least and greatest relative error against sqrt(f / 2.44 GHz), 400 points
# a decade from 0.1 to 40 GHz
proc fit_error {values} {
    set least 0.0
    set greatest 0.0
    set steps [expr {int(400 * log10(400.0))}]
    for {set step 0} {$step <= $steps} {incr step} {
        set freq [expr {0.1e9 * 10 ** ($step / 400.0)}]
        set error [expr {[lindex [impedance $values $freq] 0] / sqrt($freq / 2.44e9) - 1}]
        set least [expr {min($least, $error)}]
        set greatest [expr {max($greatest, $error)}]
    }
    list $least $greatest
}

#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------

test ladder-1.1 {every winding file holds the same ladder} -body {
    set first [ladder ind_gate.spice]
    list [dict size $first] \
        [expr {[ladder xfmr_fb.spice] eq $first}] [expr {[ladder balun.spice] eq $first}]
} -result {10 1 1}

test ladder-1.2 {sqrt(f) within -0.50 % and +1.09 % from 0.1 to 40 GHz} -body {
    lassign [fit_error [ladder ind_gate.spice]] least greatest
    list [expr {$least > -0.0050}] [expr {$greatest < 0.0109}] [expr {$greatest > 0.0100}]
} -result {1 1 1}

test ladder-1.3 {Q of 8 at 2.44 GHz and the cut inductance is the ladder's reactance} -body {
    set values [ladder ind_gate.spice]
    lassign [impedance $values 2.44e9] re im
    list [format %.3f $re] [expr {abs($im / 8 - [dict get $values ladder_cut]) < 1e-4}]
} -result {1.000 1}

test ladder-1.4 {the error check sees a section off by a factor of 2} -body {
    set values [ladder ind_gate.spice]
    dict set values ladder_r2 [expr {2 * [dict get $values ladder_r2]}]
    lassign [fit_error $values] least greatest
    expr {$greatest > 0.05}
} -result 1

#------------------------------------------------------------------------------

cleanupTests
