#------------------------------------------------------------------------------
# band.tcl    Band-pass fit of the model's gain against frequency
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# The band is a second-order high-pass times a second-order low-pass, each
# with its own corner and Q, scaled to 0 dB at the reference frequency.
namespace eval ::echtr::band {
    variable reference    2.44e9
    variable names        {hp_freq hp_q lp_freq lp_q}
    variable digits       5
    variable least_points 16
    variable max_rms_db   3.0

    # Bounds of the search, as decades of frequency in Hz and of Q.
    variable bounds {
        hp_freq {7.0 11.0}
        hp_q    {-1.5 1.7}
        lp_freq {8.0 11.5}
        lp_q    {-1.5 1.7}
    }

    # Starting grid of the search, each value of one parameter against
    # every value of the others.
    variable grid {
        hp_freq {8.5 9.0 9.25 9.5}
        hp_q    {-1.0 -0.5 0.0 0.5 1.0}
        lp_freq {9.4 9.6 9.8 10.0}
        lp_q    {-0.5 0.0 0.5 1.0}
    }
    variable starts        3
    variable iterations    400
    variable polish_steps  40
}

#------------------------------------------------------------------------------
# Response
#------------------------------------------------------------------------------

# Power gain of the unscaled sections at one frequency, in dB.
proc ::echtr::band::raw_db {hp_freq hp_q lp_freq lp_q freq} {
    set x [expr {($freq / $hp_freq)**2}]
    set y [expr {($freq / $lp_freq)**2}]
    set high [expr {$x * $x / ((1.0 - $x)**2 + $x / ($hp_q * $hp_q))}]
    set low [expr {1.0 / ((1.0 - $y)**2 + $y / ($lp_q * $lp_q))}]
    expr {10.0 * log10($high * $low)}
}

proc ::echtr::band::check_params {params} {
    variable names
    foreach name $names {
        if {![dict exists $params $name]} {
            error "band parameters lack $name"
        }
        set value [dict get $params $name]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "band parameter $name = \"$value\" must be a positive number"
        }
    }
}

# Gain of the filter at freq, in dB relative to the reference frequency.
proc ::echtr::band::gain_db {params freq} {
    variable reference
    check_params $params
    if {![string is double -strict $freq] || !($freq > 0 && $freq < Inf)} {
        error "frequency \"$freq\" must be a positive number"
    }
    dict with params {}
    expr {[raw_db $hp_freq $hp_q $lp_freq $lp_q $freq]
          - [raw_db $hp_freq $hp_q $lp_freq $lp_q $reference]}
}

#------------------------------------------------------------------------------
# Sweep
#------------------------------------------------------------------------------

# Frequencies must rise strictly, every value must be a finite number, and
# the sweep must span the reference frequency with points either side.
proc ::echtr::band::check_sweep {frequencies gains_db} {
    variable reference
    variable least_points
    if {[llength $frequencies] != [llength $gains_db]} {
        error "the sweep has [llength $frequencies] frequencies and [llength $gains_db] gains"
    }
    if {[llength $frequencies] < $least_points} {
        error "the sweep has [llength $frequencies] points, at least $least_points are needed"
    }
    set previous 0.0
    foreach freq $frequencies gain $gains_db {
        set freq [::echtr::parse_number $freq "sweep frequency"]
        set gain [::echtr::parse_number $gain "sweep gain at $freq Hz"]
        if {!($freq > $previous)} {
            error "sweep frequencies must be positive and rise, got $freq Hz after $previous Hz"
        }
        set previous $freq
    }
    if {!([lindex $frequencies 0] < $reference && [lindex $frequencies end] > $reference)} {
        error "the sweep from [lindex $frequencies 0] to [lindex $frequencies end] Hz does not span $reference Hz"
    }
}

# Gain at the reference frequency, interpolated in log frequency.
proc ::echtr::band::reference_db {frequencies gains_db} {
    variable reference
    set logs [lmap freq $frequencies {expr {log10($freq)}}]
    ::echtr::interpolate $logs $gains_db [expr {log10($reference)}]
}

#------------------------------------------------------------------------------
# Fit
#------------------------------------------------------------------------------

# Errors of the filter in dB at each point, with the parameters as decades.
# A point outside the bounds has no residuals.
proc ::echtr::band::residuals {point logs targets} {
    variable bounds
    variable names
    variable reference
    foreach name $names value $point {
        lassign [dict get $bounds $name] low high
        if {$value < $low || $value > $high} {
            return {}
        }
    }
    lassign [lmap value $point {expr {10.0 ** $value}}] hp_freq hp_q lp_freq lp_q
    set offset [raw_db $hp_freq $hp_q $lp_freq $lp_q $reference]
    lmap log $logs target $targets {
        expr {[raw_db $hp_freq $hp_q $lp_freq $lp_q [expr {10.0 ** $log}]] - $offset - $target}
    }
}

# Sum of squared dB errors. A point outside the bounds costs Inf, so the
# simplex never leaves them.
proc ::echtr::band::cost {point logs targets} {
    set errors [residuals $point $logs $targets]
    if {[llength $errors] == 0} {
        return Inf
    }
    set sum 0.0
    foreach error $errors {
        set sum [expr {$sum + $error * $error}]
    }
    return $sum
}

# Levenberg-Marquardt steps from the simplex's best point, which leave the
# last digits of the fit to a method that converges fast near the minimum.
proc ::echtr::band::polish {point logs targets} {
    variable polish_steps
    set size [llength $point]
    set errors [residuals $point $logs $targets]
    set best [cost $point $logs $targets]
    set damping 1e-3
    for {set step 0} {$step < $polish_steps} {incr step} {
        # Jacobian by forward differences
        set columns {}
        for {set index 0} {$index < $size} {incr index} {
            set moved $point
            lset moved $index [expr {[lindex $point $index] + 1e-6}]
            set shifted [residuals $moved $logs $targets]
            if {[llength $shifted] == 0} {
                return $point
            }
            lappend columns [lmap after $shifted before $errors {expr {($after - $before) / 1e-6}}]
        }
        set normal {}
        set right {}
        for {set row 0} {$row < $size} {incr row} {
            set line {}
            for {set column 0} {$column < $size} {incr column} {
                set sum 0.0
                foreach a [lindex $columns $row] b [lindex $columns $column] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend line $sum
            }
            lappend normal $line
            set sum 0.0
            foreach a [lindex $columns $row] error $errors {
                set sum [expr {$sum - $a * $error}]
            }
            lappend right $sum
        }

        # damped step, the damping raised until the cost falls
        set taken 0
        while {$damping < 1e8} {
            set damped $normal
            for {set row 0} {$row < $size} {incr row} {
                lset damped $row $row [expr {[lindex $normal $row $row] * (1.0 + $damping)}]
            }
            if {[catch {::echtr::solve_linear $damped $right} delta]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial [lmap value $point change $delta {expr {$value + $change}}]
            set trial_cost [cost $trial $logs $targets]
            if {$trial_cost < $best} {
                set point $trial
                set best $trial_cost
                set errors [residuals $point $logs $targets]
                set damping [expr {max(1e-9, $damping / 10.0)}]
                set taken 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$taken} {
            break
        }
    }
    return $point
}

# Nelder-Mead simplex with a fixed count of iterations, so a rerun takes the
# same steps.
proc ::echtr::band::simplex {start logs targets} {
    variable iterations
    set size [llength $start]
    set points [list $start]
    for {set index 0} {$index < $size} {incr index} {
        set point $start
        lset point $index [expr {[lindex $point $index] + 0.1}]
        lappend points $point
    }
    set costs [lmap point $points {cost $point $logs $targets}]

    for {set step 0} {$step < $iterations} {incr step} {
        # order best to worst
        set order [lsort -real -indices $costs]
        set points [lmap index $order {lindex $points $index}]
        set costs [lmap index $order {lindex $costs $index}]
        set worst [lindex $points end]

        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap sum $centre value $point {expr {$sum + $value / $size}}]
        }
        set reflected [lmap middle $centre far $worst {expr {2.0 * $middle - $far}}]
        set reflected_cost [cost $reflected $logs $targets]

        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap middle $centre far $worst {expr {3.0 * $middle - 2.0 * $far}}]
            set expanded_cost [cost $expanded $logs $targets]
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded
                lset costs end $expanded_cost
            } else {
                lset points end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [lmap middle $centre far $worst {expr {0.5 * ($middle + $far)}}]
            set contracted_cost [cost $contracted $logs $targets]
            if {$contracted_cost < [lindex $costs end]} {
                lset points end $contracted
                lset costs end $contracted_cost
            } else {
                # shrink towards the best point
                set best [lindex $points 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set point [lmap low $best value [lindex $points $index] {
                        expr {0.5 * ($low + $value)}
                    }]
                    lset points $index $point
                    lset costs $index [cost $point $logs $targets]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $costs] 0]
    list [lindex $points $best] [lindex $costs $best]
}

# Every point of the grid, as decades in the order of names.
proc ::echtr::band::grid_points {} {
    variable grid
    variable names
    set points {{}}
    foreach name $names {
        set grown {}
        foreach point $points {
            foreach value [dict get $grid $name] {
                lappend grown [concat $point $value]
            }
        }
        set points $grown
    }
    return $points
}

# Fits the filter to a sweep of gain in dB against frequency in Hz, taken
# relative to its own gain at the reference frequency. Returns the filter's
# parameters and the RMS error of the fit in dB.
proc ::echtr::band::fit {frequencies gains_db} {
    variable names
    variable bounds
    variable starts
    variable max_rms_db
    check_sweep $frequencies $gains_db
    set level [reference_db $frequencies $gains_db]
    set logs [lmap freq $frequencies {expr {log10($freq)}}]
    set targets [lmap gain $gains_db {expr {$gain - $level}}]

    # grid, then the simplex from its best points
    set scored [lmap point [grid_points] {list [cost $point $logs $targets] $point}]
    set scored [lsort -real -index 0 $scored]
    set best {}
    set best_cost Inf
    foreach entry [lrange $scored 0 [expr {$starts - 1}]] {
        lassign [simplex [lindex $entry 1] $logs $targets] point
        set point [polish $point $logs $targets]
        set point_cost [cost $point $logs $targets]
        if {$point_cost < $best_cost} {
            set best $point
            set best_cost $point_cost
        }
    }

    if {!($best_cost < Inf)} {
        error "no band-pass within the bounds fits the sweep"
    }
    set rms [expr {sqrt($best_cost / [llength $logs])}]
    if {$rms > $max_rms_db} {
        error [format "the band-pass misses the sweep by %.3g dB RMS, above %g dB" $rms $max_rms_db]
    }
    foreach name $names value $best {
        lassign [dict get $bounds $name] low high
        if {$value - $low < 1e-3 || $high - $value < 1e-3} {
            error [format "the fit of %s ends at its bound of %.4g, so the sweep is not a band-pass" \
                $name [expr {10.0 ** $value}]]
        }
    }
    set params [dict create]
    foreach name $names value $best {
        dict set params $name [expr {10.0 ** $value}]
    }
    dict set params rms_db $rms
    return $params
}

#------------------------------------------------------------------------------
# Parameter files
#------------------------------------------------------------------------------

proc ::echtr::band::svh_name {prefix name} {
    return ${prefix}_[string toupper $name]
}

# Lines of a SystemVerilog include, rounded to fixed significant digits so
# that a rerun writes the same text.
proc ::echtr::band::svh_lines {prefix params} {
    variable names
    variable digits
    if {![regexp {^[A-Z][A-Z0-9_]*$} $prefix]} {
        error "prefix \"$prefix\" must be upper-case letters, digits and _"
    }
    check_params $params
    set width [tcl::mathfunc::max {*}[lmap name $names {string length [svh_name $prefix $name]}]]
    lmap name $names {
        format "localparam real %-*s = %.*e;" $width [svh_name $prefix $name] \
            [expr {$digits - 1}] [dict get $params $name]
    }
}

# Band parameters read back from an include that svh_lines wrote.
proc ::echtr::band::read_svh {path prefix} {
    variable names
    set text [::echtr::read_text $path]
    set params [dict create]
    foreach name $names {
        set full [svh_name $prefix $name]
        set found [regexp -all -inline -line "^\\s*localparam\\s+real\\s+$full\\s*=\\s*(\\S+?)\\s*;\\s*$" $text]
        if {[llength $found] != 2} {
            error "$path holds [expr {[llength $found] / 2}] well-formed lines of $full, where one is expected"
        }
        set value [::echtr::parse_number [lindex $found 1] "$full in $path"]
        if {!($value > 0)} {
            error "$full in $path must be positive, got $value"
        }
        dict set params $name $value
    }
    # Any other mention of the names is a garbled line.
    foreach line [split $text \n] {
        if {[regexp "\\m${prefix}_(HP|LP)_" $line]
            && ![regexp "^\\s*localparam\\s+real\\s+${prefix}_\\w+\\s*=\\s*\\S+?\\s*;\\s*$" $line]} {
            error "$path: garbled line \"[string trim $line]\""
        }
    }
    return $params
}

package provide echtr_band 1.0
