#------------------------------------------------------------------------------
# post_mode.tcl    Figures from the mode and states benches
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::mode {
    # The current floor is the supply guard of the high-gain benches, applied
    # to M1. M1 counts as off under 1 % of its high-gain current, and each
    # gate within 0.1 V of its rail.
    variable options {
        mode   {rise-at {} fall-at {} span 0.1e-6 tolerance 0.02 off-fraction 0.01
                max-drop 0.1 min-current-ma 2.6}
        states {windows {} span 0.1e-6 off-fraction 0.01 max-drop 0.1 min-current-ma 2.6
                input-fraction 0.1}
    }
    variable figures {}
}

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

proc ::echtr::mode::figure {name value} {
    variable figures
    lappend figures $name $value
}

proc ::echtr::mode::positive {settings name} {
    set value [::echtr::option_number $settings $name]
    if {!($value > 0)} {
        error "--$name must be positive, got $value"
    }
    return $value
}

# Columns of a data file by name, with the times checked.
proc ::echtr::mode::read_columns {path names} {
    set table [::echtr::read_table $path]
    set columns [dict create time [::echtr::column $table time]]
    ::echtr::check_ascending [dict get $columns time] time
    foreach name $names {
        dict set columns $name [::echtr::column $table $name]
    }
    return $columns
}

proc ::echtr::mode::mean {columns name start end} {
    ::echtr::mean_over [dict get $columns time] [dict get $columns $name] $start $end
}

#------------------------------------------------------------------------------
# Settling against the step
#------------------------------------------------------------------------------

# Time from the edge until the signal stays within a band of tolerance times
# the step between the two states, with the crossing interpolated. The band
# is set by the step and not by the final value, because the final value of
# M1's current or of the gate's drop is near zero in one state. A signal
# still outside the band in the last span before the end has not settled.
proc ::echtr::mode::step_settle {times values edge end before final tolerance span label} {
    set step [expr {$final - $before}]
    if {$step == 0} {
        error "$label does not move between the states"
    }
    set band [expr {$tolerance * abs($step)}]

    set settled $edge
    set previous {}
    foreach time $times value $values {
        if {$time < $edge} {
            continue
        }
        if {$time > $end} {
            break
        }
        set error [expr {abs($value - $final)}]
        if {$error > $band} {
            set previous [list $time $error]
            set settled $time
        } elseif {$previous ne ""} {
            # band edge between the last sample outside and this one
            lassign $previous outside_time outside_error
            set settled [expr {$outside_time + ($time - $outside_time)
                               * ($outside_error - $band) / ($outside_error - $error)}]
            set previous {}
        }
    }
    if {$previous ne "" || $settled > $end - $span} {
        error [format "%s is still outside %.3g %% of its step at %.4g s, within %.4g s of the end of its state at %.4g s, so it has not settled" \
            $label [expr {$tolerance * 100}] $settled $span $end]
    }
    expr {$settled - $edge}
}

proc ::echtr::mode::check_high {m1 gate minimum_ma max_drop when} {
    if {$m1 * 1e3 < $minimum_ma} {
        error [format "M1 carries %.4g mA %s, under the %.4g mA floor, so the high-gain state was not reached" \
            [expr {$m1 * 1e3}] $when $minimum_ma]
    }
    if {$gate > $max_drop} {
        error [format "the bypass gate sits %.4g V above VSS %s, over %.4g V, so the high-gain state was not reached" \
            $gate $when $max_drop]
    }
}

proc ::echtr::mode::check_low {m1 m1_high drop off_fraction max_drop when} {
    if {$m1 > $off_fraction * $m1_high} {
        error [format "M1 carries %.4g uA %s, over %.3g %% of its %.4g mA, so the low-gain state was not reached" \
            [expr {$m1 * 1e6}] $when [expr {$off_fraction * 100}] [expr {$m1_high * 1e3}]]
    }
    if {$drop > $max_drop} {
        error [format "the bypass gate sits %.4g V under VDDB %s, over %.4g V, so the low-gain state was not reached" \
            $drop $when $max_drop]
    }
}

#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

# LOWGAIN rises at rise-at and falls at fall-at with EN high. Each state's
# value is its mean over the last span before the next edge or the end, and
# the first state's over the span before the rise.
proc ::echtr::mode::mode {settings} {
    set rise_at [positive $settings rise-at]
    set fall_at [positive $settings fall-at]
    set span [positive $settings span]
    set tolerance [positive $settings tolerance]
    set off_fraction [positive $settings off-fraction]
    set max_drop [positive $settings max-drop]
    set minimum_ma [::echtr::option_number $settings min-current-ma]
    if {$fall_at <= $rise_at + $span} {
        error "--fall-at $fall_at must come more than --span $span after --rise-at $rise_at"
    }

    set columns [read_columns [file join [::echtr::run_dir] mode.dat] {m1 vddb enb gate idd}]
    set times [dict get $columns time]
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$rise_at - $span < $first} {
        error "the run starts at $first s, less than --span $span before the rise at $rise_at s"
    }
    if {$last <= $fall_at + $span} {
        error "the run ends at $last s, not more than --span $span after the fall at $fall_at s"
    }
    dict set columns drop [lmap vddb [dict get $columns vddb] enb [dict get $columns enb] {
        expr {$vddb - $enb}
    }]

    # state values
    set states [dict create \
        before [list [expr {$rise_at - $span}] $rise_at] \
        low    [list [expr {$fall_at - $span}] $fall_at] \
        after  [list [expr {$last - $span}] $last]]
    dict for {state window} $states {
        foreach name {m1 drop enb gate idd} {
            dict set values $state $name [mean $columns $name {*}$window]
        }
    }
    set before [dict get $values before]
    set low [dict get $values low]
    set after [dict get $values after]

    check_high [dict get $before m1] [dict get $before enb] $minimum_ma $max_drop \
        "before LOWGAIN rises"
    check_low [dict get $low m1] [dict get $before m1] [dict get $low drop] \
        $off_fraction $max_drop "after LOWGAIN rises"
    check_high [dict get $after m1] [dict get $after enb] $minimum_ma $max_drop \
        "after LOWGAIN falls"
    set m1_step [expr {[dict get $before m1] - [dict get $low m1]}]
    set m1_shift [expr {[dict get $after m1] - [dict get $before m1]}]
    if {abs($m1_shift) > $tolerance * $m1_step} {
        error [format "M1 returns to %.4g mA against %.4g mA before LOWGAIN rose, so the high-gain bias is not restored" \
            [expr {[dict get $after m1] * 1e3}] [expr {[dict get $before m1] * 1e3}]]
    }

    # settling of each edge, the later of the two signals
    set labels {m1 "M1's current" drop "the bypass gate's drop under VDDB"}
    set rise 0.0
    set fall 0.0
    foreach name {m1 drop} {
        set signal [dict get $columns $name]
        set rise [expr {max($rise, [step_settle $times $signal $rise_at $fall_at \
            [dict get $before $name] [dict get $low $name] $tolerance $span \
            "[dict get $labels $name] after LOWGAIN rises"])}]
        set fall [expr {max($fall, [step_settle $times $signal $fall_at $last \
            [dict get $low $name] [dict get $after $name] $tolerance $span \
            "[dict get $labels $name] after LOWGAIN falls"])}]
    }

    figure settle_rise_us    [expr {$rise * 1e6}]
    figure settle_fall_us    [expr {$fall * 1e6}]
    figure settle_lowgain_us [expr {max($rise, $fall) * 1e6}]
    figure m1_high_ma        [expr {[dict get $before m1] * 1e3}]
    figure m1_lowgain_ua     [expr {[dict get $low m1] * 1e6}]
    figure idd_high_ma       [expr {[dict get $before idd] * 1e3}]
    figure idd_lowgain_ua    [expr {[dict get $low idd] * 1e6}]
    figure gate_lowgain_mv   [expr {[dict get $low gate] * 1e3}]
}

# Windows given as END:STATE, with STATE the levels of EN and LOWGAIN. Each
# window is the span before its end. The bias must run with EN high and
# LOWGAIN low, and be off with the bypass on in the other three states.
proc ::echtr::mode::parse_windows {text} {
    set windows {}
    foreach item [split $text ,] {
        if {![regexp {^([^:]+):([01])([01])$} [string trim $item] -> end enable lowgain]} {
            error "--windows takes END:STATE items such as 12e-6:10, got \"$item\""
        }
        lappend windows [list [::echtr::parse_number $end --windows] $enable $lowgain]
    }
    set ends [lmap window $windows {lindex $window 0}]
    if {[lsort -real -unique $ends] ne $ends} {
        error "--windows must end at rising times, got $ends"
    }
    return $windows
}

proc ::echtr::mode::states {settings} {
    set windows [parse_windows [dict get $settings windows]]
    set span [positive $settings span]
    set off_fraction [positive $settings off-fraction]
    set max_drop [positive $settings max-drop]
    set minimum_ma [::echtr::option_number $settings min-current-ma]
    set input_fraction [positive $settings input-fraction]

    set columns [read_columns [file join [::echtr::run_dir] states.dat] \
        {enable lowgain digital m1 vddb enb idd}]
    dict set columns drop [lmap vddb [dict get $columns vddb] enb [dict get $columns enb] {
        expr {$vddb - $enb}
    }]

    # inputs and readings of each window
    set readings {}
    foreach window $windows {
        lassign $window end enable lowgain
        set start [expr {$end - $span}]
        set reading [dict create end $end state $enable$lowgain]
        foreach name {enable lowgain digital m1 drop enb idd} {
            dict set reading $name [mean $columns $name $start $end]
        }
        set digital [dict get $reading digital]
        foreach input {enable lowgain} pin {EN LOWGAIN} wanted [list $enable $lowgain] {
            set level [expr {[dict get $reading $input] / $digital}]
            if {$wanted ? $level < 1 - $input_fraction : $level > $input_fraction} {
                error [format "%s reads %.4g V of %.4g V in the window ending at %g s, where the window expects %s" \
                    $pin [dict get $reading $input] $digital $end [expr {$wanted ? "high" : "low"}]]
            }
        }
        lappend readings $reading
    }

    set high [lmap reading $readings {
        if {[dict get $reading state] ne "10"} {
            continue
        }
        dict get $reading m1
    }]
    if {[llength $high] == 0} {
        error "no window has EN high and LOWGAIN low, so M1 has no high-gain reference"
    }
    set reference [tcl::mathfunc::max {*}$high]

    # each window against its intended state
    set wrong 0
    set index 0
    foreach reading $readings {
        incr index
        set end [dict get $reading end]
        set state [dict get $reading state]
        set when [format "with EN and LOWGAIN at %s, at %g s" $state $end]
        if {$state eq "10"} {
            set status [catch {check_high [dict get $reading m1] [dict get $reading enb] \
                $minimum_ma $max_drop $when} message]
        } else {
            set status [catch {check_low [dict get $reading m1] $reference [dict get $reading drop] \
                $off_fraction $max_drop $when} message]
        }
        if {$status} {
            puts stderr "post_mode.tcl states: $message"
            incr wrong
        }
        figure m1_ua_$index  [expr {[dict get $reading m1] * 1e6}]
        figure enb_v_$index  [dict get $reading enb]
        figure idd_ua_$index [expr {[dict get $reading idd] * 1e6}]
    }
    figure wrong_states $wrong
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::mode::main {arguments} {
    ::echtr::kind_main ::echtr::mode post_mode.tcl $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::mode::main $argv]
}
