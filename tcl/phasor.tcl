#------------------------------------------------------------------------------
# phasor.tcl    Complex third-order fit of the low-gain mode
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::phasor {
    # Limits in percent are of the third-order term at the highest level.
    # An empty --levels takes any count of at least two. The low-gain stage
    # is not a pure cubic, and its intercept moved 0.7 dB on the schematic
    # at ss_1v62_m40 when the top level was left out, so the bound on that
    # shift is 2 dB. A level past the cubic range moved it 3 to 8 dB.
    variable options {
        freq            2.44e9
        periods         40
        prefix          lowgain_
        levels          {}
        max-phase-step  10
        min-term-noise  10
        max-misfit-pct  10
        max-term-pct    10
        max-shift-db    2
    }
    variable harmonics         5
    variable source_tolerance  0.01
    variable figures           {}
}

#------------------------------------------------------------------------------
# Complex numbers as {re im} pairs
#------------------------------------------------------------------------------

proc ::echtr::phasor::cdiv {a b} {
    set size [expr {[::echtr::cabs $b]**2}]
    if {!($size > 0)} {
        error "division by a zero phasor"
    }
    lassign [::echtr::cmul $a [::echtr::cconj $b]] re im
    list [expr {$re / $size}] [expr {$im / $size}]
}

proc ::echtr::phasor::cscale {a factor} {
    lassign $a re im
    list [expr {$re * $factor}] [expr {$im * $factor}]
}

proc ::echtr::phasor::cangle {a} {
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / acos(-1.0)}
}

#------------------------------------------------------------------------------
# Fundamental as a phasor
#------------------------------------------------------------------------------

# Fits a constant, a linear drift and the first harmonics to whole periods
# of several signals on one time base, and returns each fundamental as the
# phasor P of Re(P exp(j w t)). Each sample is weighted by the time it
# stands for and by a Hann window. The window is needed because the mixer
# gates carry a component near 25 to 30 GHz at about -24 dB in the low-gain
# mode, which leaks into an unwindowed fit by 3e-4 of the fundamental.
proc ::echtr::phasor::fundamentals {times signals freq start end} {
    variable harmonics
    ::echtr::check_window $times $start $end
    foreach values $signals {
        if {[llength $values] != [llength $times]} {
            error "[llength $times] times and [llength $values] values"
        }
    }
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set pi [expr {acos(-1.0)}]
    set span [expr {$end - $start}]
    set middle [expr {0.5 * ($start + $end)}]
    set unknowns [expr {2 * $harmonics + 2}]

    set first -1
    set last -1
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $end} {
            if {$first < 0} {
                set first $index
            }
            set last $index
        }
        incr index
    }
    set count [expr {$last - $first + 1}]
    if {$first < 0 || $count < 4 * $unknowns} {
        error [format "window %.4g to %.4g s holds %d samples, too few for %d harmonics" \
            $start $end [expr {max(0, $count)}] $harmonics]
    }

    # normal equations, upper triangle
    set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set rights [lrepeat [llength $signals] [lrepeat $unknowns 0.0]]
    for {set index $first} {$index <= $last} {incr index} {
        set time [lindex $times $index]
        set before [lindex $times [expr {max($first, $index - 1)}]]
        set after [lindex $times [expr {min($last, $index + 1)}]]
        set weight [expr {0.5 * ($after - $before) * sin($pi * ($time - $start) / $span)**2}]

        set phase [expr {$omega * $time}]
        set basis [list 1.0 [expr {($time - $middle) / $span}]]
        for {set k 1} {$k <= $harmonics} {incr k} {
            lappend basis [expr {cos($k * $phase)}] [expr {sin($k * $phase)}]
        }
        set weighted [lmap value $basis {expr {$weight * $value}}]
        for {set row 0} {$row < $unknowns} {incr row} {
            set scaled [lindex $weighted $row]
            for {set column $row} {$column < $unknowns} {incr column} {
                lset normal $row $column \
                    [expr {[lindex $normal $row $column] + $scaled * [lindex $basis $column]}]
            }
        }
        set signal 0
        foreach values $signals {
            set value [lindex $values $index]
            set right [lindex $rights $signal]
            for {set row 0} {$row < $unknowns} {incr row} {
                lset right $row [expr {[lindex $right $row] + [lindex $weighted $row] * $value}]
            }
            lset rights $signal $right
            incr signal
        }
    }
    for {set row 1} {$row < $unknowns} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            lset normal $row $column [lindex $normal $column $row]
        }
    }

    lmap right $rights {
        set coefficients [::echtr::solve_linear $normal $right]
        list [lindex $coefficients 2] [expr {-[lindex $coefficients 3]}]
    }
}

#------------------------------------------------------------------------------
# Levels
#------------------------------------------------------------------------------

# One level from its file of time, vd and vs (the source EMF). The output
# is referred to the source, so its phase is the gain's, and the input is
# the available amplitude, half the EMF. The noise is the change of the
# gain between the two halves of the window, as an output amplitude.
proc ::echtr::phasor::level {path emf freq periods} {
    variable source_tolerance
    set table [::echtr::read_table $path]
    set times [::echtr::column $table time]
    set signals [list [::echtr::column $table vd] [::echtr::column $table vs]]

    set end [lindex $times end]
    set start [expr {$end - $periods / $freq}]
    set middle [expr {$end - 0.5 * $periods / $freq}]
    set gains {}
    set inputs {}
    foreach {from to} [list $start $end $start $middle $middle $end] {
        lassign [fundamentals $times $signals $freq $from $to] output emf_phasor
        set reference [cscale $emf_phasor 0.5]
        lappend gains [cdiv $output $reference]
        lappend inputs [::echtr::cabs $reference]
    }
    lassign $gains gain first second

    set input [lindex $inputs 0]
    set expected [::echtr::source_amplitude $emf]
    if {abs($input - $expected) > $source_tolerance * $expected} {
        error [format "%s: the source column reads %.6g V, where the name gives %.6g V" \
            [file tail $path] [expr {2.0 * $input}] $emf]
    }
    if {!([::echtr::cabs $gain] > 0)} {
        error "[file tail $path]: no output at the fundamental"
    }
    dict create emf $emf input $input output [cscale $gain $input] \
        noise [expr {[::echtr::cabs [::echtr::csub $first $second]] * $input}] \
        gain_db [expr {20.0 * log10([::echtr::cabs $gain])}] phase_deg [cangle $gain]
}

proc ::echtr::phasor::levels {folder prefix freq periods wanted} {
    if {$periods < 2 || $periods != int($periods)} {
        error "--periods must be a whole number of at least 2, got $periods"
    }
    set found [::echtr::level_files $folder $prefix 2]
    if {$wanted ne "" && [llength $found] != $wanted} {
        error "[llength $found] levels found where the bench writes $wanted"
    }
    lmap pair $found {
        lassign $pair emf path
        level $path $emf $freq $periods
    }
}

#------------------------------------------------------------------------------
# Fit
#------------------------------------------------------------------------------

# Least squares of out = a1 x + (3/4) a3 |x|^2 x over the levels, with x
# the real input amplitude and out the output referred to the source, so a1
# and a3 are complex. The levels are scaled to the largest first. The
# third-order term is returned as its amplitude at the highest level.
proc ::echtr::phasor::fit {levels} {
    set inputs [lmap level $levels {dict get $level input}]
    set scale [tcl::mathfunc::max {*}$inputs]
    foreach sum {s2 s4 s6} {
        set $sum 0.0
    }
    set right1 {0.0 0.0}
    set right3 {0.0 0.0}
    foreach level $levels {
        set u [expr {[dict get $level input] / $scale}]
        set output [dict get $level output]
        set s2 [expr {$s2 + $u**2}]
        set s4 [expr {$s4 + $u**4}]
        set s6 [expr {$s6 + $u**6}]
        set right1 [lmap part $right1 value $output {expr {$part + $u * $value}}]
        set right3 [lmap part $right3 value $output {expr {$part + $u**3 * $value}}]
    }
    set determinant [expr {$s2*$s6 - $s4*$s4}]
    if {!($determinant > 1e-12 * $s2 * $s6)} {
        error "the levels are too close together to separate a1 from a3"
    }
    set b1 [lmap one $right1 three $right3 {expr {($one*$s6 - $three*$s4) / $determinant}}]
    set b3 [lmap one $right1 three $right3 {expr {($s2*$three - $s4*$one) / $determinant}}]

    set squares 0.0
    foreach level $levels {
        set u [expr {[dict get $level input] / $scale}]
        set model [lmap one $b1 three $b3 {expr {$one*$u + $three*$u**3}}]
        set squares [expr {$squares + [::echtr::cabs [::echtr::csub [dict get $level output] $model]]**2}]
    }
    dict create \
        a1 [cscale $b1 [expr {1.0 / $scale}]] \
        a3 [cscale $b3 [expr {4.0 / 3.0 / $scale**3}]] \
        linear [::echtr::cabs $b1] term [::echtr::cabs $b3] \
        residual [expr {sqrt($squares / [llength $levels])}]
}

# The intercept is the input amplitude A where |a1| = (3/4) |a3| A^2, which
# is also the two-tone intercept of the same cubic, given as the power
# A^2 / 100 ohm available from the 50 ohm source, as in the tran bench's fit.
proc ::echtr::phasor::intercept_dbm {fit} {
    ::echtr::iip3_dbm [::echtr::cabs [dict get $fit a1]] [::echtr::cabs [dict get $fit a3]]
}

# Levels whose third-order term passes max-term-pct of the linear one are
# beyond the cubic range, and are left out from the top, down to two, so
# that a stage which conducts on its peaks is read where its cubic holds.
# The levels kept must then follow one cubic and leave the intercept within
# max-shift-db when their own top level is left out.
proc ::echtr::phasor::check {levels settings} {
    set previous ""
    foreach level $levels {
        set phase [dict get $level phase_deg]
        if {$previous ne ""} {
            set step [expr {fmod(fmod($phase - $previous, 360.0) + 540.0, 360.0) - 180.0}]
            if {abs($step) > [dict get $settings max-phase-step]} {
                error [format "the gain's phase jumps by %.3g degrees at EMF %g V (above %g degrees)" \
                    $step [dict get $level emf] [dict get $settings max-phase-step]]
            }
        }
        set previous $phase
    }

    set used $levels
    while 1 {
        set fit [fit $used]
        set share [expr {100.0 * [dict get $fit term] / [dict get $fit linear]}]
        if {$share <= [dict get $settings max-term-pct]} {
            break
        }
        set beyond [format "the third-order term is %.3g %% of the linear one at EMF %g V, beyond the cubic range (%g %%)" \
            $share [dict get [lindex $used end] emf] [dict get $settings max-term-pct]]
        if {[llength $used] <= 2} {
            error "$beyond, and no two levels are left inside it"
        }
        puts stderr "phasor.tcl: note: $beyond, so that level is left out"
        set used [lrange $used 0 end-1]
    }

    # The noise is floored at 1e-9 of the output, far below any simulation's.
    set term [dict get $fit term]
    set noise [tcl::mathfunc::max {*}[lmap level $used {dict get $level noise}]]
    set noise [expr {max($noise, 1e-9 * [::echtr::cabs [dict get [lindex $used end] output]])}]
    set ratio [expr {$term / $noise}]
    if {!($ratio >= [dict get $settings min-term-noise])} {
        error [format "the third-order term, %.3g V at the highest level fitted, is %.3g times the noise of %.3g V (at least %g needed)" \
            $term $ratio $noise [dict get $settings min-term-noise]]
    }
    set misfit [expr {100.0 * [dict get $fit residual] / $term}]
    if {$misfit > [dict get $settings max-misfit-pct]} {
        error [format "the cubic misses the levels by %.3g %% of its third-order term (above %g %%)" \
            $misfit [dict get $settings max-misfit-pct]]
    }
    set iip3 [intercept_dbm $fit]

    dict set fit iip3_dbm $iip3
    dict set fit term_to_noise $ratio
    dict set fit misfit_pct $misfit
    dict set fit term_pct $share
    dict set fit levels_used [llength $used]
    if {[llength $used] < 3} {
        puts stderr "phasor.tcl: note: two levels leave none to test the cubic range by"
        return $fit
    }
    set shift [expr {[intercept_dbm [fit [lrange $used 0 end-1]]] - $iip3}]
    if {abs($shift) > [dict get $settings max-shift-db]} {
        error [format "leaving out the highest level fitted moves the intercept by %.3g dB (above %g dB), so that level is beyond the cubic range" \
            $shift [dict get $settings max-shift-db]]
    }
    dict set fit shift_db $shift
    return $fit
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::phasor::figure {name value} {
    variable figures
    lappend figures $name $value
}

proc ::echtr::phasor::run {arguments} {
    variable options
    set settings [::echtr::parse_flags $options $arguments]
    dict for {name value} $settings {
        if {$name ni {prefix levels}} {
            dict set settings $name [::echtr::parse_number $value --$name]
        }
    }
    set wanted [dict get $settings levels]
    if {$wanted ne "" && !([string is integer -strict $wanted] && $wanted >= 2)} {
        error "--levels must be a whole number of at least 2, got \"$wanted\""
    }
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set to a folder"
    }

    set levels [levels $::env(SIGNOFF_DIR) [dict get $settings prefix] \
        [dict get $settings freq] [dict get $settings periods] $wanted]
    set fit [check $levels $settings]

    figure iip3_lowgain_dbm [dict get $fit iip3_dbm]
    figure a1_db            [expr {20.0 * log10([::echtr::cabs [dict get $fit a1]])}]
    figure a1_phase_deg     [cangle [dict get $fit a1]]
    figure a3_phase_deg     [cangle [cdiv [dict get $fit a3] [dict get $fit a1]]]
    figure term_pct         [dict get $fit term_pct]
    figure misfit_pct       [dict get $fit misfit_pct]
    figure term_to_noise    [dict get $fit term_to_noise]
    if {[dict exists $fit shift_db]} {
        figure shift_db [dict get $fit shift_db]
    }
    figure levels_fitted [dict get $fit levels_used]
    set index 0
    foreach level $levels {
        incr index
        figure gain_db_$index   [dict get $level gain_db]
        figure phase_deg_$index [dict get $level phase_deg]
    }
}

# Figures are printed only once the whole fit has held, so a fit that
# cannot be made leaves no figure for the row to read.
proc ::echtr::phasor::main {arguments} {
    variable figures
    if {[catch {run $arguments} message]} {
        puts stderr "phasor.tcl: no fit: $message"
        return 1
    }
    ::echtr::print_figures $figures
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::phasor::main $argv]
}
