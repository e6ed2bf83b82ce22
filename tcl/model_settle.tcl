#------------------------------------------------------------------------------
# model_settle.tcl    ECHTR model settling fit against the transistors
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model_bench.tcl]
source [file join $here post.tcl]
source [file join $here post_mode.tcl]
unset here

namespace eval ::echtr::settle {
    variable options {
        ramp-end      10e-6
        enable-at     12e-6
        rise-at       0.2e-6
        fall-at       1.4e-6
        span          0.1e-6
        tolerance     0.02
        tone-dbm      -30
        include       ""
    }

    variable parameter_file  echtr_settle.svh
    variable carrier         2.44e9
    variable edges           {en_rise lowgain_rise lowgain_fall}
    variable taus            {en_rise TAU_EN_RISE lowgain_rise TAU_LOWGAIN_RISE lowgain_fall TAU_LOWGAIN_FALL}

    # Edge times of the model's run. Each state is held long enough for the
    # slowest transistor figure of 0.37 us to settle many times over.
    variable schedule {
        en_rise       0.2e-6
        lowgain_rise  1.2e-6
        lowgain_fall  1.5e-6
        en_fall       2.5e-6
        stop          2.8e-6
    }
    variable every           2
}

#------------------------------------------------------------------------------
# Output amplitude
#------------------------------------------------------------------------------

# Fundamental amplitude over windows of one carrier period, stepped by half
# a period, as {times amplitudes} with each window's centre as its time. A
# constant and the third harmonic are fitted beside the fundamental.
proc ::echtr::settle::amplitude_track {times values freq} {
    if {[llength $times] != [llength $values]} {
        error "amplitude_track: [llength $times] times and [llength $values] values"
    }
    ::echtr::check_ascending $times time
    if {!($freq > 0)} {
        error "frequency $freq must be positive"
    }
    set period [expr {1.0 / $freq}]
    set omega [expr {2.0 * acos(-1.0) * $freq}]
    set first [lindex $times 0]
    set last [lindex $times end]
    set count [llength $times]
    if {$last - $first < 4.0 * $period} {
        error "the record of [expr {$last - $first}] s holds under four periods"
    }
    set step [expr {($last - $first) / ($count - 1)}]
    if {$step > $period / 8.0} {
        error "samples every $step s are too sparse for $freq Hz"
    }

    set centres {}
    set amplitudes {}
    set start_index 0
    for {set start $first} {$start + $period <= $last} {set start [expr {$start + 0.5 * $period}]} {
        while {[lindex $times $start_index] < $start} {
            incr start_index
        }
        set end [expr {$start + $period}]
        set normal [lrepeat 5 [lrepeat 5 0.0]]
        set right [lrepeat 5 0.0]
        for {set index $start_index} {$index < $count && [lindex $times $index] < $end} {incr index} {
            set phase [expr {$omega * [lindex $times $index]}]
            set basis [list 1.0 [expr {cos($phase)}] [expr {sin($phase)}] \
                [expr {cos(3.0 * $phase)}] [expr {sin(3.0 * $phase)}]]
            set value [lindex $values $index]
            for {set row 0} {$row < 5} {incr row} {
                set scaled [lindex $basis $row]
                lset right $row [expr {[lindex $right $row] + $scaled * $value}]
                for {set column $row} {$column < 5} {incr column} {
                    lset normal $row $column \
                        [expr {[lindex $normal $row $column] + $scaled * [lindex $basis $column]}]
                }
            }
        }
        for {set row 1} {$row < 5} {incr row} {
            for {set column 0} {$column < $row} {incr column} {
                lset normal $row $column [lindex $normal $column $row]
            }
        }
        lassign [::echtr::solve_linear $normal $right] constant cosine sine
        lappend centres [expr {$start + 0.5 * $period}]
        lappend amplitudes [expr {hypot($cosine, $sine)}]
    }
    list $centres $amplitudes
}

# Settling of the amplitude after each edge, into tolerance of the step
# between the state before it and the state it leads to. Each state's
# amplitude is its mean over the span before the next edge.
proc ::echtr::settle::edge_settles {times values freq schedule tolerance span} {
    lassign [amplitude_track $times $values $freq] centres amplitudes
    set order {en_rise lowgain_rise lowgain_fall en_fall stop}
    foreach name $order {
        if {![dict exists $schedule $name]} {
            error "the schedule lacks $name"
        }
    }

    # The last state ends with the last window.
    set states {}
    set ends {}
    set previous [lindex $centres 0]
    foreach name $order {
        set end [expr {min([dict get $schedule $name], [lindex $centres end])}]
        if {$end - $span < $previous} {
            error "the state ending at $end s is shorter than the span of $span s"
        }
        lappend states [::echtr::mean_over $centres $amplitudes [expr {$end - $span}] $end]
        lappend ends $end
        set previous $end
    }
    set settles {}
    foreach name [lrange $order 0 end-1] end [lrange $ends 1 end] \
            before [lrange $states 0 end-1] after [lrange $states 1 end] {
        dict set settles $name [::echtr::mode::step_settle $centres $amplitudes \
            [dict get $schedule $name] $end $before $after \
            $tolerance $span "the model's amplitude after $name"]
    }
    return $settles
}

#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

# Writes the time constants, rounded so that a rerun writes the same text.
# Returns the rounded values by edge.
proc ::echtr::settle::write_settle {path corner taus_by_edge} {
    variable taus
    set lines [list [::echtr::model::corner_line SETTLE_CORNER $corner]]
    set rounded {}
    foreach {edge name} $taus {
        set value [dict get $taus_by_edge $edge]
        if {!($value > 0)} {
            error "the time constant of $edge must be positive, got $value"
        }
        set text [::echtr::model::rounded $value $name]
        lappend lines "localparam real $name = $text;"
        dict set rounded $edge [expr {double($text)}]
    }
    ::echtr::model::write_parameters $path "ECHTR model settling at $corner" \
        "Generated by tcl/model_settle.tcl from the transistors' settling figures." $lines
    return $rounded
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

proc ::echtr::settle::plusargs {amplitude} {
    variable schedule
    variable every
    variable carrier
    set arguments [list +amplitude=[format %.10g $amplitude] +tone=$carrier +every=$every]
    dict for {name value} $schedule {
        lappend arguments +$name=$value
    }
    return $arguments
}

# Runs the edges testbench on the model and returns its settling by edge.
proc ::echtr::settle::model_settles {folders work amplitude settings} {
    variable schedule
    variable carrier
    set image [file join $work echtr_edges_tb.vvp]
    set samples [file join $work edges.dat]
    file delete $samples
    ::echtr::model::compile $folders $image [list \
        [file join $::echtr::model::root model echtr.sv] \
        [file join $::echtr::model::root model echtr_edges_tb.sv]]
    ::echtr::model::run_image $image [concat +samples=$samples [plusargs $amplitude]]
    set table [::echtr::read_table $samples]
    edge_settles [::echtr::column $table time] [::echtr::column $table mix_diff] $carrier \
        $schedule [dict get $settings tolerance] [dict get $settings span]
}

# The transistors' settling by edge, from the post steps of the
# startup_late and mode benches, in seconds.
proc ::echtr::settle::transistor_settles {settings} {
    set ::echtr::post::figures {}
    ::echtr::post::startup [dict create \
        ramp-end [dict get $settings ramp-end] enable-at [dict get $settings enable-at] \
        tolerance [dict get $settings tolerance] min-current-ma 2.6]
    set startup $::echtr::post::figures

    set ::echtr::mode::figures {}
    ::echtr::mode::mode [dict create \
        rise-at [dict get $settings rise-at] fall-at [dict get $settings fall-at] \
        span [dict get $settings span] tolerance [dict get $settings tolerance] \
        off-fraction 0.01 max-drop 0.1 min-current-ma 2.6]
    set mode $::echtr::mode::figures

    dict create \
        en_rise      [expr {[dict get $startup settle_us] * 1e-6}] \
        lowgain_rise [expr {[dict get $mode settle_rise_us] * 1e-6}] \
        lowgain_fall [expr {[dict get $mode settle_fall_us] * 1e-6}]
}

#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

proc ::echtr::settle::parse_options {arguments} {
    variable options
    ::echtr::model::bench_options $options $arguments
}

# Each time constant is the transistors' settling over ln(1 / tolerance),
# which an exponential takes to come within the tolerance of its step. It is
# not refitted from the model's run, because that would tie this file to the
# other two and a change of either would leave it stale.
proc ::echtr::settle::bench {settings} {
    variable parameter_file
    variable edges
    set root $::echtr::model::root
    set folder [file normalize [::echtr::model::setting SIGNOFF_DIR]]
    set corner [::echtr::model::setting SIGNOFF_CORNER]
    ::echtr::model::setting SIGNOFF_HEADER
    ::echtr::model::setting SIGNOFF_NETLIST
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR $folder is not a folder"
    }
    if {![regexp {^\w+$} $corner]} {
        error "SIGNOFF_CORNER \"$corner\" is not a corner name"
    }
    set built [file join $root $::echtr::model::built_folder $corner $parameter_file]
    foreach path [glob -nocomplain -directory $folder startup.dat mode.dat edges.dat $parameter_file] {
        file delete $path
    }

    # transistor runs
    ::echtr::model::write_deck [file join $folder model_startup.sp] \
        "ECHTR model settling: bias start after a late EN" startup_late.sp
    ::echtr::model::write_deck [file join $folder model_mode.sp] \
        "ECHTR model settling: LOWGAIN edges with EN high" mode.sp
    ::echtr::model::run_spice $folder {model_startup.sp model_mode.sp}
    set transistors [transistor_settles $settings]

    # time constants, then the model across the edges
    set tolerance [dict get $settings tolerance]
    set taus [dict map {edge settle} $transistors {expr {$settle / log(1.0 / $tolerance)}}]
    write_settle [file join $folder $parameter_file] $corner $taus
    write_settle $built $corner $taus
    set amplitude [::echtr::model::pin_amplitude [dict get $settings tone-dbm]]
    set folders [::echtr::model::search_folders $folder $corner [dict get $settings include]]
    set model [model_settles $folders $folder $amplitude $settings]

    set worst 0.0
    set figures {}
    foreach edge $edges {
        set transistor [dict get $transistors $edge]
        set settle [dict get $model $edge]
        set worst [expr {max($worst, 100.0 * abs($settle - $transistor) / $transistor)}]
        lappend figures ${edge}_model_us [expr {$settle * 1e6}] \
            ${edge}_transistor_us [expr {$transistor * 1e6}]
    }
    concat [list settle_error_pct $worst] $figures \
        [list en_fall_model_us [expr {[dict get $model en_fall] * 1e6}]]
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::settle::main {arguments} {
    variable options
    ::echtr::model::bench_main model_settle.tcl $options ::echtr::settle::bench $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::settle::main $argv]
}
