#------------------------------------------------------------------------------
# gate_resistance.tcl    Noise cost of M1's estimated gate resistance
#------------------------------------------------------------------------------
# Runs outside CI, after make layout:
#   tclsh records/gate_resistance.tcl ?-ohm R ...? ?-estimate? ?CORNER ...?
# The kit's MOS model has no gate resistance and the extraction is capacitance
# only, so the resistor is estimated here and put in copies of the schematic
# and of the extracted core. -ohm adds a copy with a given resistor.

namespace eval gate_resistance {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

#------------------------------------------------------------------------------
# Kit and drawn geometry
#------------------------------------------------------------------------------

# Sheet and contact resistances of the nominal extraction style, in ohm
proc gate_resistance::kit_values {tech} {
    set channel [open $tech]
    set text [read $channel]
    close $channel
    set patterns {
        poly_sheet   {resist \(allpolynonres\)/active\s+([0-9]+)}
        metal1_sheet {resist \(allm1\)/metal1\s+([0-9]+)}
        metal2_sheet {resist \(allm2\)/metal2\s+([0-9]+)}
        licon        {contact pc,xpc\s+([0-9]+)}
        mcon         {contact mcon\s+([0-9]+)}
    }
    set values [dict create]
    foreach {name pattern} $patterns {
        # the first match is the nominal style, ahead of the corner styles
        if {![regexp -line $pattern $text -> milliohm]} {
            error "no $name in $tech"
        }
        dict set values $name [expr {$milliohm / 1000.0}]
    }
    return $values
}

# Fingers, finger width and length of XM1, which LVS holds the layout to
proc gate_resistance::fingers {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {![regexp -line {^XM1\s.*$} $text line]} {
        error "no XM1 in $netlist"
    }
    foreach name {w l nf} {
        if {![regexp "\\s$name=(\[0-9.\]+)" $line -> $name]} {
            error "XM1 has no $name= in $netlist"
        }
    }
    dict create count $nf width [expr {double($w) / $nf}] length $l
}

# Drawn geometry of layout/lna_core_m1.tcl and the kit's nfet generator, in um.
# The neck runs from the diffusion edge to the licon, first at the finger's
# length and then at the licon's width.
namespace eval gate_resistance {
    variable necks {
        one  {0.11  0.08}
        both {0.075 0.115}
    }
    variable neck_width   0.17
    variable strap_width  0.5
    variable strap_span   23.52
    variable strap_lead   3.24
    variable trunk_width  1.6
    variable trunk_legs   {0 4.91 0 4.91}
}

#------------------------------------------------------------------------------
# Estimate
#------------------------------------------------------------------------------

# A finger fed at one end has a third of its end-to-end poly resistance, and
# one fed at both ends a twelfth, with the two ends' contacts in parallel.
# Each strap feeds an even spread of fingers from its trunk end, so it adds a
# third of its span, the span being metal1 and metal2 in parallel.
proc gate_resistance::estimate {kit finger ends} {
    variable necks
    variable neck_width
    variable strap_width
    variable strap_span
    variable strap_lead
    variable trunk_width
    variable trunk_legs

    set poly [dict get $kit poly_sheet]
    set end_to_end [expr {$poly * [dict get $finger width] / [dict get $finger length]}]
    lassign [dict get $necks $ends] finger_part contact_part
    set neck [expr {$poly * ($finger_part / [dict get $finger length] \
        + $contact_part / $neck_width)}]
    set contact [expr {[dict get $kit licon] + [dict get $kit mcon]}]
    if {$ends eq "one"} {
        set poly_r [expr {$end_to_end / 3.0}]
        set end_r  [expr {$contact + $neck}]
    } else {
        set poly_r [expr {$end_to_end / 12.0}]
        set end_r  [expr {($contact + $neck) / 2.0}]
    }
    set per_finger [expr {$poly_r + $end_r}]

    set metal2 [expr {[dict get $kit metal2_sheet] / $strap_width}]
    set span   [expr {1.0 / (1.0 / $metal2 \
        + $strap_width / [dict get $kit metal1_sheet])}]
    set conductance 0.0
    foreach leg $trunk_legs {
        set strap [expr {$leg * [dict get $kit metal2_sheet] / $trunk_width \
            + $strap_lead * $metal2 + $strap_span * $span / 3.0}]
        set conductance [expr {$conductance + 1.0 / $strap}]
    }
    set straps [expr {1.0 / $conductance}]

    set count [dict get $finger count]
    dict create poly $poly_r contact $contact neck $neck end $end_r \
        per_finger $per_finger fingers [expr {$per_finger / $count}] \
        straps $straps total [expr {$per_finger / $count + $straps}]
}

proc gate_resistance::describe {ends parts} {
    set label [dict get {one "one end" both "both ends"} $ends]
    format "%-9s %.2f ohm: %.1f ohm of poly, %.1f ohm of contact and %.1f ohm of neck an end, %.1f ohm a finger, %.2f ohm of straps" \
        $label [dict get $parts total] [dict get $parts poly] \
        [dict get $parts contact] [dict get $parts neck] \
        [dict get $parts per_finger] [dict get $parts straps]
}

#------------------------------------------------------------------------------
# Copies and noise runs
#------------------------------------------------------------------------------

proc gate_resistance::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc gate_resistance::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The extraction runs once, from the built layout, and every copy takes it
# as lna_core's netlist in place of the layout.
proc gate_resistance::extract {} {
    variable root
    if {![file exists [file join $root build layout lna_core.gds]]} {
        error "no build/layout/lna_core.gds: run make layout first"
    }
    set folder [file join $root build gate_resistance extracted]
    exec -ignorestderr sh -c "cd '$root' && signoff extract signoff/lna_core.toml lna_core \
        --to '$folder' --out build/gate_resistance/extract 2>&1"
    set path [file join $folder lna_core.spice]
    if {![file exists $path]} {
        error "signoff extract wrote no $path"
    }
    return $path
}

# An empty ohm leaves both netlists as they are. In the extraction the
# resistor sits between the gate net, which keeps its wiring capacitance,
# and the fingers.
proc gate_resistance::copy {folder ohm extracted} {
    variable root
    file delete -force $folder
    file mkdir $folder
    foreach name {circuits benches tcl signoff} {
        file copy [file join $root $name] $folder
    }

    set config [file join $folder signoff echtr.toml]
    set text [read_text $config]
    if {[regsub -line {^layout = "build/layout/lna_core.gds"$} $text \
            {netlist = "build/extracted/lna_core.spice"} text] != 1} {
        error "no layout key of lna_core in echtr.toml"
    }
    write_text $config $text

    # other drawn cells keep their built layout and extraction
    foreach {line path} [regexp -all -inline -line {^(?:layout|extracted)\s*=\s*"(build/[^"]+)"$} $text] {
        file mkdir [file join $folder [file dirname $path]]
        file copy -force [file join $root $path] [file join $folder $path]
    }

    set schematic [read_text [file join $folder circuits lna_core.spice]]
    set netlist   [read_text $extracted]
    if {$ohm ne ""} {
        if {[regsub -line {^(XM1\s+DRN\s+)G(\s)} $schematic {\1GINT\2} schematic] != 1} {
            error "M1's instance line was not found in lna_core.spice"
        }
        set fingers [regsub -all -line \
            {^(X[0-9]+ (?:DRN|SRC) )g( (?:SRC|DRN) VSS sky130_fd_pr__nfet_01v8 .* l=0\.15)$} \
            $netlist {\1gint\2} netlist]
        if {$fingers != 100} {
            error "$fingers of M1's 100 fingers were found in $extracted"
        }
        foreach name {schematic netlist} gate {G g} inner {GINT gint} {
            if {[regsub -line {^\.ends lna_core} [set $name] \
                    "RGATE $gate $inner $ohm\n.ends lna_core" $name] != 1} {
                error "no .ends lna_core in the $name"
            }
        }
    }
    write_text [file join $folder circuits lna_core.spice] $schematic
    file mkdir [file join $folder build extracted]
    write_text [file join $folder build extracted lna_core.spice] $netlist
}

proc gate_resistance::noise_figure {folder view bench corner} {
    set options [expr {$view eq "schematic" ? "--schematic" : ""}]
    set output [exec -ignorestderr sh -c \
        "cd '$folder' && signoff sim signoff/echtr.toml $bench --corner $corner $options --out build/gate_resistance 2>&1"]
    if {![regexp {nf_db=([-0-9.eE+]+)} $output -> value]} {
        error "no nf_db in $bench at $corner on the $view in $folder:\n$output"
    }
    return $value
}

#------------------------------------------------------------------------------
# Record
#------------------------------------------------------------------------------

proc gate_resistance::main {arguments} {
    variable root
    global env

    set given {}
    set estimate_only 0
    set corners {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -ohm      { set arguments [lassign $arguments ohm]; lappend given $ohm }
            -estimate { set estimate_only 1 }
            default   { lappend corners $argument }
        }
    }
    if {![llength $corners]} {
        set corners {tt_1v8_27 ss_1v62_m40 ff_1v98_85}
    }

    set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set kit [kit_values $tech]
    set finger [fingers [file join $root circuits lna_core.spice]]
    puts [format "geometry: %d fingers of %g by %g um, necks of %s (one end) and %s (both ends) um, %d straps of %g um over %g um with %g um leads, trunk legs %s um" \
        [dict get $finger count] [dict get $finger width] [dict get $finger length] \
        [join [dict get $gate_resistance::necks one] " + "] \
        [join [dict get $gate_resistance::necks both] " + "] \
        [llength $gate_resistance::trunk_legs] $gate_resistance::strap_width \
        $gate_resistance::strap_span $gate_resistance::strap_lead \
        [join $gate_resistance::trunk_legs ", "]]
    puts [format "kit: poly %g ohm/sq, licon %g ohm, mcon %g ohm, metal1 and metal2 %g and %g ohm/sq" \
        [dict get $kit poly_sheet] [dict get $kit licon] [dict get $kit mcon] \
        [dict get $kit metal1_sheet] [dict get $kit metal2_sheet]]

    set cases [list none 0.0]
    set estimates {}
    foreach ends {one both} {
        set parts [estimate $kit $finger $ends]
        puts [describe $ends $parts]
        lappend estimates [format "%s,%.1f,%.1f,%.1f,%.1f,%.1f,%.2f,%.2f,%.2f" $ends \
            [dict get $parts poly] [dict get $parts contact] [dict get $parts neck] \
            [dict get $parts end] [dict get $parts per_finger] [dict get $parts fingers] \
            [dict get $parts straps] [dict get $parts total]]
        lappend cases ${ends}_end [format %.2f [dict get $parts total]]
    }
    foreach ohm $given {
        lappend cases given $ohm
    }
    if {$estimate_only} {
        return
    }

    set start [clock seconds]
    set extracted [extract]
    set folders {}
    set index 0
    foreach {label ohm} $cases {
        set folder [file join $root build gate_resistance copy_$index]
        incr index
        copy $folder [expr {$label eq "none" ? "" : $ohm}] $extracted
        lappend folders $folder
    }

    set rows {}
    foreach view {schematic extracted} {
        foreach corner $corners {
            foreach bench {noise noise_lowgain} {
                foreach {label ohm} $cases folder $folders {
                    set nf [noise_figure $folder $view $bench $corner]
                    if {$label eq "none"} {
                        set plain $nf
                    }
                    lappend rows [format "%s,%s,%s,%s,%.2f,%.3f,%.3f" $view $corner \
                        $bench $label $ohm $nf [expr {$nf - $plain}]]
                    puts [format "%-9s %-12s %-14s %-9s %6.2f ohm  NF %.3f dB" \
                        $view $corner $bench $label $ohm $nf]
                }
            }
        }
    }

    set commit [exec git -C $root describe --always --dirty --abbrev=7]
    set path [file join $root records gate_resistance.csv]
    write_text $path "# written by tclsh records/gate_resistance.tcl at commit $commit\nview,corner,bench,gate,gate_ohm,nf_db,cost_db\n[join $rows \n]\n"

    set path [file join $root records gate_resistance_estimate.csv]
    write_text $path "# written by tclsh records/gate_resistance.tcl at commit $commit from circuits/lna_core.spice and the kit's sky130A.tech\ncontacts,poly_ohm,contact_ohm,neck_ohm,end_ohm,finger_ohm,fingers_ohm,straps_ohm,gate_ohm\n[join $estimates \n]\n"

    puts "gate_resistance: [expr {[clock seconds] - $start}] s for [llength $rows] noise runs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    gate_resistance::main $argv
}
