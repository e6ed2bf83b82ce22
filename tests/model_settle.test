#------------------------------------------------------------------------------
# model_settle.test    Tests of the model's settling and its bench
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] model_support.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set pi [expr {acos(-1.0)}]

# A 2.44 GHz tone every 20 ps whose amplitude steps exponentially from
# before to after at the edge.
proc enveloped {edge tau before after stop} {
    set times {}
    set values {}
    for {set index 0} {$index * 20e-12 < $stop} {incr index} {
        set time [expr {$index * 20e-12}]
        set amplitude [expr {$time < $edge ? $before
                             : $after + ($before - $after) * exp(-($time - $edge) / $tau)}]
        lappend times $time
        lappend values [expr {$amplitude * sin(2.0 * $::pi * 2.44e9 * $time) + 0.1}]
    }
    list $times $values
}

# Settling of a single edge from the amplitude track.
proc single_settle {edge tau before after stop} {
    lassign [enveloped $edge $tau $before $after $stop] times values
    lassign [::echtr::settle::amplitude_track $times $values 2.44e9] centres amplitudes
    ::echtr::mode::step_settle $centres $amplitudes $edge $stop $before $after 0.02 20e-9 edge
}

proc write_columns {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
}

# Transistor data as the startup_late and mode decks write it. The supply
# current starts at 12 us with a time constant of 50 ns, M1's current
# falls after 0.2 us with 4 ns and returns after 1.4 us with 60 ns.
proc transistor_data {folder} {
    set rows {}
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 5e-9}]
        set idd [expr {$time < 12e-6 ? 1e-9 : 5e-3 * (1.0 - exp(-($time - 12e-6) / 50e-9))}]
        lappend rows [list $time $idd]
    }
    write_columns [file join $folder startup.dat] {time idd} $rows

    set rows {}
    for {set index 0} {$index <= 2600} {incr index} {
        set time [expr {$index * 1e-9}]
        if {$time < 0.2e-6} {
            set m1 5e-3
        } elseif {$time < 1.4e-6} {
            set m1 [expr {1e-6 + (5e-3 - 1e-6) * exp(-($time - 0.2e-6) / 4e-9)}]
        } else {
            set start [expr {1e-6 + (5e-3 - 1e-6) * exp(-1.2e-6 / 4e-9)}]
            set m1 [expr {5e-3 + ($start - 5e-3) * exp(-($time - 1.4e-6) / 60e-9)}]
        }
        set low [expr {$time >= 0.202e-6 && $time < 1.402e-6}]
        set enb [expr {$low ? 1.8 : 0.0}]
        lappend rows [list $time $m1 1.8 $enb 0.0 [expr {$m1 + 1e-4}]]
    }
    write_columns [file join $folder mode.dat] {time m1 vddb enb gate idd} $rows
}

proc transistor_settles_in {folder} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        ::echtr::settle::transistor_settles [::echtr::settle::parse_options {}]
    } finally {
        set ::env(SIGNOFF_DIR) $saved
    }
}

# A shorter schedule for the model's runs, with time constants of tens of
# nanoseconds.
set short_schedule {en_rise 0.1e-6 lowgain_rise 0.5e-6 lowgain_fall 0.7e-6 en_fall 1.3e-6 stop 1.5e-6}
set short_taus     {en_rise 20e-9 lowgain_rise 4e-9 lowgain_fall 30e-9}

proc model_edges {name taus} {
    set saved $::echtr::settle::schedule
    set ::echtr::settle::schedule $::short_schedule
    try {
        set folder [corner_folder $name taus $taus]
        ::echtr::settle::model_settles [list $folder] [new_folder ${name}_work] 0.01 \
            {tolerance 0.02 span 50e-9}
    } finally {
        set ::echtr::settle::schedule $saved
    }
}

#------------------------------------------------------------------------------
# Amplitude track
#------------------------------------------------------------------------------

# An exponential enters 2 % of its step after tau ln(50).
test track-1.1 {a falling amplitude settles after tau ln(50)} {
    near [single_settle 100e-9 10e-9 1.0 0.2 300e-9] [expr {10e-9 * log(50.0)}] 0.5e-9
} 1

test track-1.2 {twice the time constant takes twice as long} {
    near [single_settle 100e-9 20e-9 1.0 0.2 300e-9] [expr {20e-9 * log(50.0)}] 0.5e-9
} 1

test track-1.3 {a rising amplitude settles after tau ln(50)} {
    near [single_settle 100e-9 10e-9 0.05 1.0 300e-9] [expr {10e-9 * log(50.0)}] 0.5e-9
} 1

test track-1.4 {a steady tone reads its amplitude in every window} {
    lassign [enveloped 1.0 1e-9 0.7 0.7 50e-9] times values
    lassign [::echtr::settle::amplitude_track $times $values 2.44e9] centres amplitudes
    list [expr {[llength $centres] > 200}] [near [tcl::mathfunc::min {*}$amplitudes] 0.7 1e-9] \
        [near [tcl::mathfunc::max {*}$amplitudes] 0.7 1e-9]
} {1 1 1}

test track-2.1 {unequal lists fail} -body {
    lassign [enveloped 1.0 1e-9 0.7 0.7 50e-9] times values
    ::echtr::settle::amplitude_track $times [lrange $values 1 end] 2.44e9
} -returnCodes error -match glob -result {amplitude_track: * times and * values}

test track-2.2 {samples too sparse for the tone fail} -body {
    lassign [enveloped 1.0 1e-9 0.7 0.7 50e-9] times values
    set sparse_times {}
    set sparse_values {}
    foreach time $times value $values {
        if {[incr count] % 4 == 0} {
            lappend sparse_times $time
            lappend sparse_values $value
        }
    }
    ::echtr::settle::amplitude_track $sparse_times $sparse_values 2.44e9
} -returnCodes error -match glob -result {samples every * s are too sparse for 2.44e9 Hz}

test track-2.3 {a record of under four periods fails} -body {
    lassign [enveloped 1.0 1e-9 0.7 0.7 1e-9] times values
    ::echtr::settle::amplitude_track $times $values 2.44e9
} -returnCodes error -match glob -result {the record of * s holds under four periods}

test track-2.4 {times that fall back fail} -body {
    lassign [enveloped 1.0 1e-9 0.7 0.7 50e-9] times values
    lset times 10 0.0
    ::echtr::settle::amplitude_track $times $values 2.44e9
} -returnCodes error -match glob -result {time is not in ascending order*}

test track-2.5 {an amplitude still moving at the end of its state fails} -body {
    single_settle 100e-9 100e-9 1.0 0.2 300e-9
} -returnCodes error -match glob -result {edge is still outside 2 % of its step*}

test track-2.6 {a schedule without its stop fails} -body {
    lassign [enveloped 1.0 1e-9 0.7 0.7 50e-9] times values
    ::echtr::settle::edge_settles $times $values 2.44e9 \
        {en_rise 10e-9 lowgain_rise 20e-9 lowgain_fall 30e-9 en_fall 40e-9} 0.02 5e-9
} -returnCodes error -result {the schedule lacks stop}

#------------------------------------------------------------------------------
# Transistor figures
#------------------------------------------------------------------------------

# The supply current's band is 2 % of its final value, so it enters it
# after 50 ns ln(50) on its 5 ns steps.
test transistor-1.1 {the three edges are read from the post steps of both decks} {
    set folder [new_folder transistor]
    transistor_data $folder
    set settles [transistor_settles_in $folder]
    list [near [dict get $settles en_rise] [expr {50e-9 * log(50.0)}] 5e-9] \
        [near [dict get $settles lowgain_rise] [expr {4e-9 * log(50.0)}] 1e-9] \
        [near [dict get $settles lowgain_fall] [expr {60e-9 * log(50.0)}] 1e-9]
} {1 1 1}

test transistor-2.1 {a missing mode file fails} -body {
    set folder [new_folder transistor_missing]
    transistor_data $folder
    file delete [file join $folder mode.dat]
    transistor_settles_in $folder
} -returnCodes error -match glob -result {cannot read *mode.dat}

test transistor-2.2 {a garbled startup file fails} -body {
    set folder [new_folder transistor_garbled]
    transistor_data $folder
    write_file [file join $folder startup.dat] "time idd\n0.0 1e-9\n5e-9 abc\n"
    transistor_settles_in $folder
} -returnCodes error -match glob -result {*"abc" is not a number}

#------------------------------------------------------------------------------
# Model edges
#------------------------------------------------------------------------------

# A rising edge ends within 1 % of tau ln(50), since the low-gain response
# is 27 dB under the high-gain one. A falling edge ends sooner, because the
# two responses differ in phase, and EN falling takes the time constant of
# LOWGAIN rising.
test edges-1.1 {each edge settles with its own time constant} {
    set settles [model_edges edges $short_taus]
    list [near [expr {[dict get $settles en_rise] / 20e-9}] [expr {log(50.0)}] 0.05] \
        [near [expr {[dict get $settles lowgain_fall] / 30e-9}] [expr {log(50.0)}] 0.05] \
        [expr {[dict get $settles lowgain_rise] / 4e-9 > 3.0
               && [dict get $settles lowgain_rise] / 4e-9 < 4.0}] \
        [near [expr {[dict get $settles en_fall] / [dict get $settles lowgain_rise]}] 1.0 0.02]
} {1 1 1 1}

test edges-1.2 {doubled time constants double every settling time} {
    set single [model_edges edges_single $short_taus]
    set double [model_edges edges_double [dict map {edge tau} $short_taus {expr {2.0 * $tau}}]]
    lmap edge {en_rise lowgain_rise lowgain_fall en_fall} {
        near [expr {[dict get $double $edge] / [dict get $single $edge]}] 2.0 0.05
    }
} {1 1 1 1}

file delete -force $scratch
cleanupTests
