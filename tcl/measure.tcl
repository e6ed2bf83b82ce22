#------------------------------------------------------------------------------
# measure.tcl    Measurement procedures for the ECHTR benches
#------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::echtr {
    variable boltzmann      1.380649e-23
    variable t_reference    290.0
    variable kelvin_offset  273.15
    variable r_reference    50.0

    # Decimal numbers only, so nan, inf and hex never get through
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

#------------------------------------------------------------------------------
# Data files
#------------------------------------------------------------------------------

proc ::echtr::parse_number {text where} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$where: \"$text\" is not a number"
    }
    set value [expr {double($text)}]
    if {!(abs($value) < Inf)} {
        error "$where: \"$text\" is out of range"
    }
    return $value
}

# Options given as --name value pairs over a dict of defaults.
proc ::echtr::parse_flags {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options must come in pairs: $arguments"
    }
    set chosen $defaults
    foreach {flag value} $arguments {
        set name [string range $flag 2 end]
        if {![string match --* $flag] || ![dict exists $defaults $name]} {
            error "unknown option $flag (known: [lmap key [dict keys $defaults] {format --%s $key}])"
        }
        dict set chosen $name $value
    }
    return $chosen
}

# Data files named PREFIX<EMF>.dat in a folder, as {emf path} pairs sorted by
# EMF.
proc ::echtr::level_files {folder prefix least} {
    set found {}
    foreach path [glob -nocomplain -directory $folder $prefix*.dat] {
        set emf_text [string range [file rootname [file tail $path]] [string length $prefix] end]
        set emf [parse_number $emf_text "EMF in [file tail $path]"]
        if {!($emf > 0)} {
            error "EMF $emf_text in [file tail $path] must be positive"
        }
        lappend found [list $emf $path]
    }
    set found [lsort -real -index 0 $found]
    if {[llength $found] < $least} {
        error "at least $least levels are needed, found [llength $found] $prefix<EMF>.dat"
    }
    if {[llength [lsort -unique -real [lmap level $found {lindex $level 0}]]] != [llength $found]} {
        error "two files hold the same EMF: [lmap level $found {file tail [lindex $level 1]}]"
    }
    return $found
}

proc ::echtr::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::echtr::read_table {path} {
    variable number_pattern
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set names {}
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # header
        if {[llength $names] == 0} {
            foreach field $fields {
                if {[regexp $number_pattern $field]} {
                    error "$path:$line_number: header line of column names missing"
                }
            }
            set names $fields
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "$path:$line_number: [llength $fields] values where the header has [llength $names] columns"
        }
        set row {}
        foreach field $fields {
            lappend row [parse_number $field $path:$line_number]
        }
        lappend rows $row
    }

    if {[llength $names] == 0} {
        error "$path: empty file"
    }
    if {[llength $rows] == 0} {
        error "$path: no data rows"
    }
    return [list $names $rows]
}

proc ::echtr::column_positions {table name} {
    lassign $table names
    set positions [lsearch -all -exact -nocase $names $name]
    if {[llength $positions] == 0} {
        error "column $name missing (columns: $names)"
    }
    return $positions
}

proc ::echtr::column {table name} {
    set positions [column_positions $table $name]
    if {[llength $positions] != 1} {
        error "column $name appears [llength $positions] times where one real column is expected"
    }
    set position [lindex $positions 0]
    set values {}
    foreach row [lindex $table 1] {
        lappend values [lindex $row $position]
    }
    return $values
}

# A complex vector is written as two adjacent columns of the same name,
# real part first.
proc ::echtr::complex_column {table name} {
    set positions [column_positions $table $name]
    lassign $positions real imaginary
    if {[llength $positions] != 2 || $imaginary != $real + 1} {
        error "column $name is not one complex vector (found at columns $positions)"
    }
    set values {}
    foreach row [lindex $table 1] {
        lappend values [lrange $row $real $imaginary]
    }
    return $values
}

#------------------------------------------------------------------------------
# Complex arithmetic on {re im} pairs
#------------------------------------------------------------------------------

proc ::echtr::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc ::echtr::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc ::echtr::cconj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc ::echtr::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

#------------------------------------------------------------------------------
# Sampled waveforms
#------------------------------------------------------------------------------

proc ::echtr::check_ascending {values label} {
    if {[llength $values] == 0} {
        error "$label has no samples"
    }
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value < $previous} {
            error "$label is not in ascending order ($value after $previous)"
        }
        set previous $value
    }
}

proc ::echtr::interpolate {xs ys x} {
    if {[llength $xs] != [llength $ys]} {
        error "interpolate: [llength $xs] abscissae and [llength $ys] values"
    }
    check_ascending $xs abscissa
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$x < $first || $x > $last} {
        error "$x lies outside the data ($first to $last)"
    }

    set index 0
    foreach x1 $xs {
        if {$x1 >= $x} {
            break
        }
        incr index
    }
    set x1 [lindex $xs $index]
    set y1 [lindex $ys $index]
    if {$x1 == $x} {
        return $y1
    }
    set x0 [lindex $xs $index-1]
    set y0 [lindex $ys $index-1]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}
}

proc ::echtr::check_window {times start end} {
    check_ascending $times time
    set first [lindex $times 0]
    set last [lindex $times end]
    if {!($start < $end)} {
        error "window $start to $end is empty"
    }
    if {$start < $first || $end > $last} {
        error "window $start to $end lies outside the data ($first to $last)"
    }
}

# Samples strictly inside the window, with both edges interpolated.
proc ::echtr::window_points {times values start end} {
    check_window $times $start $end
    set window_times [list $start]
    set window_values [list [interpolate $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $end} {
            lappend window_times $time
            lappend window_values $value
        }
    }
    lappend window_times $end
    lappend window_values [interpolate $times $values $end]
    list $window_times $window_values
}

proc ::echtr::trapezoid {xs ys} {
    set sum 0.0
    set x0 [lindex $xs 0]
    set y0 [lindex $ys 0]
    foreach x1 [lrange $xs 1 end] y1 [lrange $ys 1 end] {
        set sum [expr {$sum + 0.5 * ($x1 - $x0) * ($y0 + $y1)}]
        set x0 $x1
        set y0 $y1
    }
    return $sum
}

proc ::echtr::mean_over {times values start end} {
    lassign [window_points $times $values $start $end] window_times window_values
    expr {[trapezoid $window_times $window_values] / ($end - $start)}
}

# Whole periods that fit in the window, kept at its end where the circuit has
# settled longest.
proc ::echtr::whole_periods {start end freq} {
    if {!($freq > 0)} {
        error "frequency $freq must be positive"
    }
    set count [expr {int(floor(($end - $start) * $freq + 1e-6))}]
    if {$count < 1} {
        error "window $start to $end holds no whole period at $freq Hz"
    }
    list [expr {$end - $count / $freq}] $end $count
}

# Fits a constant, a linear drift and the first harmonics to the samples of
# whole periods at the end of the window, and returns the fundamental's
# amplitude. The fit is exact for any sampling of such a signal, where a
# trapezoid sum of the products reads up to 0.008 dB off on uneven steps.
proc ::echtr::amplitude {times values freq start end {harmonics 5}} {
    check_window $times $start $end
    if {[llength $times] != [llength $values]} {
        error "amplitude: [llength $times] times and [llength $values] values"
    }
    lassign [whole_periods $start $end $freq] start end
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set middle [expr {0.5 * ($start + $end)}]
    set half_span [expr {0.5 * ($end - $start)}]
    set unknowns [expr {2 * $harmonics + 2}]

    # Each sample is weighted by the time it stands for. Unweighted, the
    # simulator's clusters of short steps pulled the fit towards what lies
    # beyond the fifth harmonic, 0.04 dB at reltol 1e-5.
    set inside_times {}
    set inside_values {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            lappend inside_times $time
            lappend inside_values $value
        }
    }
    set count [llength $inside_times]
    set weights {}
    for {set index 0} {$index < $count} {incr index} {
        set before [lindex $inside_times [expr {max(0, $index - 1)}]]
        set after [lindex $inside_times [expr {min($count - 1, $index + 1)}]]
        lappend weights [expr {0.5 * ($after - $before)}]
    }

    set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set right [lrepeat $unknowns 0.0]
    foreach time $inside_times value $inside_values weight $weights {
        set phase [expr {$omega * ($time - $start)}]
        set basis [list 1.0 [expr {($time - $middle) / $half_span}]]
        for {set k 1} {$k <= $harmonics} {incr k} {
            lappend basis [expr {cos($k * $phase)}] [expr {sin($k * $phase)}]
        }
        for {set row 0} {$row < $unknowns} {incr row} {
            set weighted [expr {$weight * [lindex $basis $row]}]
            lset right $row [expr {[lindex $right $row] + $weighted * $value}]
            for {set column $row} {$column < $unknowns} {incr column} {
                lset normal $row $column \
                    [expr {[lindex $normal $row $column] + $weighted * [lindex $basis $column]}]
            }
        }
    }

    # Four samples for each unknown keep the fit far from interpolation.
    if {$count < 4 * $unknowns} {
        error "window $start to $end holds $count samples, too few for $harmonics harmonics"
    }
    for {set row 1} {$row < $unknowns} {incr row} {
        for {set column 0} {$column < $row} {incr column} {
            lset normal $row $column [lindex $normal $column $row]
        }
    }
    set coefficients [solve_linear $normal $right]
    expr {hypot([lindex $coefficients 2], [lindex $coefficients 3])}
}

# Gaussian elimination with partial pivoting.
proc ::echtr::solve_linear {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set pivot 0} {$pivot < $size} {incr pivot} {
        set best $pivot
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $pivot]) > abs([lindex $matrix $best $pivot])} {
                set best $row
            }
        }
        if {!(abs([lindex $matrix $best $pivot]) > 1e-12 * $scale)} {
            error "singular system: the samples cannot separate the harmonics"
        }
        if {$best != $pivot} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $best]
            lset matrix $best $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $best]
            lset right $best $swap
        }
        set diagonal [lindex $matrix $pivot $pivot]
        for {set row [expr {$pivot + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $pivot] / $diagonal}]
            if {$factor == 0} {
                continue
            }
            for {set column $pivot} {$column < $size} {incr column} {
                lset matrix $row $column \
                    [expr {[lindex $matrix $row $column] - $factor * [lindex $matrix $pivot $column]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $pivot]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

proc ::echtr::settle_time {times values final tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] == 0} {
        error "settle_time: [llength $times] times and [llength $values] values"
    }
    set band [expr {$tolerance * abs($final)}]
    set settled [lindex $times 0]
    foreach time $times value $values {
        if {abs($value - $final) > $band} {
            set settled $time
        }
    }
    return $settled
}

#------------------------------------------------------------------------------
# Gain convention
#------------------------------------------------------------------------------

# The amplifier's input amplitude is half the source EMF, as into a matched
# 50 ohm input.
proc ::echtr::source_amplitude {emf} {
    if {!($emf > 0)} {
        error "source EMF $emf must be positive"
    }
    expr {$emf / 2.0}
}

proc ::echtr::gain_db {vdiff emf} {
    if {!($vdiff > 0)} {
        error "output amplitude $vdiff must be positive"
    }
    expr {20.0 * log10($vdiff / [source_amplitude $emf])}
}

#------------------------------------------------------------------------------
# Stability
#------------------------------------------------------------------------------

proc ::echtr::stability_mu {s11 s12 s21 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set numerator [expr {1.0 - [cabs $s11] ** 2}]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [cconj $s11]]]] + [cabs [cmul $s12 $s21]]}]
    if {$denominator == 0} {
        error "mu is undefined for S22 = Delta conj(S11) and S12 S21 = 0"
    }
    expr {$numerator / $denominator}
}

# Least mu over the sweep and its frequency, the first one on a tie.
proc ::echtr::mu_min {freqs s11s s12s s21s s22s} {
    if {[llength $freqs] == 0} {
        error "mu_min: no frequencies"
    }
    set least ""
    set least_freq ""
    foreach freq $freqs s11 $s11s s12 $s12s s21 $s21s s22 $s22s {
        set mu [stability_mu $s11 $s12 $s21 $s22]
        if {$least eq "" || $mu < $least} {
            set least $mu
            set least_freq $freq
        }
    }
    list $least $least_freq
}

# Least mu inside a band of the sweep, both ends included.
proc ::echtr::mu_band_min {freqs s11s s12s s21s s22s low high} {
    if {!($low < $high)} {
        error "band $low to $high Hz is empty"
    }
    set columns {{} {} {} {} {}}
    foreach freq $freqs s11 $s11s s12 $s12s s21 $s21s s22 $s22s {
        if {$freq >= $low && $freq <= $high} {
            set index 0
            foreach value [list $freq $s11 $s12 $s21 $s22] {
                lset columns $index [concat [lindex $columns $index] [list $value]]
                incr index
            }
        }
    }
    if {[llength [lindex $columns 0]] == 0} {
        error "no frequency of the sweep lies in the band $low to $high Hz"
    }
    mu_min {*}$columns
}

# Overshoot of a step response beyond its final value, in percent of the
# step. The initial value is the mean before the step and the final value
# the mean over the last tenth of the time after it, which must be flat
# within the tolerance of the step.
proc ::echtr::step_overshoot {times values step_time {tolerance 0.02}} {
    if {[llength $times] != [llength $values]} {
        error "step_overshoot: [llength $times] times and [llength $values] values"
    }
    check_ascending $times time
    set first [lindex $times 0]
    set last [lindex $times end]
    if {!($step_time > $first && $step_time < $last)} {
        error "step at $step_time lies outside the data ($first to $last)"
    }
    set initial [mean_over $times $values $first $step_time]
    set final_start [expr {$last - 0.1 * ($last - $step_time)}]
    set final [mean_over $times $values $final_start $last]
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "the response does not move"
    }
    set sign [expr {$step > 0 ? 1.0 : -1.0}]

    set beyond 0.0
    set drift 0.0
    foreach time $times value $values {
        if {$time >= $step_time} {
            set beyond [expr {max($beyond, $sign * ($value - $final))}]
        }
        if {$time >= $final_start} {
            set drift [expr {max($drift, abs($value - $final))}]
        }
    }
    if {$drift > $tolerance * abs($step)} {
        error [format "the response still moves by %.3g %% of its step at the end of the run" \
            [expr {100.0 * $drift / abs($step)}]]
    }
    dict create initial $initial final $final step $step \
        overshoot_pct [expr {100.0 * $beyond / abs($step)}]
}

# Unity-gain frequency and phase margin of a loop gain given as {re im}
# pairs, positive at the lowest frequency for negative feedback. The first
# fall through unity counts, found in dB against log frequency.
proc ::echtr::loop_margin {freqs loop} {
    if {[llength $freqs] != [llength $loop] || [llength $freqs] < 2} {
        error "loop_margin: [llength $freqs] frequencies and [llength $loop] values"
    }
    check_ascending $freqs frequency
    if {!([lindex $freqs 0] > 0)} {
        error "frequencies must be positive"
    }
    set degrees [expr {180.0 / acos(-1.0)}]

    set magnitudes_db {}
    set phases {}
    set previous ""
    foreach value $loop {
        lassign $value re im
        set magnitude [cabs $value]
        if {!($magnitude > 0)} {
            error "loop gain of zero"
        }
        lappend magnitudes_db [expr {20.0 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * $degrees}]
        if {$previous ne ""} {
            set phase [expr {$previous + fmod(fmod($phase - $previous, 360.0) + 540.0, 360.0) - 180.0}]
        }
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes_db 0] <= 0} {
        error "loop gain is under 1 at the lowest frequency"
    }
    if {abs([lindex $phases 0]) >= 90} {
        error [format "loop gain has a phase of %.1f degrees at the lowest frequency, so the feedback is not negative" \
            [lindex $phases 0]]
    }

    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set db1 [lindex $magnitudes_db $index]
        if {$db1 <= 0} {
            set db0 [lindex $magnitudes_db $index-1]
            set x0 [expr {log10([lindex $freqs $index-1])}]
            set x1 [expr {log10([lindex $freqs $index])}]
            set fraction [expr {$db0 / ($db0 - $db1)}]
            set ugf [expr {10 ** ($x0 + $fraction * ($x1 - $x0))}]
            set phase [expr {[lindex $phases $index-1] + $fraction * ([lindex $phases $index] - [lindex $phases $index-1])}]
            return [dict create ugf $ugf pm [expr {180.0 + $phase}] dc_db [lindex $magnitudes_db 0]]
        }
    }
    error "loop gain never falls under 1 in the sweep"
}

#------------------------------------------------------------------------------
# Noise figure
#------------------------------------------------------------------------------

# The density is referred to the source EMF and holds the source resistor's
# own noise at the corner's temperature, which is taken out before the
# figure is referred to 290 K.
proc ::echtr::noise_figure {density temp_c rsrc} {
    variable boltzmann
    variable t_reference
    variable kelvin_offset
    if {![string is double -strict $temp_c]} {
        error "temperature \"$temp_c\" is not a number"
    }
    if {!($rsrc > 0)} {
        error "source resistance $rsrc must be positive"
    }
    set t_corner [expr {$temp_c + $kelvin_offset}]
    if {!($t_corner > 0)} {
        error "temperature $temp_c C is below absolute zero"
    }
    set psd [expr {$density ** 2}]
    set factor [expr {1.0 + ($psd - 4.0*$boltzmann*$t_corner*$rsrc) / (4.0*$boltzmann*$t_reference*$rsrc)}]
    if {!($factor > 0)} {
        error "noise density $density V/rtHz is below the source's own noise at $temp_c C"
    }
    expr {10.0 * log10($factor)}
}

#------------------------------------------------------------------------------
# Third-order fit
#------------------------------------------------------------------------------

# Fits y = a1 x + (3/4) a3 x^3. The levels are scaled to the largest before
# the normal equations are formed to keep them well conditioned.
proc ::echtr::cubic_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "cubic_fit: [llength $xs] levels and [llength $ys] outputs"
    }
    set distinct [lsort -unique -real [lmap x $xs {expr {abs($x)}}]]
    if {[llength $distinct] < 3 || [lindex $distinct 0] == 0} {
        error "cubic_fit needs at least 3 distinct non-zero levels, got [llength $xs]"
    }
    set scale [lindex $distinct end]

    foreach sum {s2 s4 s6 s1y s3y syy} {
        set $sum 0.0
    }
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set s2  [expr {$s2 + $u**2}]
        set s4  [expr {$s4 + $u**4}]
        set s6  [expr {$s6 + $u**6}]
        set s1y [expr {$s1y + $u*$y}]
        set s3y [expr {$s3y + $u**3*$y}]
        set syy [expr {$syy + $y*$y}]
    }
    set determinant [expr {$s2*$s6 - $s4*$s4}]
    set b1 [expr {($s1y*$s6 - $s3y*$s4) / $determinant}]
    set b3 [expr {($s2*$s3y - $s4*$s1y) / $determinant}]
    set a1 [expr {$b1 / $scale}]
    set a3 [expr {4.0 / 3.0 * $b3 / $scale**3}]

    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {$residual + ($y - $a1*$x - 0.75*$a3*$x**3)**2}]
    }
    set error_pct [expr {$syy > 0 ? 100.0 * sqrt($residual / $syy) : 0.0}]
    dict create a1 $a1 a3 $a3 error_pct $error_pct
}

# Single-tone levels of a tran run from its files tran_<EMF>.dat, each a
# dict of emf, input and output amplitudes and gain, sorted by EMF. The
# fundamental is read over the last whole periods of each file.
proc ::echtr::single_tone_levels {folder freq periods} {
    if {$periods < 1 || $periods != int($periods)} {
        error "--periods must be a whole number of at least 1, got $periods"
    }

    set found [level_files $folder tran_ 3]

    # fundamental at each level
    set levels {}
    foreach level $found {
        lassign $level emf path
        set table [read_table $path]
        set times [column $table time]
        set vd [column $table vd]
        set end [lindex $times end]
        set start [expr {$end - $periods / $freq}]
        set output [amplitude $times $vd $freq $start $end]
        lappend levels [dict create emf $emf input [source_amplitude $emf] \
            output $output gain_db [gain_db $output $emf]]
    }
    return $levels
}

# Fits y = a1 x + (3/4) a3 x^3 + (5/8) a5 x^5, the fundamental of a
# fifth-order stage. The fifth-order term takes up the compression of the
# top levels, which a bare cubic folds into a3 and so reads the intercept
# high (1.9 dB at ss_1v62_m40 against the two-tone record).
proc ::echtr::quintic_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "quintic_fit: [llength $xs] levels and [llength $ys] outputs"
    }
    set distinct [lsort -unique -real [lmap x $xs {expr {abs($x)}}]]
    if {[llength $distinct] < 4 || [lindex $distinct 0] == 0} {
        error "quintic_fit needs at least 4 distinct non-zero levels, got [llength $xs]"
    }
    set scale [lindex $distinct end]

    set normal [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    set syy 0.0
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set basis [list $u [expr {$u**3}] [expr {$u**5}]]
        for {set row 0} {$row < 3} {incr row} {
            lset right $row [expr {[lindex $right $row] + [lindex $basis $row] * $y}]
            for {set column 0} {$column < 3} {incr column} {
                lset normal $row $column [expr {[lindex $normal $row $column] \
                    + [lindex $basis $row] * [lindex $basis $column]}]
            }
        }
        set syy [expr {$syy + $y*$y}]
    }
    lassign [solve_linear $normal $right] b1 b3 b5
    set a1 [expr {$b1 / $scale}]
    set a3 [expr {4.0 / 3.0 * $b3 / $scale**3}]
    set a5 [expr {8.0 / 5.0 * $b5 / $scale**5}]

    set residual 0.0
    foreach x $xs y $ys {
        set residual [expr {$residual + ($y - $a1*$x - 0.75*$a3*$x**3 - 0.625*$a5*$x**5)**2}]
    }
    set error_pct [expr {$syy > 0 ? 100.0 * sqrt($residual / $syy) : 0.0}]
    dict create a1 $a1 a3 $a3 a5 $a5 error_pct $error_pct
}

# Third-order fit of single-tone levels, with a fifth-order term beside it.
# Levels whose gain lies more than max_drop_db under the lowest level's are
# left out, so a stage that compresses hard is still fitted on the levels
# where the series holds.
proc ::echtr::third_order_fit {levels max_error_pct {max_drop_db 1.0}} {
    if {[llength $levels] == 0} {
        error "no single-tone level to fit"
    }
    set lowest [lindex $levels 0]
    foreach level $levels {
        if {[dict get $level input] < [dict get $lowest input]} {
            set lowest $level
        }
    }
    set floor_db [expr {[dict get $lowest gain_db] - $max_drop_db}]

    set inputs {}
    set outputs {}
    foreach level $levels {
        if {[dict get $level gain_db] >= $floor_db} {
            lappend inputs [dict get $level input]
            lappend outputs [dict get $level output]
        }
    }
    if {[llength $inputs] < 4} {
        error [format "only %d of %d levels lie within %.3g dB of the lowest level's gain, and the fit needs 4" \
            [llength $inputs] [llength $levels] $max_drop_db]
    }

    set fit [quintic_fit $inputs $outputs]
    set error_pct [dict get $fit error_pct]
    if {$error_pct > $max_error_pct} {
        error [format "fifth-order fit misses the data by %.3g %% (above %.3g %%), a1 %.6g, a3 %.6g" \
            $error_pct $max_error_pct [dict get $fit a1] [dict get $fit a3]]
    }
    dict set fit levels_fitted [llength $inputs]
    return $fit
}

# Input amplitude where the cubic's third-order term meets the linear one,
# as power into 50 ohm.
proc ::echtr::iip3_dbm {a1 a3} {
    variable r_reference
    if {$a3 == 0} {
        error "a3 is zero, so there is no third-order intercept"
    }
    set amplitude [expr {sqrt(4.0 / 3.0 * abs($a1 / $a3))}]
    set power [expr {$amplitude**2 / (2.0 * $r_reference)}]
    if {!($power > 0)} {
        error "a1 is zero, so there is no third-order intercept"
    }
    expr {10.0 * log10($power / 1e-3)}
}

#------------------------------------------------------------------------------
# Two-tone intercept
#------------------------------------------------------------------------------

# Amplitude of each listed frequency in evenly sampled data. Every frequency
# must fit a whole number of cycles into the record, so the bins are
# orthogonal and no window is needed.
proc ::echtr::tone_amplitudes {times values freqs} {
    set count [llength $times]
    if {$count != [llength $values]} {
        error "tone_amplitudes: $count times and [llength $values] values"
    }
    if {$count < 16} {
        error "tone_amplitudes: $count samples are too few"
    }
    check_ascending $times time
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $step) > 1e-6 * $step} {
            error "samples are not evenly spaced: step $gap at sample $index, mean $step"
        }
    }

    # The record spans count steps, as it would run on into the next cycle.
    set span [expr {$count * $step}]
    set amplitudes {}
    foreach freq $freqs {
        set cycles [expr {$freq * $span}]
        if {!($freq > 0) || abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles)} {
            error "$freq Hz does not fit whole cycles into the record of $span s"
        }
        if {$freq >= 0.5 / $step} {
            error "$freq Hz lies above half the sample rate [expr {0.5 / $step}] Hz"
        }
        set omega [expr {2.0 * acos(-1.0) * $freq}]
        set start [lindex $times 0]
        set real 0.0
        set imaginary 0.0
        foreach time $times value $values {
            set phase [expr {$omega * ($time - $start)}]
            set real [expr {$real + $value * cos($phase)}]
            set imaginary [expr {$imaginary + $value * sin($phase)}]
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $count}]
    }
    return $amplitudes
}

# Intercept of two equal tones of the given input amplitude, from the two
# fundamentals and the third-order products below and above them, as power
# into 50 ohm. The worse side is returned.
proc ::echtr::two_tone_iip3_dbm {amplitude fund_low fund_high im3_low im3_high} {
    variable r_reference
    if {!($amplitude > 0)} {
        error "tone amplitude $amplitude must be positive"
    }
    set worst {}
    foreach fund [list $fund_low $fund_high] im3 [list $im3_low $im3_high] {
        if {!($fund > 0)} {
            error "fundamental amplitude $fund must be positive"
        }
        if {!($im3 > 0)} {
            error "third-order product $im3 must be positive"
        }
        set intercept [expr {$amplitude**2 * $fund / $im3}]
        set power [expr {10.0 * log10($intercept / (2.0 * $r_reference) / 1e-3)}]
        if {$worst eq "" || $power < $worst} {
            set worst $power
        }
    }
    return $worst
}

package provide echtr_measure 1.0
