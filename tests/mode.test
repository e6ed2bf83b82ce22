#------------------------------------------------------------------------------
# mode.test    Tests of the mode and states post steps
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set post [file join $here .. tcl post_mode.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_mode_[pid]]
file mkdir $scratch

proc near {got want tolerance} {
    if {![string is double -strict $got]} {
        return "got \"$got\", want $want"
    }
    if {abs($got - $want) <= $tolerance} {
        return 1
    }
    return "got $got, want $want within $tolerance"
}

# Runs post_mode.tcl in the given run folder and returns the exit status, the
# figures and the error text.
proc run_post {folder args} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }

    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::post {*}$args 2> $error_file} output options]
    set code 0
    if {$status} {
        set code -1
        lassign [dict get $options -errorcode] kind - exit_code
        if {$kind eq "CHILDSTATUS"} {
            set code $exit_code
        }
    }
    set channel [open $error_file r]
    set error_text [string trim [read $channel]]
    close $channel

    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$saved ne ""} {
        set ::env(SIGNOFF_DIR) $saved
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code $figures $error_text
}

proc new_run {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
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

# Adds the given times, as the simulator adds its breakpoints at each edge.
proc with_edges {times edges} {
    lsort -real -unique [concat $times $edges]
}

set settle_factor [expr {log(50.0)}]

#------------------------------------------------------------------------------
# mode
#------------------------------------------------------------------------------

# LOWGAIN rises at 0.2 us and falls at 1.4 us, and the run ends at 2.6 us.
# M1's current and the bypass gate move exponentially with their own time
# constants, so each settles into 2 % of its step ln(50) time constants
# after its edge. A ring adds a lasting oscillation to M1 in the low state.
proc write_mode {folder args} {
    set shape [dict merge {
        m1_high 5e-3  m1_after 5e-3  vddb 1.79  gate 0.74  ring 0
        m1_rise 10e-9  m1_fall 50e-9  drop_rise 20e-9  drop_fall 1e-9  stop 2.6e-6
    } $args]
    dict with shape {}
    set rise 0.2e-6
    set fall 1.4e-6
    set rows {}
    foreach time [with_edges [jittered_times $stop 2e-9 7] [list $rise $fall]] {
        if {$time < $rise} {
            set m1 $m1_high
            set enb 0.0
            set vg $gate
        } elseif {$time < $fall} {
            set age [expr {$time - $rise}]
            set m1 [expr {$m1_high * exp(-$age / $m1_rise)
                          + $ring * $m1_high * sin(2 * acos(-1) * $age / 50e-9)}]
            set enb [expr {$vddb * (1 - exp(-$age / $drop_rise))}]
            set vg [expr {$gate * exp(-$age / 30e-9)}]
        } else {
            set age [expr {$time - $fall}]
            set m1 [expr {$m1_after * (1 - exp(-$age / $m1_fall))}]
            set enb [expr {$vddb * exp(-$age / $drop_fall)}]
            set vg [expr {$gate * (1 - exp(-$age / 30e-9))}]
        }
        lappend rows [list $time $m1 $vddb $enb $vg [expr {1.03 * $m1 + 2e-9}]]
    }
    write_table [file join $folder mode.dat] {time m1 vddb enb gate idd} $rows
}

set mode_options {--rise-at 0.2e-6 --fall-at 1.4e-6 --span 0.1e-6}

test mode-1.1 {gate later on the rise, M1 later on the fall} -body {
    set folder [new_run mode_clean]
    write_mode $folder
    lassign [run_post $folder mode {*}$mode_options] code figures
    list $code \
        [near [dict get $figures settle_rise_us] [expr {20e-3 * $settle_factor}] 1e-3] \
        [near [dict get $figures settle_fall_us] [expr {50e-3 * $settle_factor}] 1e-3] \
        [near [dict get $figures settle_lowgain_us] [expr {50e-3 * $settle_factor}] 1e-3] \
        [near [dict get $figures m1_high_ma] 5 1e-6] \
        [near [dict get $figures m1_lowgain_ua] 0 1e-3] \
        [near [dict get $figures idd_high_ma] 5.15 1e-5] \
        [near [dict get $figures idd_lowgain_ua] 0.002 1e-4] \
        [near [dict get $figures gate_lowgain_mv] 0 1e-3]
} -result {0 1 1 1 1 1 1 1 1}

test mode-1.2 {M1 later on the rise, gate later on the fall, rise the worst} -body {
    set folder [new_run mode_swapped]
    write_mode $folder m1_rise 60e-9 drop_rise 2e-9 m1_fall 5e-9 drop_fall 30e-9
    lassign [run_post $folder mode {*}$mode_options] code figures
    list $code \
        [near [dict get $figures settle_rise_us] [expr {60e-3 * $settle_factor}] 1e-3] \
        [near [dict get $figures settle_fall_us] [expr {30e-3 * $settle_factor}] 1e-3] \
        [near [dict get $figures settle_lowgain_us] [expr {60e-3 * $settle_factor}] 1e-3]
} -result {0 1 1 1}

test mode-2.1 {ringing that outlasts the low state fails with no figure} -body {
    set folder [new_run mode_ringing]
    write_mode $folder ring 0.05
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] \
        [string match {*M1's current after LOWGAIN rises is still outside 2 % of its step*has not settled} $error_text]
} -result {1 0 1}

test mode-2.2 {M1 too slow to turn off leaves the low-gain state unreached} -body {
    set folder [new_run mode_slow]
    write_mode $folder m1_rise 1e-6
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] \
        [string match {*after LOWGAIN rises, over 1 % of its 5 mA, so the low-gain state was not reached} $error_text]
} -result {1 0 1}

test mode-2.3 {bias that never started gives no figure} -body {
    set folder [new_run mode_dead]
    write_mode $folder m1_high 1e-3 m1_after 1e-3
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] \
        [string match {*1 mA before LOWGAIN rises*high-gain state was not reached} $error_text]
} -result {1 0 1}

test mode-2.4 {bias that returns to another current fails} -body {
    set folder [new_run mode_shifted]
    write_mode $folder m1_after 4e-3
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] [string match {*high-gain bias is not restored} $error_text]
} -result {1 0 1}

test mode-2.5 {bypass gate that stays low fails} -body {
    set folder [new_run mode_gate_low]
    write_mode $folder vddb 1.79 drop_rise 10e-6
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] [string match {*under VDDB after LOWGAIN rises*} $error_text]
} -result {1 0 1}

test mode-3.1 {missing file fails} -body {
    set folder [new_run mode_missing]
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] [string match {*cannot read*mode.dat} $error_text]
} -result {1 0 1}

test mode-3.2 {unparsed line fails} -body {
    set folder [new_run mode_garbled]
    write_mode $folder
    set channel [open [file join $folder mode.dat] a]
    puts $channel " 2.7e-06  5.0e-03  1.79  0.0  0.74  n/a"
    close $channel
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] [string match {*"n/a" is not a number} $error_text]
} -result {1 0 1}

test mode-3.3 {missing column fails} -body {
    set folder [new_run mode_no_gate]
    write_table [file join $folder mode.dat] {time m1 vddb enb idd} {{0 5e-3 1.79 0 5e-3} {1e-6 5e-3 1.79 0 5e-3}}
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] [string match {*column gate missing*} $error_text]
} -result {1 0 1}

test mode-3.4 {run ending within a span of the fall fails} -body {
    set folder [new_run mode_short]
    write_mode $folder stop 1.45e-6
    lassign [run_post $folder mode {*}$mode_options] code figures error_text
    list $code [dict size $figures] [string match {*not more than --span*after the fall*} $error_text]
} -result {1 0 1}

test mode-3.5 {missing edge time fails} -body {
    set folder [new_run mode_no_edge]
    write_mode $folder
    lassign [run_post $folder mode --rise-at 0.2e-6] code figures error_text
    list $code [string match {*--fall-at is required*} $error_text]
} -result {1 1}

test mode-3.6 {missing SIGNOFF_DIR fails} -body {
    lassign [run_post {} mode {*}$mode_options] code figures error_text
    list $code $error_text
} -result {1 {post_mode.tcl mode: SIGNOFF_DIR is not set}}

#------------------------------------------------------------------------------
# states
#------------------------------------------------------------------------------

# Inputs held from each time to the next, as EN and LOWGAIN. The bias runs
# in state 10 only, unless a state is listed as wrong.
set schedule {0 11 12e-6 10 14e-6 00 15e-6 01 16e-6 11 17e-6 10 18e-6 11 19e-6 01 20e-6 00 21e-6 10}
set windows 12e-6:11,14e-6:10,15e-6:00,16e-6:01,17e-6:11,18e-6:10,19e-6:11,20e-6:01,21e-6:00,22e-6:10

proc write_states {folder {wrong {}}} {
    set rows {}
    set edges [lmap {start state} $::schedule {set start}]
    foreach time [with_edges [jittered_times 22e-6 20e-9 11] $edges] {
        set index 0
        foreach {start state} $::schedule {
            if {$time > $start} {
                set current $state
                set segment $index
            }
            incr index
        }
        if {$time == 0} {
            set current 11
            set segment 0
        }
        set running [expr {$current eq "10"}]
        if {$segment in $wrong} {
            set running [expr {!$running}]
        }
        lassign [split $current {}] enable lowgain
        if {$running} {
            lappend rows [list $time [expr {1.8 * $enable}] [expr {1.8 * $lowgain}] 1.8 \
                5e-3 1.79 0.0 5.15e-3]
        } else {
            lappend rows [list $time [expr {1.8 * $enable}] [expr {1.8 * $lowgain}] 1.8 \
                0.5e-9 1.8 1.8 2e-9]
        }
    }
    write_table [file join $folder states.dat] {time enable lowgain digital m1 vddb enb idd} $rows
}

test states-1.1 {every state as intended} -body {
    set folder [new_run states_clean]
    write_states $folder
    lassign [run_post $folder states --windows $windows] code figures
    list $code [dict get $figures wrong_states] \
        [near [dict get $figures m1_ua_1] 0.0005 1e-6] \
        [near [dict get $figures m1_ua_2] 5000 1e-3] \
        [near [dict get $figures enb_v_1] 1.8 1e-9] \
        [near [dict get $figures enb_v_10] 0 1e-9] \
        [near [dict get $figures idd_ua_10] 5150 1e-3]
} -result {0 0 1 1 1 1 1}

test states-1.2 {bias started with LOWGAIN high is counted and named} -body {
    set folder [new_run states_started]
    write_states $folder 4
    lassign [run_post $folder states --windows $windows] code figures error_text
    list $code [dict get $figures wrong_states] \
        [string match {*with EN and LOWGAIN at 11, at 1.7e-05 s*low-gain state was not reached} $error_text]
} -result {0 1 1}

test states-1.3 {bias that fails to start and a lost bypass both count} -body {
    set folder [new_run states_two]
    write_states $folder {1 8}
    lassign [run_post $folder states --windows $windows] code figures error_text
    list $code [dict get $figures wrong_states] \
        [string match {*at 10, at 1.4e-05 s*high-gain state was not reached*at 00, at 2.1e-05 s*} $error_text]
} -result {0 2 1}

test states-2.1 {window whose inputs differ from the data fails} -body {
    set folder [new_run states_inputs]
    write_states $folder
    lassign [run_post $folder states --windows 12e-6:10,14e-6:10] code figures error_text
    list $code [dict size $figures] \
        [string match {*LOWGAIN reads 1.8 V of 1.8 V in the window ending at 1.2e-05 s, where the window expects low} $error_text]
} -result {1 0 1}

test states-2.2 {no high-gain window fails} -body {
    set folder [new_run states_no_high]
    write_states $folder
    lassign [run_post $folder states --windows 12e-6:11,15e-6:00] code figures error_text
    list $code [dict size $figures] [string match {*no window has EN high and LOWGAIN low*} $error_text]
} -result {1 0 1}

test states-2.3 {malformed window fails} -body {
    set folder [new_run states_malformed]
    write_states $folder
    lassign [run_post $folder states --windows 12e-6:1] code figures error_text
    list $code [string match {*--windows takes END:STATE items*} $error_text]
} -result {1 1}

test states-2.4 {missing file fails} -body {
    set folder [new_run states_missing]
    lassign [run_post $folder states --windows $windows] code figures error_text
    list $code [dict size $figures] [string match {*cannot read*states.dat} $error_text]
} -result {1 0 1}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

test usage-1.1 {unknown kind exits with usage} -body {
    lindex [run_post {} sp] 0
} -result 2

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
