#------------------------------------------------------------------------------
# measure.test    Known-answer tests of the measurement procedures
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] .. tcl measure.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_measure_[pid]]
file mkdir $scratch

proc near {got want tolerance} {
    if {abs($got - $want) <= $tolerance} {
        return 1
    }
    return "got $got, want $want within $tolerance"
}

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Time steps between half and one and a half of the nominal step, from a
# fixed seed.
proc jittered_times {stop step seed} {
    expr {srand($seed)}
    set times {0.0}
    set time 0.0
    while {$time < $stop} {
        set time [expr {min($stop, $time + $step * (0.5 + rand()))}]
        lappend times $time
    }
    return $times
}

proc tone {times amplitude freq phase {offset 0.0} {third 0.0}} {
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    lmap time $times {
        expr {$offset + $amplitude * sin($omega*$time + $phase) + $third * sin(3.0*$omega*$time)}
    }
}

set freq    2.44e9
set period  [expr {1.0 / $freq}]
set pi      [expr {acos(-1.0)}]
set k       1.380649e-23

#------------------------------------------------------------------------------
# Gain convention
#------------------------------------------------------------------------------

test gain-1.1 {0.1 V out of an EMF of 0.02 V is 20 dB} {
    near [::echtr::gain_db 0.1 0.02] 20.0 1e-9
} 1

test gain-1.2 {unity gain means the output equals half the EMF} {
    near [::echtr::gain_db 0.01 0.02] 0.0 1e-9
} 1

test gain-1.3 {input amplitude is half the EMF} {
    ::echtr::source_amplitude 0.04
} 0.02

test gain-1.4 {zero output amplitude fails} -body {
    ::echtr::gain_db 0.0 0.02
} -returnCodes error -match glob -result {*must be positive*}

test gain-1.5 {negative EMF fails} -body {
    ::echtr::gain_db 0.1 -0.02
} -returnCodes error -match glob -result {*must be positive*}

#------------------------------------------------------------------------------
# read_table and columns
#------------------------------------------------------------------------------

set ac_text {\
 frequency       v(a)            v(a)            vd             
 1.00000000e+09  1.00000000e+00  0.00000000e+00  9.10169838e-01 

 2.00000000e+09 -2.50000000e-01  3.00000000e-01 -2.85938288e-01 
}

test table-1.1 {header and rows are read, blank lines skipped} -body {
    lassign [::echtr::read_table [write_text ac.dat $ac_text]] names rows
    list $names [llength $rows] [lindex $rows 1 2]
} -result {{frequency v(a) v(a) vd} 2 0.3}

test table-1.2 {complex column gives real and imaginary pairs} -body {
    ::echtr::complex_column [::echtr::read_table [write_text ac.dat $ac_text]] v(a)
} -result {{1.0 0.0} {-0.25 0.3}}

test table-1.3 {real column by name, any case} -body {
    ::echtr::column [::echtr::read_table [write_text ac.dat $ac_text]] VD
} -result {0.910169838 -0.285938288}

test table-1.4 {missing column fails} -body {
    ::echtr::column [::echtr::read_table [write_text ac.dat $ac_text]] idd
} -returnCodes error -match glob -result {column idd missing*}

test table-1.5 {complex vector read as a real column fails} -body {
    ::echtr::column [::echtr::read_table [write_text ac.dat $ac_text]] v(a)
} -returnCodes error -match glob -result {*appears 2 times*}

test table-1.6 {real vector read as a complex column fails} -body {
    ::echtr::complex_column [::echtr::read_table [write_text ac.dat $ac_text]] vd
} -returnCodes error -match glob -result {*not one complex vector*}

test table-1.7 {split complex columns fail} -body {
    set path [write_text split.dat " a b a\n 1 2 3\n"]
    ::echtr::complex_column [::echtr::read_table $path] a
} -returnCodes error -match glob -result {*not one complex vector*}

test table-2.1 {missing file fails} -body {
    ::echtr::read_table [file join $scratch absent.dat]
} -returnCodes error -match glob -result {cannot read*}

test table-2.2 {empty file fails} -body {
    ::echtr::read_table [write_text empty.dat ""]
} -returnCodes error -match glob -result {*empty file}

test table-2.3 {header without rows fails} -body {
    ::echtr::read_table [write_text header.dat " time vd\n\n"]
} -returnCodes error -match glob -result {*no data rows}

test table-2.4 {garbled number fails} -body {
    ::echtr::read_table [write_text garbled.dat " time vd\n 0.0e+00 1.0e+00\n 1.0e-09 1.0#-01\n"]
} -returnCodes error -match glob -result {*garbled.dat:3:*not a number}

test table-2.5 {short row fails} -body {
    ::echtr::read_table [write_text short.dat " time vd\n 0.0e+00 1.0e+00\n 1.0e-09\n"]
} -returnCodes error -match glob -result {*:3: 1 values where the header has 2 columns}

test table-2.6 {long row fails} -body {
    ::echtr::read_table [write_text long.dat " time vd\n 0.0e+00 1.0e+00 2.0e+00\n"]
} -returnCodes error -match glob -result {*3 values where the header has 2 columns}

test table-2.7 {nan fails} -body {
    ::echtr::read_table [write_text nan.dat " time vd\n 0.0e+00 -nan\n"]
} -returnCodes error -match glob -result {*not a number}

test table-2.8 {inf fails} -body {
    ::echtr::read_table [write_text inf.dat " time vd\n 0.0e+00 inf\n"]
} -returnCodes error -match glob -result {*not a number}

test table-2.9 {number beyond double range fails} -body {
    ::echtr::read_table [write_text huge.dat " time vd\n 0.0e+00 1e999\n"]
} -returnCodes error -match glob -result {*out of range}

test table-2.10 {file without a header fails} -body {
    ::echtr::read_table [write_text bare.dat " 0.0e+00 1.0e+00\n 1.0e-09 2.0e+00\n"]
} -returnCodes error -match glob -result {*header line of column names missing}

#------------------------------------------------------------------------------
# Interpolation, integration and means
#------------------------------------------------------------------------------

test interp-1.1 {value between the two neighbours} {
    ::echtr::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 2.5
} 15.0

test interp-1.2 {value on a sample and at both ends} {
    list [::echtr::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 2.0] \
        [::echtr::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 1.0] \
        [::echtr::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 4.0]
} {20.0 10.0 0.0}

test interp-1.3 {single row holds its own frequency only} {
    ::echtr::interpolate {2.44e9} {1.5e-9} 2.44e9
} 1.5e-9

test interp-1.4 {beyond the last sample fails} -body {
    ::echtr::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 4.5
} -returnCodes error -match glob -result {*outside the data*}

test interp-1.5 {before the first sample fails} -body {
    ::echtr::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 0.5
} -returnCodes error -match glob -result {*outside the data*}

test interp-1.6 {descending abscissa fails} -body {
    ::echtr::interpolate {1.0 4.0 2.0} {10.0 20.0 0.0} 3.0
} -returnCodes error -match glob -result {*not in ascending order*}

test trapezoid-1.1 {area under a piecewise linear curve} {
    ::echtr::trapezoid {0.0 1.0 3.0} {0.0 2.0 2.0}
} 5.0

test mean-1.1 {mean of a ramp over a window between samples} {
    near [::echtr::mean_over {0.0 1.0 2.0 4.0} {0.0 1.0 2.0 4.0} 0.5 2.5] 1.5 1e-12
} 1

test mean-1.2 {mean is weighted by time, not by sample count} {
    set times {0.0 0.1 0.2 0.3 0.4 0.5 1.0 4.0}
    set values {1.0 1.0 1.0 1.0 1.0 1.0 3.0 3.0}
    near [::echtr::mean_over $times $values 0.0 4.0] [expr {(0.5 + 1.0 + 9.0) / 4.0}] 1e-12
} 1

test mean-1.3 {window past the data fails} -body {
    ::echtr::mean_over {0.0 1.0 2.0} {0.0 1.0 2.0} 1.0 2.5
} -returnCodes error -match glob -result {*outside the data*}

test mean-1.4 {reversed window fails} -body {
    ::echtr::mean_over {0.0 1.0 2.0} {0.0 1.0 2.0} 1.5 0.5
} -returnCodes error -match glob -result {*is empty}

#------------------------------------------------------------------------------
# Amplitude at one frequency
#------------------------------------------------------------------------------

set tone_times [jittered_times [expr {45 * $period}] [expr {$period / 30}] 11]
set tone_end [lindex $tone_times end]
set tone_start [expr {$tone_end - 40 * $period}]

proc level_db {got want} {
    expr {20.0 * log10($got / $want)}
}

# Offset, drift and harmonics that a trapezoid sum on uneven steps would
# read as part of the fundamental
proc busy_tone {times amplitude} {
    set omega [expr {2.0 * acos(-1.0) * $::freq}]
    lmap time $times {
        expr {0.2 + 3e6 * $time + $amplitude * sin($omega*$time + 0.7)
              + 0.05 * sin(3.0*$omega*$time) + 0.01 * cos(5.0*$omega*$time + 0.2)}
    }
}

test amplitude-1.1 {tone with offset, drift and harmonics on jittered steps, within 0.0001 dB} {
    set got [::echtr::amplitude $tone_times [busy_tone $tone_times 0.37] $freq $tone_start $tone_end]
    near [level_db $got 0.37] 0.0 1e-4
} 1

test amplitude-1.2 {pure sine and pure cosine read the same} {
    set sine [tone $tone_times 0.37 $freq 0.0]
    set cosine [tone $tone_times 0.37 $freq [expr {$pi / 2}]]
    list [near [::echtr::amplitude $tone_times $sine $freq $tone_start $tone_end] 0.37 1e-9] \
        [near [::echtr::amplitude $tone_times $cosine $freq $tone_start $tone_end] 0.37 1e-9]
} {1 1}

test amplitude-1.3 {two tones 0.001 dB apart read 0.001 dB apart} {
    set louder [expr {0.37 * 10 ** (0.001 / 20.0)}]
    set low [::echtr::amplitude $tone_times [busy_tone $tone_times 0.37] $freq $tone_start $tone_end]
    set high [::echtr::amplitude $tone_times [busy_tone $tone_times $louder] $freq $tone_start $tone_end]
    near [level_db $high $low] 0.001 1e-4
} 1

test amplitude-1.4 {tone at twice the frequency and a bare drift read nothing} {
    set double [tone $tone_times 0.37 [expr {2 * $freq}] 0.3]
    set drift [lmap time $tone_times {expr {0.5 + 1e7 * $time}}]
    list [near [::echtr::amplitude $tone_times $double $freq $tone_start $tone_end] 0.0 1e-9] \
        [near [::echtr::amplitude $tone_times $drift $freq $tone_start $tone_end] 0.0 1e-9]
} {1 1}

test amplitude-1.5 {whole periods are taken at the end of the window} {
    set step_time [expr {$tone_end - 10 * $period}]
    set values [lmap time $tone_times value [tone $tone_times 1.0 $freq 0.0] {
        expr {$time < $step_time ? $value : 2.0 * $value}
    }]
    near [::echtr::amplitude $tone_times $values $freq [expr {$tone_end - 10.6 * $period}] $tone_end] \
        2.0 1e-9
} 1

test amplitude-1.6 {a cluster of short steps does not pull the reading} {
    set times {}
    set time 0.0
    while {$time < 45 * $period} {
        lappend times $time
        set fraction [expr {fmod($time, $period) / $period}]
        set time [expr {$time + ($fraction < 0.25 ? $period / 400.0 : $period / 60.0)}]
    }
    set values [lmap time $times {
        expr {0.37 * sin(2.0*$pi*$freq*$time + 0.7) + 0.02 * sin(14.0*$pi*$freq*$time)}
    }]
    set end [lindex $times end]
    set got [::echtr::amplitude $times $values $freq [expr {$end - 40 * $period}] $end]
    near [level_db $got 0.37] 0.0 1e-3
} 1

test amplitude-1.7 {window of too few samples fails} -body {
    set sparse [jittered_times [expr {45 * $period}] [expr {$period / 8}] 11]
    set sparse_end [lindex $sparse end]
    ::echtr::amplitude $sparse [tone $sparse 1.0 $freq 0.0] $freq [expr {$sparse_end - 3 * $period}] $sparse_end
} -returnCodes error -match glob -result {*too few for 5 harmonics}

test amplitude-1.8 {window shorter than one period fails} -body {
    ::echtr::amplitude $tone_times [tone $tone_times 1.0 $freq 0.0] $freq \
        [expr {$tone_end - 0.9 * $period}] $tone_end
} -returnCodes error -match glob -result {*holds no whole period*}

test amplitude-1.9 {window before the data fails} -body {
    ::echtr::amplitude $tone_times [tone $tone_times 1.0 $freq 0.0] $freq \
        [expr {-2 * $period}] [expr {8 * $period}]
} -returnCodes error -match glob -result {*outside the data*}

test periods-1.1 {whole periods end at the end of the window} {
    lassign [::echtr::whole_periods 0.0 10.5 1.0] start end count
    list $start $end $count
} {0.5 10.5 10}

#------------------------------------------------------------------------------
# Settling
#------------------------------------------------------------------------------

test settle-1.1 {last sample outside the band} {
    ::echtr::settle_time {0.0 1.0 2.0 3.2 4.0 5.0} {0.0 0.5 0.9 1.05 1.01 1.0} 1.0 0.02
} 3.2

test settle-1.2 {undershoot counts as outside the band} {
    ::echtr::settle_time {0.0 1.0 2.0 3.2 4.5 5.0} {0.0 0.5 0.9 1.05 0.97 1.0} 1.0 0.02
} 4.5

test settle-1.3 {band is relative to a negative final value too} {
    ::echtr::settle_time {0.0 1.0 2.0 3.0} {0.0 -1.1 -1.01 -1.0} -1.0 0.02
} 1.0

test settle-1.4 {signal inside the band throughout settles at once} {
    ::echtr::settle_time {2.0 3.0 4.0} {1.0 1.01 0.99} 1.0 0.02
} 2.0

#------------------------------------------------------------------------------
# Stability factor
#------------------------------------------------------------------------------

test mu-1.1 {matched 6 dB attenuator has mu of 4} {
    near [::echtr::stability_mu {0 0} {0.5 0} {0.5 0} {0 0}] 4.0 1e-12
} 1

test mu-1.2 {input mismatch only, mu of 2.5 and not the output-side 1.43} {
    near [::echtr::stability_mu {0.5 0} {0.1 0} {2.0 0} {0 0}] 2.5 1e-12
} 1

test mu-1.3 {complex S11 needs its conjugate} {
    near [::echtr::stability_mu {0 0.5} {0.1 0} {2.0 0} {0.4 0}] 1.452847075210474 1e-12
} 1

test mu-1.4 {active unstable two-port has mu under 1} {
    near [::echtr::stability_mu {0.2 0} {0.2 0} {4.0 0} {0.3 0}] 0.7692307692307692 1e-12
} 1

test mu-1.5 {gain above one with feedback is not stable} {
    expr {[::echtr::stability_mu {1.2 0} {0.1 0} {2.0 0} {0.1 0}] < 0}
} 1

set pad      {{0 0} {0.5 0} {0.5 0} {0 0}}
set unstable {{0.2 0} {0.2 0} {4.0 0} {0.3 0}}
set mismatch {{0.5 0} {0.1 0} {2.0 0} {0 0}}

proc sweep_mu {freqs cases} {
    set columns {{} {} {} {}}
    foreach case $cases {
        foreach index {0 1 2 3} {
            lset columns $index [concat [lindex $columns $index] [list [lindex $case $index]]]
        }
    }
    ::echtr::mu_min $freqs {*}$columns
}

test mu-2.1 {least mu first in the sweep} {
    lassign [sweep_mu {1e8 5e9 1e10} [list $unstable $mismatch $pad]] mu at
    list [near $mu 0.7692307692307692 1e-12] $at
} {1 1e8}

test mu-2.2 {least mu last in the sweep} {
    lassign [sweep_mu {1e8 5e9 1e10} [list $pad $mismatch $unstable]] mu at
    list [near $mu 0.7692307692307692 1e-12] $at
} {1 1e10}

test mu-2.3 {least mu inside the sweep} {
    lassign [sweep_mu {1e8 5e9 1e10} [list $pad $unstable $mismatch]] mu at
    list [near $mu 0.7692307692307692 1e-12] $at
} {1 5e9}

test mu-2.4 {a tie keeps the first frequency} {
    lassign [sweep_mu {1e8 5e9 1e10} [list $pad $mismatch $mismatch]] mu at
    list [near $mu 2.5 1e-12] $at
} {1 5e9}

test mu-2.5 {undefined mu fails} -body {
    ::echtr::stability_mu {0 0} {0 0} {1.0 0} {0 0}
} -returnCodes error -match glob -result {mu is undefined*}

proc band_mu {freqs cases low high} {
    set columns {{} {} {} {}}
    foreach case $cases {
        foreach index {0 1 2 3} {
            lset columns $index [concat [lindex $columns $index] [list [lindex $case $index]]]
        }
    }
    ::echtr::mu_band_min $freqs {*}$columns $low $high
}

test mu-3.1 {least mu inside the band, not the lower one outside it} {
    lassign [band_mu {1e8 5e8 1e9 5e9} [list $unstable $mismatch $pad $unstable] 3e8 2e9] mu at
    list [near $mu 2.5 1e-12] $at
} {1 5e8}

test mu-3.2 {band edges are included} {
    lassign [band_mu {1e8 5e8 1e9 5e9} [list $pad $pad $unstable $pad] 5e8 1e9] mu at
    list [near $mu 0.7692307692307692 1e-12] $at
} {1 1e9}

test mu-3.3 {band between two frequencies fails} -body {
    band_mu {1e8 5e8 1e9} [list $pad $pad $pad] 6e8 9e8
} -returnCodes error -match glob -result {no frequency of the sweep lies in the band*}

#------------------------------------------------------------------------------
# Step overshoot
#------------------------------------------------------------------------------

# Step response of a second-order loop, 1 - exp(-zeta wn t) (cos wd t +
# zeta/sqrt(1-zeta^2) sin wd t), which overshoots by exp(-pi zeta/sqrt(1-zeta^2)).
proc second_order {times step_time zeta natural from to} {
    set wn [expr {2.0 * acos(-1.0) * $natural}]
    set wd [expr {$wn * sqrt(1.0 - $zeta**2)}]
    lmap time $times {
        if {$time < $step_time} {
            expr {$from}
        } else {
            set t [expr {$time - $step_time}]
            expr {$from + ($to - $from) * (1.0 - exp(-$zeta*$wn*$t)
                  * (cos($wd*$t) + $zeta / sqrt(1.0 - $zeta**2) * sin($wd*$t)))}
        }
    }
}

set step_times [jittered_times 300e-9 0.02e-9 5]
set damped_overshoot [expr {100.0 * exp(-$pi * 0.42 / sqrt(1.0 - 0.42**2))}]

test overshoot-1.1 {damping of 0.42, the 45 degree loop, overshoots by 23.4 %} {
    set values [second_order $step_times 20e-9 0.42 100e6 0.7 0.7008]
    set result [::echtr::step_overshoot $step_times $values 20e-9]
    list [near [dict get $result overshoot_pct] $damped_overshoot 0.05] \
        [near [dict get $result step] 0.0008 1e-9] [near $damped_overshoot 23.37 0.01]
} {1 1 1}

test overshoot-1.2 {falling step reads the same overshoot} {
    set values [second_order $step_times 20e-9 0.42 100e6 0.7 0.6992]
    set result [::echtr::step_overshoot $step_times $values 20e-9]
    list [near [dict get $result overshoot_pct] $damped_overshoot 0.05] [near [dict get $result step] -0.0008 1e-9]
} {1 1}

test overshoot-1.3 {critically damped response does not overshoot} {
    set values [second_order $step_times 20e-9 0.999 100e6 0.7 0.7008]
    near [dict get [::echtr::step_overshoot $step_times $values 20e-9] overshoot_pct] 0.0 0.01
} 1

test overshoot-1.4 {the larger of two lobes counts, early or late} {
    set early [lmap time $step_times {
        expr {$time < 20e-9 ? 0.0 : 1.0 + ($time > 25e-9 && $time < 26e-9 ? 0.3 : 0.0)
              + ($time > 60e-9 && $time < 61e-9 ? 0.1 : 0.0)}
    }]
    set late [lmap time $step_times {
        expr {$time < 20e-9 ? 0.0 : 1.0 + ($time > 25e-9 && $time < 26e-9 ? 0.1 : 0.0)
              + ($time > 60e-9 && $time < 61e-9 ? 0.3 : 0.0)}
    }]
    list [near [dict get [::echtr::step_overshoot $step_times $early 20e-9] overshoot_pct] 30.0 0.01] \
        [near [dict get [::echtr::step_overshoot $step_times $late 20e-9] overshoot_pct] 30.0 0.01]
} {1 1}

test overshoot-2.1 {response still ramping at the end fails} -body {
    set values [lmap time $step_times {expr {$time < 20e-9 ? 0.0 : ($time - 20e-9) / 280e-9}}]
    ::echtr::step_overshoot $step_times $values 20e-9
} -returnCodes error -match glob -result {*still moves*}

test overshoot-2.2 {flat response fails} -body {
    ::echtr::step_overshoot $step_times [lmap time $step_times {expr {0.5}}] 20e-9
} -returnCodes error -match glob -result {*does not move}

test overshoot-2.3 {step outside the data fails} -body {
    ::echtr::step_overshoot $step_times [second_order $step_times 20e-9 0.42 100e6 0 1] 400e-9
} -returnCodes error -match glob -result {*outside the data*}

#------------------------------------------------------------------------------
# Loop gain
#------------------------------------------------------------------------------

# Loop gain a0 / ((1 + jf/p1)(1 + jf/p2)(1 + jf/p3)) on 40 points a decade
proc poles_loop {a0 poles} {
    set freqs {}
    set values {}
    for {set index 0} {$index <= 280} {incr index} {
        set freq [expr {1e3 * 10 ** ($index / 40.0)}]
        set value [list $a0 0.0]
        foreach pole $poles {
            set denominator_re 1.0
            set denominator_im [expr {$freq / $pole}]
            set scale [expr {1.0 / (1.0 + $denominator_im**2)}]
            set value [::echtr::cmul $value [list $scale [expr {-$denominator_im * $scale}]]]
        }
        lappend freqs $freq
        lappend values $value
    }
    list $freqs $values
}

test loop-1.1 {two poles: unity gain and margin of the closed form} {
    lassign [poles_loop 1000.0 {1e5 1e8}] freqs values
    set result [::echtr::loop_margin $freqs $values]
    # (1 + x/p1^2)(1 + x/p2^2) = a0^2 with x = f^2
    set a [expr {1.0 / (1e5**2 * 1e8**2)}]
    set b [expr {1.0 / 1e5**2 + 1.0 / 1e8**2}]
    set c [expr {1.0 - 1000.0**2}]
    set ugf [expr {sqrt((-$b + sqrt($b**2 - 4*$a*$c)) / (2*$a))}]
    set pm [expr {180.0 - (atan($ugf / 1e5) + atan($ugf / 1e8)) * 180.0 / $pi}]
    list [near [expr {[dict get $result ugf] / $ugf}] 1.0 0.002] [near [dict get $result pm] $pm 0.2] \
        [near [dict get $result dc_db] 60.0 1e-3] [expr {$pm > 45 && $pm < 60}]
} {1 1 1 1}

test loop-1.2 {phase past -180 degrees is unwrapped to a negative margin} {
    lassign [poles_loop 1000.0 {1e5 3e6 5e6}] freqs values
    set pm [dict get [::echtr::loop_margin $freqs $values] pm]
    expr {$pm < -5 && $pm > -60}
} 1

test loop-2.1 {loop gain that never falls under 1 fails} -body {
    lassign [poles_loop 1e9 {1e5}] freqs values
    ::echtr::loop_margin $freqs $values
} -returnCodes error -match glob -result {*never falls under 1*}

test loop-2.2 {loop gain under 1 from the start fails} -body {
    lassign [poles_loop 0.5 {1e5 1e8}] freqs values
    ::echtr::loop_margin $freqs $values
} -returnCodes error -match glob -result {*under 1 at the lowest frequency}

test loop-2.3 {positive feedback at the lowest frequency fails} -body {
    lassign [poles_loop -1000.0 {1e5 1e8}] freqs values
    ::echtr::loop_margin $freqs $values
} -returnCodes error -match glob -result {*feedback is not negative}

#------------------------------------------------------------------------------
# Noise figure
#------------------------------------------------------------------------------

set t0 290.0

test nf-1.1 {twice the source noise at 290 K is 3.0103 dB} {
    set density [expr {sqrt(2 * 4 * $k * $t0 * 50)}]
    near [::echtr::noise_figure $density [expr {$t0 - 273.15}] 50] 3.010299956639812 1e-6
} 1

test nf-1.2 {source noise alone at 85 C is 0 dB, not 0.76 dB} {
    set density [expr {sqrt(4 * $k * 358.15 * 50)}]
    near [::echtr::noise_figure $density 85 50] 0.0 1e-6
} 1

test nf-1.3 {added noise of two sources at 290 K on a -40 C source is 4.77 dB} {
    set density [expr {sqrt(4 * $k * (233.15 + 2 * $t0) * 50)}]
    near [::echtr::noise_figure $density -40 50] 4.771212547196624 1e-6
} 1

test nf-1.4 {the same density on 100 ohm is the source alone} {
    set density [expr {sqrt(2 * 4 * $k * $t0 * 50)}]
    near [::echtr::noise_figure $density [expr {$t0 - 273.15}] 100] 0.0 1e-6
} 1

test nf-1.5 {temperature that is not a number fails} -body {
    ::echtr::noise_figure 1e-9 warm 50
} -returnCodes error -match glob -result {*not a number}

test nf-1.6 {density below the source own noise fails} -body {
    ::echtr::noise_figure 1e-10 85 50
} -returnCodes error -match glob -result {*below the source*}

#------------------------------------------------------------------------------
# Third-order fit
#------------------------------------------------------------------------------

proc cubic {xs a1 a3} {
    lmap x $xs {expr {$a1*$x + 0.75*$a3*$x**3}}
}

set levels {0.002 0.005 0.01 0.02 0.05}

test fit-1.1 {exact cubic returns its coefficients} {
    set fit [::echtr::cubic_fit $levels [cubic $levels 10.0 -40.0]]
    list [near [dict get $fit a1] 10.0 1e-9] [near [dict get $fit a3] -40.0 1e-6] \
        [near [dict get $fit error_pct] 0.0 1e-9]
} {1 1 1}

test fit-1.2 {level order does not matter} {
    set shuffled {0.02 0.002 0.05 0.01 0.005}
    set fit [::echtr::cubic_fit $shuffled [cubic $shuffled 5.0 -300.0]]
    list [near [dict get $fit a1] 5.0 1e-9] [near [dict get $fit a3] -300.0 1e-6]
} {1 1}

test fit-1.3 {one percent of scatter reads as about one percent} {
    set outputs [lmap y [cubic $levels 10.0 -40.0] sign {1 -1 1 -1 1} {
        expr {$y * (1 + 0.01*$sign)}
    }]
    set error_pct [dict get [::echtr::cubic_fit $levels $outputs] error_pct]
    expr {$error_pct > 0.2 && $error_pct < 1.0}
} 1

test fit-1.4 {two levels fail} -body {
    ::echtr::cubic_fit {0.01 0.02} {0.1 0.2}
} -returnCodes error -match glob -result {*at least 3 distinct*}

test fit-1.5 {three files of two levels fail} -body {
    ::echtr::cubic_fit {0.01 0.02 0.02} {0.1 0.2 0.2}
} -returnCodes error -match glob -result {*at least 3 distinct*}

# Levels of a1 = 5 and a3 = -300 as the tran bench reads them. At an input
# of 0.049 V the gain lies 0.992 dB under the lowest level's, and at 0.0495 V
# 1.013 dB under it.
proc fit_levels {inputs} {
    lmap input $inputs output [cubic $inputs 5.0 -300.0] {
        dict create emf [expr {2.0 * $input}] input $input output $output \
            gain_db [expr {20.0 * log10($output / $input)}]
    }
}

test fit-2.1 {a level 0.99 dB under the lowest level's gain is fitted} {
    set fit [::echtr::third_order_fit [fit_levels {0.002 0.01 0.02 0.03 0.049}] 5.0]
    list [dict get $fit levels_fitted] [near [dict get $fit a3] -300.0 1e-6]
} {5 1}

test fit-2.2 {a level 1.01 dB under it is left out, in either order} {
    set forward [::echtr::third_order_fit [fit_levels {0.002 0.01 0.02 0.03 0.0495}] 5.0]
    set backward [::echtr::third_order_fit [fit_levels {0.0495 0.03 0.02 0.01 0.002}] 5.0]
    list [dict get $forward levels_fitted] [dict get $backward levels_fitted] \
        [near [dict get $backward a1] 5.0 1e-9] [near [dict get $backward a3] -300.0 1e-6]
} {4 4 1 1}

test fit-2.3 {a clipped level would spoil the fit and is left out} {
    set levels [fit_levels {0.002 0.01 0.02 0.03}]
    lappend levels [dict create emf 0.4 input 0.2 output 0.3 gain_db [expr {20.0 * log10(1.5)}]]
    set fit [::echtr::third_order_fit $levels 5.0]
    set whole [::echtr::cubic_fit {0.002 0.01 0.02 0.03 0.2} [lmap level $levels {dict get $level output}]]
    list [dict get $fit levels_fitted] [near [dict get $fit a3] -300.0 1e-6] \
        [expr {abs([dict get $whole a3] + 300.0) > 30.0}]
} {4 1 1}

test fit-2.4 {fewer than 4 levels within 1 dB fail} -body {
    ::echtr::third_order_fit [fit_levels {0.002 0.01 0.06 0.08 0.1}] 5.0
} -returnCodes error -match glob -result {only 2 of 5 levels*}

test fit-2.5 {a fit error above the bound fails} -body {
    set levels [fit_levels {0.002 0.005 0.01 0.02 0.03}]
    set level [lindex $levels 2]
    dict set level output 0.11
    dict set level gain_db [expr {20.0 * log10(0.11 / 0.02)}]
    lset levels 2 $level
    ::echtr::third_order_fit $levels 1.0
} -returnCodes error -match glob -result {fifth-order fit misses the data*}

proc quintic {xs a1 a3 a5} {
    lmap x $xs {expr {$a1*$x + 0.75*$a3*$x**3 + 0.625*$a5*$x**5}}
}

test fit-3.1 {exact fifth-order levels return their coefficients} {
    set levels {0.005 0.009 0.016 0.028 0.05 0.079}
    set fit [::echtr::quintic_fit $levels [quintic $levels 5.2 -25.0 1600.0]]
    list [near [dict get $fit a1] 5.2 1e-9] [near [dict get $fit a3] -25.0 1e-6] \
        [near [dict get $fit a5] 1600.0 1e-3] [near [dict get $fit error_pct] 0.0 1e-9]
} {1 1 1 1}

test fit-3.2 {level order does not matter} {
    set levels {0.079 0.005 0.028 0.016 0.05 0.009}
    set fit [::echtr::quintic_fit $levels [quintic $levels 5.2 -25.0 1600.0]]
    list [near [dict get $fit a1] 5.2 1e-9] [near [dict get $fit a3] -25.0 1e-6]
} {1 1}

test fit-3.3 {a fifth-order term that a cubic reads as a smaller a3} {
    set levels {0.005 0.009 0.016 0.028 0.05 0.079}
    set outputs [quintic $levels 5.2 -25.0 1600.0]
    set cubic [::echtr::cubic_fit $levels $outputs]
    set fifth [::echtr::third_order_fit [lmap input $levels output $outputs {
        dict create emf [expr {2.0 * $input}] input $input output $output \
            gain_db [expr {20.0 * log10($output / $input)}]
    }] 5.0]
    list [expr {abs([dict get $cubic a3]) < 20.0}] [near [dict get $fifth a3] -25.0 1e-6]
} {1 1}

test fit-3.4 {three levels fail} -body {
    ::echtr::quintic_fit {0.01 0.02 0.03} {0.1 0.2 0.3}
} -returnCodes error -match glob -result {*at least 4 distinct*}

test iip3-1.1 {a1 of 10 and a3 of -40 give 5.23 dBm} {
    near [::echtr::iip3_dbm 10.0 -40.0] 5.228787452803375 1e-9
} 1

test iip3-1.2 {expanding a3 gives the same intercept} {
    near [::echtr::iip3_dbm 10.0 40.0] 5.228787452803375 1e-9
} 1

test iip3-1.3 {a3 of zero fails} -body {
    ::echtr::iip3_dbm 10.0 0.0
} -returnCodes error -match glob -result {a3 is zero*}

test iip3-1.4 {a1 of zero fails} -body {
    ::echtr::iip3_dbm 0.0 -40.0
} -returnCodes error -match glob -result {a1 is zero*}

#------------------------------------------------------------------------------
# Options and level files
#------------------------------------------------------------------------------

test flags-1.1 {given options replace their defaults, in any order} {
    ::echtr::parse_flags {freq 2.44e9 periods 40} {--periods 20 --freq 1e9}
} {freq 1e9 periods 20}

test flags-1.2 {an unknown option fails} -body {
    ::echtr::parse_flags {freq 2.44e9} {--frequency 1e9}
} -returnCodes error -match glob -result {unknown option --frequency*}

test flags-1.3 {an option without its value fails} -body {
    ::echtr::parse_flags {freq 2.44e9} {--freq}
} -returnCodes error -match glob -result {options must come in pairs*}

test levels-1.1 {level files sort by their EMF as numbers} {
    set folder [file join $scratch levels_sorted]
    file mkdir $folder
    foreach emf {0.1 2e-2 0.004} {
        write_text [file join levels_sorted tran_$emf.dat] "time vd\n0 0\n"
    }
    lmap level [::echtr::level_files $folder tran_ 3] {lindex $level 0}
} {0.004 0.02 0.1}

test levels-1.2 {two files of one EMF fail} -body {
    set folder [file join $scratch levels_twice]
    file mkdir $folder
    foreach emf {0.02 2e-2 0.1} {
        write_text [file join levels_twice tran_$emf.dat] "time vd\n0 0\n"
    }
    ::echtr::level_files $folder tran_ 2
} -returnCodes error -match glob -result {two files hold the same EMF*}

test levels-1.3 {a name that is no number fails} -body {
    set folder [file join $scratch levels_name]
    file mkdir $folder
    write_text [file join levels_name tran_high.dat] "time vd\n0 0\n"
    ::echtr::level_files $folder tran_ 1
} -returnCodes error -match glob -result {EMF in tran_high.dat*}

test levels-1.4 {too few levels fail} -body {
    set folder [file join $scratch levels_few]
    file mkdir $folder
    write_text [file join levels_few im3_0.02.dat] "time vd\n0 0\n"
    ::echtr::level_files $folder im3_ 2
} -returnCodes error -match glob -result {at least 2 levels*}

#------------------------------------------------------------------------------
# Two-tone intercept
#------------------------------------------------------------------------------

# Tones at 9 and 10 Hz over one second stand for 2.440 and 2.445 GHz over
# 200 ns, since the procedures only see cycles in the record.
proc two_tones {count amplitude a1 a3} {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {double($index) / $count}]
        set x [expr {$amplitude * (sin(2*$pi*9*$time) + sin(2*$pi*10*$time + 0.3))}]
        lappend times $time
        lappend values [expr {$a1*$x + $a3*$x**3}]
    }
    list $times $values
}

test tones-1.1 {a cubic gives its fundamentals and products} {
    lassign [two_tones 256 0.01 10.0 -40.0] times values
    lassign [::echtr::tone_amplitudes $times $values {9 10 8 11}] fund_low fund_high im3_low im3_high
    list [near $fund_low [expr {10.0*0.01 - 2.25*40.0*1e-6}] 1e-12] \
        [near $fund_high $fund_low 1e-12] \
        [near $im3_low [expr {0.75*40.0*1e-6}] 1e-12] [near $im3_high $im3_low 1e-12]
} {1 1 1 1}

test tones-1.2 {one tone reads its amplitude, not twice or half of it} {
    set times {}
    for {set index 0} {$index < 64} {incr index} {
        lappend times [expr {$index / 64.0}]
    }
    set values [lmap time $times {expr {0.37 * cos(2*acos(-1.0)*5*$time)}}]
    near [lindex [::echtr::tone_amplitudes $times $values {5}] 0] 0.37 1e-12
} 1

test tones-1.3 {a frequency off the record's cycles fails} -body {
    lassign [two_tones 256 0.01 10.0 -40.0] times values
    ::echtr::tone_amplitudes $times $values {9.5}
} -returnCodes error -match glob -result {*whole cycles*}

test tones-1.4 {uneven samples fail} -body {
    lassign [two_tones 256 0.01 10.0 -40.0] times values
    lset times 100 [expr {[lindex $times 100] + 1e-4}]
    ::echtr::tone_amplitudes $times $values {9}
} -returnCodes error -match glob -result {*not evenly spaced*}

test tones-1.5 {a frequency above half the sample rate fails} -body {
    lassign [two_tones 64 0.01 10.0 -40.0] times values
    ::echtr::tone_amplitudes $times $values {40}
} -returnCodes error -match glob -result {*above half the sample rate*}

test iip3-2.1 {two tones of a cubic give back the cubic's intercept} {
    set amplitude 0.001
    lassign [two_tones 256 $amplitude 10.0 -40.0] times values
    set iip3 [::echtr::two_tone_iip3_dbm $amplitude \
        {*}[::echtr::tone_amplitudes $times $values {9 10 8 11}]]
    near $iip3 [::echtr::iip3_dbm 10.0 -40.0] 0.001
} 1

test iip3-2.2 {the worse side is taken in either order} {
    set low [::echtr::two_tone_iip3_dbm 0.01 1.0 1.0 1e-3 4e-3]
    set high [::echtr::two_tone_iip3_dbm 0.01 1.0 1.0 4e-3 1e-3]
    list [near $low [expr {10*log10(1e-4 * 250.0 / 100.0 / 1e-3)}] 1e-9] [near $high $low 1e-12]
} {1 1}

test iip3-2.3 {a missing third-order product fails} -body {
    ::echtr::two_tone_iip3_dbm 0.01 1.0 1.0 0.0 1e-3
} -returnCodes error -match glob -result {*must be positive*}

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
