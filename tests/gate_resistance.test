#------------------------------------------------------------------------------
# gate_resistance.test    Tests of M1's gate resistance estimate
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. records gate_resistance.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_gate_[pid]]
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# The kit's figures, nominal style first and a high corner after it
set tech [write_file tech.txt [join {
    "extract"
    " style ngspice variants (),(hrhc)"
    " resist (allpolynonres)/active   48200"
    " resist (allm1)/metal1		   125"
    " resist (allm2)/metal2		   125"
    " contact pc,xpc			152000"
    " contact mcon			  9300"
    " resist (allpolynonres)/active   55800"
    " contact pc,xpc			190000"
} \n]]

set kit [dict create poly_sheet 48.2 metal1_sheet 0.125 metal2_sheet 0.125 \
    licon 152.0 mcon 9.3]
set finger [dict create count 100 width 5.0 length 0.15]

# Bare fingers: no neck and no straps
proc bare {body} {
    set saved [list $gate_resistance::necks $gate_resistance::trunk_legs \
        $gate_resistance::strap_lead $gate_resistance::strap_span]
    set gate_resistance::necks {one {0 0} both {0 0}}
    set gate_resistance::trunk_legs {0 0 0 0}
    set gate_resistance::strap_lead 0
    set gate_resistance::strap_span 0
    set status [catch {uplevel 1 $body} result]
    lassign $saved gate_resistance::necks gate_resistance::trunk_legs \
        gate_resistance::strap_lead gate_resistance::strap_span
    return -code $status $result
}

#------------------------------------------------------------------------------
# Kit values and fingers
#------------------------------------------------------------------------------

test kit-nominal {the nominal style is read, in ohm} -body {
    set values [gate_resistance::kit_values $tech]
    list [dict get $values poly_sheet] [dict get $values licon] [dict get $values mcon]
} -result {48.2 152.0 9.3}

test kit-missing {a tech file without a contact fails} -body {
    gate_resistance::kit_values [write_file short.txt " resist (allpolynonres)/active 48200"]
} -returnCodes error -match glob -result {no metal1_sheet in *}

test fingers-xm1 {fingers, their width and length come from XM1} -body {
    set netlist [write_file core.spice [join {
        ".subckt lna_core DRN G SRC"
        "XM1  DRN G SRC VSS sky130_fd_pr__nfet_01v8 l=0.15 w=500 nf=100 ad=72.5   $ 100 x 5 um"
        ".ends lna_core"
    } \n]]
    set values [gate_resistance::fingers $netlist]
    list [dict get $values count] [dict get $values width] [dict get $values length]
} -result {100 5.0 0.15}

test fingers-missing {a netlist without XM1 fails} -body {
    gate_resistance::fingers [write_file empty.spice ".subckt lna_core A\n.ends lna_core"]
} -returnCodes error -match glob -result {no XM1 in *}

#------------------------------------------------------------------------------
# Estimate
#------------------------------------------------------------------------------

# 48.2 * 5 / 0.15 = 1606.7 ohm end to end, 161.3 ohm of contact an end
test one-end-bare {one end is a third of the poly with one contact} -body {
    bare {
        format %.3f [dict get [gate_resistance::estimate $kit $finger one] total]
    }
} -result 6.969

test both-ends-bare {both ends is a twelfth of the poly with two contacts} -body {
    bare {
        format %.3f [dict get [gate_resistance::estimate $kit $finger both] total]
    }
} -result 2.145

test neck {a neck of one square of poly adds 48.2 ohm at one end} -body {
    bare {
        set gate_resistance::necks {one {0.15 0} both {0 0}}
        format %.1f [dict get [gate_resistance::estimate $kit $finger one] neck]
    }
} -result 48.2

# One strap of 0.25 ohm/um on metal2, then 0.125 ohm/um with metal1 beside it
test straps {four equal straps are a quarter of one} -body {
    bare {
        set gate_resistance::strap_lead 4.0
        set gate_resistance::strap_span 24.0
        format %.3f [dict get [gate_resistance::estimate $kit $finger both] straps]
    }
} -result 0.500

test order {both ends is lower than one end as drawn} -body {
    expr {[dict get [gate_resistance::estimate $kit $finger both] total] <
          [dict get [gate_resistance::estimate $kit $finger one] total]}
} -result 1

file delete -force $scratch
cleanupTests
