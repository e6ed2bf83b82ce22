#------------------------------------------------------------------------------
# gate_resistance.tcl    Noise cost of M1's estimated gate resistance
#------------------------------------------------------------------------------
# Runs outside CI: tclsh records/gate_resistance.tcl ?CORNER?
# The kit's MOS model has no gate resistance and the extraction is capacitance
# only, so the resistor is estimated here and put in a copy of the schematic.

set root   [file normalize [file join [file dirname [info script]] ..]]
set corner [expr {[llength $argv] ? [lindex $argv 0] : "tt_1v8_27"}]

#------------------------------------------------------------------------------
# Estimate from the drawn fingers
#------------------------------------------------------------------------------

set fingers        100
set finger_w       5.0     ;# um
set finger_l       0.15    ;# um
set poly_sheet     48.2    ;# ohm per square, sky130A.tech
set poly_contact   152.0   ;# ohm, licon on poly, sky130A.tech
set mcon           9.3     ;# ohm, li to metal1, sky130A.tech

# At L = 0.15 um the generator contacts each finger at one end only, the
# ends alternating from finger to finger, so a finger is fed from one end
# and has a third of its end-to-end resistance.
set finger_r [expr {$poly_sheet * $finger_w / $finger_l / 3.0}]
set end_r    [expr {$poly_contact + $mcon}]
set gate_r   [expr {($finger_r + $end_r) / $fingers}]
puts [format "gate resistance: %.3f ohm (%.1f ohm of poly and %.1f ohm of contact a finger, %d fingers)" \
    $gate_r $finger_r $end_r $fingers]

#------------------------------------------------------------------------------
# Copy with the resistor
#------------------------------------------------------------------------------

set copy [file join $root build gate_resistance]
file delete -force $copy
file mkdir $copy
foreach folder {circuits benches tcl signoff} {
    file copy [file join $root $folder] $copy
}

set path [file join $copy circuits lna_core.spice]
set channel [open $path]
set text [read $channel]
close $channel
set count [regsub -line {^(XM1\s+DRN\s+)G(\s)} $text {\1GINT\2} text]
if {$count != 1} {
    error "M1's instance line was not found in lna_core.spice"
}
regsub -line {^\.ends lna_core} $text "RGATE G GINT $gate_r\n.ends lna_core" text
set channel [open $path w]
puts -nonewline $channel $text
close $channel

#------------------------------------------------------------------------------
# Noise on both schematics
#------------------------------------------------------------------------------

proc noise_figure {folder corner} {
    set output [exec -ignorestderr sh -c \
        "cd '$folder' && signoff sim signoff/echtr.toml noise --corner $corner --schematic 2>&1"]
    if {![regexp {nf_db=([-0-9.eE+]+)} $output -> value]} {
        error "no nf_db in the noise run of $folder:\n$output"
    }
    return $value
}

set plain [noise_figure $root $corner]
set with  [noise_figure $copy $corner]
puts [format "noise figure at %s on the schematic: %.3f dB, %.3f dB with the gate resistance (+%.3f dB)" \
    $corner $plain $with [expr {$with - $plain}]]
