#------------------------------------------------------------------------------
# strong.tcl    Figures of the strong-signal bench
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::strong {
    variable defaults {freq 2.44e9 settle {}}
    variable states   {highgain lowgain off}
    variable figures  {}
}

#------------------------------------------------------------------------------
# Run files
#------------------------------------------------------------------------------

proc ::echtr::strong::figure {name value} {
    variable figures
    lappend figures $name $value
}

# The deck names its files after the state that its guard accepted, so a
# refused run leaves none and gets no figure.
proc ::echtr::strong::state {folder} {
    variable states
    set found [glob -nocomplain -directory $folder -tails small_*.dat]
    if {[llength $found] != 1} {
        error "the run holds [llength $found] small_<state>.dat files where it needs one,\
            so the bench was refused or ran twice"
    }
    set state [string range [file rootname [lindex $found 0]] 6 end]
    if {$state ni $states} {
        error "unknown state \"$state\" in [lindex $found 0] (known: $states)"
    }
    return $state
}

proc ::echtr::strong::small_signal {path freq} {
    set table [::echtr::read_table $path]
    set freqs [::echtr::column $table frequency]
    set values [::echtr::complex_column $table vd]
    if {[llength $freqs] != 1 || abs([lindex $freqs 0] - $freq) > 1e-6 * $freq} {
        error [format "%s must hold %g Hz alone, found %s" [file tail $path] $freq $freqs]
    }
    ::echtr::cabs [lindex $values 0]
}

#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

proc ::echtr::strong::peak {times values start end} {
    set largest 0.0
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    return $largest
}

proc ::echtr::strong::measure {settings} {
    variable ::echtr::r_reference
    set freq [::echtr::parse_number [dict get $settings freq] --freq]
    set settle [::echtr::parse_number [dict get $settings settle] --settle]
    if {!($freq > 0)} {
        error "--freq must be positive, got $freq"
    }

    set folder [::echtr::run_dir]
    set state [state $folder]
    set levels [::echtr::level_files $folder tone_${state}_ 1]
    if {[llength $levels] != 1} {
        error "the run holds [llength $levels] tone_${state}_<EMF>.dat files where it needs one"
    }
    lassign [lindex $levels 0] emf path

    set table [::echtr::read_table $path]
    set times [::echtr::column $table time]
    set end [lindex $times end]
    if {!($settle < $end)} {
        error "the run ends at $end s, before the settled window starts at $settle s"
    }
    ::echtr::check_window $times $settle $end
    set output [::echtr::amplitude $times [::echtr::column $table vd] $freq $settle $end]

    # The small-signal run drives the EMF with 1 V.
    set small [small_signal [file join $folder small_${state}.dat] $freq]
    set gain_small [::echtr::gain_db $small 1.0]
    set gain [::echtr::gain_db $output $emf]
    set tone [::echtr::source_amplitude $emf]

    figure pin_dbm [expr {10.0 * log10($tone**2 / (2.0 * $r_reference) / 1e-3)}]
    figure gain_small_${state}_db $gain_small
    figure gain_${state}_db $gain

    # Both signs count, since an expanding gain is as far from the small
    # signal as a compressed one.
    figure compression_${state}_db [expr {abs($gain_small - $gain)}]

    set stress 0.0
    foreach name {vds vgd vgs} {
        set value [peak $times [::echtr::column $table $name] $settle $end]
        figure ${name}_peak_${state}_v $value
        set stress [expr {max($stress, $value)}]
    }
    figure stress_${state}_v $stress
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::strong::main {arguments} {
    variable defaults
    variable figures
    if {[catch {
        set settings [::echtr::parse_flags $defaults $arguments]
        dict for {name value} $settings {
            if {$value eq ""} {
                error "option --$name is required"
            }
        }
        measure $settings
    } message]} {
        puts stderr "strong.tcl: $message"
        return 1
    }
    ::echtr::print_figures $figures
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::strong::main $argv]
}
