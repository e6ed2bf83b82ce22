#------------------------------------------------------------------------------
# post.test    End-to-end tests of the post-run entry point
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set post  [file join $here .. tcl post.tcl]
set cases [file join $here cases]

source [file join $here .. tcl measure.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_post_[pid]]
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

# Runs post.tcl with the given SIGNOFF_ variables, all others unset, and
# returns the exit status, the figures and the error text.
proc run_post {environment args} {
    set names {SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_CORNER}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
            unset ::env($name)
        }
    }
    dict for {name value} $environment {
        set ::env($name) $value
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

    foreach name $names {
        unset -nocomplain ::env($name)
    }
    dict for {name value} $saved {
        set ::env($name) $value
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
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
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

set freq    2.44e9
set period  [expr {1.0 / $freq}]
set omega   [expr {2.0 * acos(-1.0) * $freq}]
set k       1.380649e-23

#------------------------------------------------------------------------------
# sp
#------------------------------------------------------------------------------

proc sp_row {freq s11 s12 s21 s22} {
    concat $freq $s11 $s12 $s21 $s22
}
set sp_names {frequency S_1_1 S_1_1 S_1_2 S_1_2 S_2_1 S_2_1 S_2_2 S_2_2}
set pad      {{0 0} {0.5 0} {0.5 0} {0 0}}
set unstable {{0.2 0} {0.2 0} {4.0 0} {0.3 0}}
set mismatch {{0.5 0} {0.1 0} {2.0 0} {0 0}}

test sp-1.1 {columns out of order, least mu at the last frequency} -body {
    lassign [run_post [list SIGNOFF_DIR [file join $cases sp_pad]] sp] code figures
    list $code [near [dict get $figures mu_min] 1.45285 1e-5] [dict get $figures mu_min_ghz]
} -result {0 1 10}

test sp-1.2 {least mu at the first frequency} -body {
    set folder [new_run sp_first]
    write_table [file join $folder sp.dat] $sp_names [list \
        [sp_row 1e8 {*}$unstable] [sp_row 5e9 {*}$mismatch] [sp_row 1e10 {*}$pad]]
    lassign [run_post [list SIGNOFF_DIR $folder] sp] code figures
    list $code [near [dict get $figures mu_min] 0.769231 1e-6] [dict get $figures mu_min_ghz]
} -result {0 1 0.1}

test sp-1.3 {least mu at the last frequency} -body {
    set folder [new_run sp_last]
    write_table [file join $folder sp.dat] $sp_names [list \
        [sp_row 1e8 {*}$pad] [sp_row 5e9 {*}$mismatch] [sp_row 1e10 {*}$unstable]]
    lassign [run_post [list SIGNOFF_DIR $folder] sp] code figures
    list $code [near [dict get $figures mu_min] 0.769231 1e-6] [dict get $figures mu_min_ghz]
} -result {0 1 10}

test sp-2.1 {garbled line fails with no figures} -body {
    lassign [run_post [list SIGNOFF_DIR [file join $cases sp_garbled]] sp] code figures error_text
    list $code [dict size $figures] [string match {*sp.dat:3:*not a number*} $error_text]
} -result {1 0 1}

test sp-2.2 {missing S22 fails} -body {
    set folder [new_run sp_no_s22]
    write_table [file join $folder sp.dat] [lrange $sp_names 0 6] \
        [list [lrange [sp_row 1e8 {*}$pad] 0 6]]
    lassign [run_post [list SIGNOFF_DIR $folder] sp] code figures error_text
    list $code [dict size $figures] [string match {*column S_2_2 missing*} $error_text]
} -result {1 0 1}

test sp-2.3 {missing file fails} -body {
    lassign [run_post [list SIGNOFF_DIR [new_run sp_none]] sp] code figures error_text
    list $code [dict size $figures] [string match {*cannot read*sp.dat*} $error_text]
} -result {1 0 1}

test sp-2.4 {empty file fails} -body {
    set folder [new_run sp_empty]
    close [open [file join $folder sp.dat] w]
    lindex [run_post [list SIGNOFF_DIR $folder] sp] 0
} -result 1

test sp-3.1 {band minimum beside the whole sweep's} -body {
    set folder [new_run sp_band]
    write_table [file join $folder sp.dat] $sp_names [list \
        [sp_row 1e8 {*}$unstable] [sp_row 7.5e8 {*}$mismatch] [sp_row 2e9 {*}$pad] [sp_row 1e10 {*}$pad]]
    lassign [run_post [list SIGNOFF_DIR $folder] sp --band 0.3e9,1.5e9] code figures
    list $code [near [dict get $figures mu_min] 0.769231 1e-6] [dict get $figures mu_min_ghz] \
        [near [dict get $figures mu_band_min] 2.5 1e-9] [dict get $figures mu_band_ghz]
} -result {0 1 0.1 1 0.75}

test sp-3.2 {no band, no band figure} -body {
    lassign [run_post [list SIGNOFF_DIR [file join $cases sp_pad]] sp] code figures
    list $code [dict exists $figures mu_band_min]
} -result {0 0}

test sp-3.3 {band with one edge fails} -body {
    lassign [run_post [list SIGNOFF_DIR [file join $cases sp_pad]] sp --band 0.3e9] code figures error_text
    list $code [dict size $figures] [string match {*--band must be T0,T1*} $error_text]
} -result {1 0 1}

#------------------------------------------------------------------------------
# noise
#------------------------------------------------------------------------------

set noise_case [list SIGNOFF_DIR [file join $cases noise_double]]

test noise-1.1 {density interpolated at 2.44 GHz is twice the source noise at 290 K} -body {
    lassign [run_post [concat $noise_case SIGNOFF_TEMP 16.85] noise --freq 2.44e9 --rsrc 50] code figures
    list $code [near [dict get $figures nf_db] 3.0103 1e-4]
} -result {0 1}

test noise-1.2 {the source noise at the corner is taken out at 85 C} -body {
    set folder [new_run noise_hot]
    set density [expr {sqrt(4 * $k * 358.15 * 50)}]
    write_table [file join $folder noise.dat] {frequency inoise_spectrum} \
        [list [list 2.4e9 $density] [list 2.5e9 $density]]
    lassign [run_post [list SIGNOFF_DIR $folder SIGNOFF_TEMP 85] noise --freq 2.44e9 --rsrc 50] code figures
    list $code [near [dict get $figures nf_db] 0.0 1e-6]
} -result {0 1}

test noise-1.3 {defaults are 2.44 GHz and 50 ohm} -body {
    lassign [run_post [concat $noise_case SIGNOFF_TEMP 16.85] noise] code figures
    list $code [near [dict get $figures nf_db] 3.0103 1e-4]
} -result {0 1}

test noise-2.1 {missing SIGNOFF_TEMP fails} -body {
    lassign [run_post $noise_case noise --freq 2.44e9 --rsrc 50] code figures error_text
    list $code [dict size $figures] $error_text
} -result {1 0 {post.tcl noise: SIGNOFF_TEMP is not set}}

test noise-2.2 {SIGNOFF_TEMP that is not a number fails} -body {
    lassign [run_post [concat $noise_case SIGNOFF_TEMP 27C] noise] code figures
    list $code [dict size $figures]
} -result {1 0}

test noise-2.3 {frequency outside the data fails} -body {
    lassign [run_post [concat $noise_case SIGNOFF_TEMP 27] noise --freq 20e9] code figures error_text
    list $code [string match {*outside the data*} $error_text]
} -result {1 1}

test noise-2.4 {missing SIGNOFF_DIR fails} -body {
    lassign [run_post {SIGNOFF_TEMP 27} noise] code figures error_text
    list $code $error_text
} -result {1 {post.tcl noise: SIGNOFF_DIR is not set}}

#------------------------------------------------------------------------------
# tran
#------------------------------------------------------------------------------

# The fundamental follows a1 x + (3/4) a3 x^3 with x half the EMF, over a DC
# offset and a third harmonic.
proc write_tran {folder emf_text a1 a3 {periods 45}} {
    set x [expr {$emf_text / 2.0}]
    set out [expr {$a1*$x + 0.75*$a3*$x**3}]
    set times [jittered_times [expr {$periods * $::period}] [expr {$::period / 30}] 7]
    set rows [lmap time $times {
        list $time [expr {0.3 + $out * sin($::omega*$time + 0.4) + 0.1*$out * sin(3*$::omega*$time)}]
    }]
    write_table [file join $folder tran_$emf_text.dat] {time vd} $rows
}

# File names whose text order differs from their numeric order
set tran_levels {0.1 0.04 0.004 1e-2 2e-5 0.02}

test tran-1.1 {compressing cubic, levels sorted by EMF} -body {
    set folder [new_run tran_cubic]
    foreach emf $tran_levels {
        write_tran $folder $emf 5.0 -300.0
    }
    lassign [run_post [list SIGNOFF_DIR $folder] tran --freq 2.44e9 --periods 40] code figures
    list $code \
        [near [dict get $figures a1] 5.0 5e-3] \
        [near [dict get $figures a3] -300.0 1.0] \
        [near [dict get $figures iip3_dbm] -6.5321 0.01] \
        [expr {[dict get $figures fit_error_pct] < 0.05}] \
        [near [dict get $figures gain_db_1] 13.9794 0.01] \
        [near [dict get $figures gain_db_3] 13.9696 0.01] \
        [near [dict get $figures gain_db_6] 12.9428 0.01] \
        [dict exists $figures gain_db_7] \
        [dict get $figures levels_fitted]
} -result {0 1 1 1 1 1 1 1 0 5}

test tran-1.2 {expanding cubic still prints its intercept} -body {
    set folder [new_run tran_expand]
    foreach emf {0.004 0.02 0.05 0.1} {
        write_tran $folder $emf 5.0 300.0
    }
    lassign [run_post [list SIGNOFF_DIR $folder] tran] code figures
    list $code [near [dict get $figures a3] 300.0 1.0] [near [dict get $figures iip3_dbm] -6.5321 0.01]
} -result {0 1 1}

# The two highest levels are clipped to 0.3 V, 4.4 dB and 10.5 dB under
# the small-signal gain, and are left out of the fit.
test tran-1.3 {clipped levels are left out of the fit} -body {
    set folder [new_run tran_clipped]
    foreach emf {0.004 0.01 0.02 0.04 0.06} {
        write_tran $folder $emf 5.0 -300.0
    }
    write_tran $folder 0.2 3.0 0.0
    write_tran $folder 0.4 1.5 0.0
    lassign [run_post [list SIGNOFF_DIR $folder] tran] code figures
    list $code \
        [dict get $figures levels_fitted] \
        [near [dict get $figures a1] 5.0 5e-3] \
        [near [dict get $figures a3] -300.0 1.0] \
        [near [dict get $figures iip3_dbm] -6.5321 0.01] \
        [near [dict get $figures gain_db_7] 3.5218 0.01]
} -result {0 5 1 1 1 1}

test tran-2.1 {two levels fail} -body {
    set folder [new_run tran_two]
    foreach emf {0.004 0.04} {
        write_tran $folder $emf 5.0 -300.0
    }
    lassign [run_post [list SIGNOFF_DIR $folder] tran] code figures error_text
    list $code [dict size $figures] [string match {*at least 3 levels*} $error_text]
} -result {1 0 1}

test tran-2.2 {a level that is not a number fails} -body {
    set folder [new_run tran_name]
    foreach emf {0.004 0.02 0.1} {
        write_tran $folder $emf 5.0 -300.0
    }
    file copy [file join $folder tran_0.1.dat] [file join $folder tran_high.dat]
    lindex [run_post [list SIGNOFF_DIR $folder] tran] 0
} -result 1

test tran-2.3 {run shorter than the periods asked for fails} -body {
    set folder [new_run tran_short]
    foreach emf {0.004 0.02 0.1} {
        write_tran $folder $emf 5.0 -300.0 30
    }
    lassign [run_post [list SIGNOFF_DIR $folder] tran --periods 40] code figures error_text
    list $code [string match {*outside the data*} $error_text]
} -result {1 1}

# The gain alternates between 5 and 10, so no level lies under the lowest
# level's gain and every one is fitted.
test tran-2.4 {levels that follow no series fail on the fit error} -body {
    set folder [new_run tran_wavy]
    foreach emf {0.004 0.01 0.02 0.04 0.1} gain {5.0 10.0 5.0 10.0 5.0} {
        write_tran $folder $emf $gain 0.0
    }
    lassign [run_post [list SIGNOFF_DIR $folder] tran] code figures error_text
    list $code [dict size $figures] [string match {*fifth-order fit misses the data*} $error_text]
} -result {1 0 1}

test tran-2.6 {two levels left after the compressed ones fail} -body {
    set folder [new_run tran_compressed]
    foreach emf {0.004 0.01} {
        write_tran $folder $emf 5.0 -300.0
    }
    foreach emf {0.1 0.2 0.4} {
        write_tran $folder $emf [expr {0.15 / $emf}] 0.0
    }
    lassign [run_post [list SIGNOFF_DIR $folder] tran] code figures error_text
    list $code [dict size $figures] [string match {*only 2 of 5 levels*} $error_text]
} -result {1 0 1}

test tran-2.5 {missing vd column fails} -body {
    set folder [new_run tran_column]
    foreach emf {0.004 0.02 0.1} {
        write_table [file join $folder tran_$emf.dat] {time v(mixp)} {{0 0} {1e-9 0}}
    }
    lassign [run_post [list SIGNOFF_DIR $folder] tran] code figures error_text
    list $code [string match {*column vd missing*} $error_text]
} -result {1 1}

#------------------------------------------------------------------------------
# startup
#------------------------------------------------------------------------------

# Supply current that ramps with the supply to 10 us, then decays from 10 %
# above its final 5.2 mA with a 1 us time constant, so it enters the 2 %
# band ln(5) us after the ramp.
proc write_startup {folder stop {final 5.2e-3}} {
    set times [jittered_times $stop 10e-9 3]
    set rows [lmap time $times {
        if {$time < 10e-6} {
            set idd [expr {1.1 * $final * $time / 10e-6}]
        } else {
            set idd [expr {$final * (1 + 0.1 * exp(-($time - 10e-6) / 1e-6))}]
        }
        list $time $idd
    }]
    write_table [file join $folder startup.dat] {time idd} $rows
}

# Supply current of 0.5 uA with EN low until 12 us, then the same decay as
# above from EN's rise, so it enters the band ln(5) us after EN rises.
proc write_startup_late {folder stop {final 5.2e-3}} {
    set times [jittered_times $stop 10e-9 4]
    set rows [lmap time $times {
        if {$time < 12e-6} {
            set idd 0.5e-6
        } else {
            set idd [expr {$final * (1 + 0.1 * exp(-($time - 12e-6) / 1e-6))}]
        }
        list $time $idd
    }]
    write_table [file join $folder startup.dat] {time idd} $rows
}

test startup-1.1 {settling counted from the ramp end} -body {
    set folder [new_run startup_decay]
    write_startup $folder 30e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup --ramp-end 10e-6 --tolerance 0.02] code figures
    list $code [near [dict get $figures settle_us] [expr {log(5)}] 0.015] \
        [near [dict get $figures idd_final_ma] 5.2 1e-4]
} -result {0 1 1}

test startup-1.2 {bias settled before the ramp ends reads zero} -body {
    set folder [new_run startup_early]
    write_startup $folder 30e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup --ramp-end 20e-6] code figures
    list $code [dict get $figures settle_us]
} -result {0 0}

test startup-1.3 {late EN: settling counted from EN's rise, not the ramp end} -body {
    set folder [new_run startup_late]
    write_startup_late $folder 30e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup --ramp-end 10e-6 --enable-at 12e-6] code figures
    list $code [near [dict get $figures settle_us] [expr {log(5)}] 0.015] \
        [near [dict get $figures idd_final_ma] 5.2 0.01]
} -result {0 1 1}

test startup-1.4 {EN raised before the ramp ends counts from the ramp end} -body {
    set folder [new_run startup_enable_early]
    write_startup $folder 30e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup --ramp-end 10e-6 --enable-at 5e-6] code figures
    list $code [near [dict get $figures settle_us] [expr {log(5)}] 0.015]
} -result {0 1}

test startup-2.1 {run ending under 1 us after the ramp fails} -body {
    set folder [new_run startup_short]
    write_startup $folder 10.5e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup] code figures error_text
    list $code [dict size $figures] [string match {*less than 1 us after the settling starts*} $error_text]
} -result {1 0 1}

test startup-2.4 {run ending under 1 us after a late EN fails} -body {
    set folder [new_run startup_late_short]
    write_startup_late $folder 12.8e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup --enable-at 12e-6] code figures error_text
    list $code [dict size $figures] [string match {*less than 1 us after the settling starts at 1.2e-5 s} $error_text]
} -result {1 0 1}

test startup-2.5 {bias drawing current before a late EN fails} -body {
    set folder [new_run startup_early_bias]
    write_startup $folder 30e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup --ramp-end 10e-6 --enable-at 12e-6] code figures error_text
    list $code [dict size $figures] [string match {*before EN rises*EN was not low} $error_text]
} -result {1 0 1}

test startup-2.2 {bias that stays off gives no figure} -body {
    set folder [new_run startup_dead]
    write_startup $folder 30e-6 2e-6
    lassign [run_post [list SIGNOFF_DIR $folder] startup] code figures error_text
    list $code [dict size $figures] [string match {*bias has not started*} $error_text]
} -result {1 0 1}

test startup-2.3 {unknown option fails} -body {
    set folder [new_run startup_option]
    write_startup $folder 30e-6
    lindex [run_post [list SIGNOFF_DIR $folder] startup --ramp_end 10e-6] 0
} -result 1

#------------------------------------------------------------------------------
# function
#------------------------------------------------------------------------------

# Off to 10 ns with 2 uA, on to 30 ns at 14 dB and 5 mA, a low pulse to
# 35 ns, then on again at 12 dB. The EMF is 0.02 V.
proc write_function {folder} {
    set on_amplitude [expr {0.01 * 10 ** (14 / 20.0)}]
    set pulse_amplitude [expr {0.01 * 10 ** (12 / 20.0)}]
    set times [jittered_times 50e-9 [expr {$::period / 25}] 5]
    set rows [lmap time $times {
        if {$time < 10e-9 || ($time >= 30e-9 && $time < 35e-9)} {
            set amplitude 0.0
            set idd 2e-6
        } elseif {$time < 30e-9} {
            set amplitude $on_amplitude
            set idd 5e-3
        } else {
            set amplitude $pulse_amplitude
            set idd 5e-3
        }
        list $time [expr {$amplitude * cos($::omega*$time)}] $idd
    }]
    write_table [file join $folder function.dat] {time vd idd} $rows
}

set function_run [new_run function]
write_function $function_run
set function_windows {--on 15e-9,29e-9 --off 2e-9,9e-9 --pulse 38e-9,50e-9}

test function-1.1 {gain, currents and gain after the pulse} -body {
    lassign [run_post [list SIGNOFF_DIR $function_run] function \
        --freq 2.44e9 --emf 0.02 {*}$function_windows] code figures
    list $code \
        [near [dict get $figures gain_db] 14.0 0.01] \
        [near [dict get $figures on_current_ma] 5.0 1e-6] \
        [near [dict get $figures off_current_ua] 2.0 1e-6] \
        [near [dict get $figures pulse_gain_db] 12.0 0.01]
} -result {0 1 1 1 1}

test function-2.1 {window past the data fails} -body {
    lassign [run_post [list SIGNOFF_DIR $function_run] function \
        --on 15e-9,30e-9 --off 2e-9,9e-9 --pulse 40e-9,60e-9] code figures error_text
    list $code [dict size $figures] [string match {*outside the data*} $error_text]
} -result {1 0 1}

test function-2.2 {window of one number fails} -body {
    lindex [run_post [list SIGNOFF_DIR $function_run] function \
        --on 15e-9 --off 2e-9,9e-9 --pulse 38e-9,50e-9] 0
} -result 1

test function-2.3 {missing window fails} -body {
    lassign [run_post [list SIGNOFF_DIR $function_run] function \
        --on 15e-9,30e-9 --off 2e-9,9e-9] code figures error_text
    list $code [string match {*--pulse is required*} $error_text]
} -result {1 1}

test function-2.4 {enabled window on a dead bias gives no figure} -body {
    lassign [run_post [list SIGNOFF_DIR $function_run] function \
        --on 2e-9,9e-9 --off 2e-9,9e-9 --pulse 38e-9,50e-9] code figures error_text
    list $code [dict size $figures] [string match {*bias has not started*} $error_text]
} -result {1 0 1}

#------------------------------------------------------------------------------
# loop
#------------------------------------------------------------------------------

# VBIAS from 0.7 V steps up 0.8 mV at 20 ns as a second-order loop of
# damping 0.42 at 100 MHz, M1 by 40 uA and the supply draws 5 mA.
proc write_loop {folder {idd 5e-3} {rise 0.0008}} {
    set times [jittered_times 300e-9 0.02e-9 6]
    set wn [expr {2.0 * acos(-1.0) * 100e6}]
    set wd [expr {$wn * sqrt(1.0 - 0.42**2)}]
    set rows [lmap time $times {
        if {$time < 20e-9} {
            set response 0.0
        } else {
            set t [expr {$time - 20e-9}]
            set response [expr {1.0 - exp(-0.42*$wn*$t) * (cos($wd*$t) + 0.42 / sqrt(1.0 - 0.42**2) * sin($wd*$t))}]
        }
        list $time [expr {0.7 + $rise * $response}] [expr {5e-3 + 40e-6 * $response}] $idd
    }]
    write_table [file join $folder loop.dat] {time vbias m1 idd} $rows
}

set loop_options {--step-at 20e-9 --min-step-mv 0.1}

test loop-1.1 {overshoot of a 0.42 damping, step sizes and current} -body {
    set folder [new_run loop_damped]
    write_loop $folder
    lassign [run_post [list SIGNOFF_DIR $folder] loop {*}$loop_options] code figures
    list $code [near [dict get $figures overshoot_pct] 23.37 0.05] \
        [near [dict get $figures vbias_step_mv] 0.8 1e-4] [near [dict get $figures m1_step_ua] 40.0 0.01] \
        [near [dict get $figures idd_ma] 5.0 1e-6]
} -result {0 1 1 1 1}

test loop-2.1 {step under the minimum fails} -body {
    set folder [new_run loop_small]
    write_loop $folder 5e-3 0.00005
    lassign [run_post [list SIGNOFF_DIR $folder] loop {*}$loop_options] code figures error_text
    list $code [dict size $figures] [string match {*under the 0.1 mV*} $error_text]
} -result {1 0 1}

test loop-2.2 {dead bias gives no figure} -body {
    set folder [new_run loop_dead]
    write_loop $folder 1e-6
    lassign [run_post [list SIGNOFF_DIR $folder] loop {*}$loop_options] code figures error_text
    list $code [dict size $figures] [string match {*bias has not started*} $error_text]
} -result {1 0 1}

test loop-2.3 {missing step time fails} -body {
    set folder [new_run loop_option]
    write_loop $folder
    lassign [run_post [list SIGNOFF_DIR $folder] loop --min-step-mv 0.1] code figures error_text
    list $code [string match {*--step-at is required*} $error_text]
} -result {1 1}

test loop-2.4 {missing m1 column fails} -body {
    set folder [new_run loop_column]
    write_table [file join $folder loop.dat] {time vbias idd} {{0 0.7 5e-3} {1e-7 0.7008 5e-3}}
    lassign [run_post [list SIGNOFF_DIR $folder] loop {*}$loop_options] code figures error_text
    list $code [string match {*column m1 missing*} $error_text]
} -result {1 1}

#------------------------------------------------------------------------------
# loopgain
#------------------------------------------------------------------------------

# Loop gain of 1000 with poles at 100 kHz and 100 MHz, whose unity gain lies
# near 78.6 MHz with 51.9 degrees of margin.
proc write_loopgain {folder} {
    set rows {}
    for {set index 0} {$index <= 280} {incr index} {
        set freq [expr {1e3 * 10 ** ($index / 40.0)}]
        set value [list 1000.0 0.0]
        foreach pole {1e5 1e8} {
            set ratio [expr {$freq / $pole}]
            set scale [expr {1.0 / (1.0 + $ratio**2)}]
            lassign $value re im
            set value [list [expr {($re + $im * $ratio) * $scale}] [expr {($im - $re * $ratio) * $scale}]]
        }
        lappend rows [concat $freq $value]
    }
    write_table [file join $folder loopgain.dat] {frequency loop loop} $rows
}

test loopgain-1.1 {unity-gain frequency, margin and gain at the lowest frequency} -body {
    set folder [new_run loopgain_poles]
    write_loopgain $folder
    lassign [run_post [list SIGNOFF_DIR $folder] loopgain] code figures
    list $code [near [dict get $figures ugf_mhz] 78.6 0.2] [near [dict get $figures pm_deg] 51.9 0.2] \
        [near [dict get $figures dc_db] 60.0 1e-3]
} -result {0 1 1 1}

test loopgain-2.1 {real loop column fails} -body {
    set folder [new_run loopgain_real]
    write_table [file join $folder loopgain.dat] {frequency loop} {{1e3 1000} {1e4 999}}
    lassign [run_post [list SIGNOFF_DIR $folder] loopgain] code figures error_text
    list $code [string match {*not one complex vector*} $error_text]
} -result {1 1}

#------------------------------------------------------------------------------
# im3
#------------------------------------------------------------------------------

# Two tones of half the EMF each through y = a1 s + a3 s^3 over a DC offset,
# on an even 50 ps grid from 0 to the given number of beat periods. Each
# product in extra is a frequency and an amplitude added on top.
proc write_im3 {folder emf_text a1 a3 {extra {}} {beats 1.5}} {
    set x [expr {$emf_text / 2.0}]
    set two_pi [expr {2.0 * acos(-1.0)}]
    set step 50e-12
    set count [expr {int(round($beats * 200e-9 / $step))}]
    set rows {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $step}]
        set s [expr {$x * (cos($two_pi * 2.440e9 * $time) + cos($two_pi * 2.445e9 * $time + 0.3))}]
        set y [expr {0.2 + $a1 * $s + $a3 * $s**3}]
        foreach {freq amplitude} $extra {
            set y [expr {$y + $amplitude * sin($two_pi * $freq * $time + 1.1)}]
        }
        lappend rows [list $time $y]
    }
    write_table [file join $folder im3_$emf_text.dat] {time vd} $rows
}

# Intercept of the cubic's two-tone products at tone amplitude x
proc cubic_intercept_dbm {x a1 a3} {
    set fund [expr {$a1 * $x + 2.25 * $a3 * $x**3}]
    set im3 [expr {0.75 * abs($a3) * $x**3}]
    expr {10.0 * log10($x**2 * $fund / $im3 / 100.0 / 1e-3)}
}

set im3_options {--tones 2.440e9,2.445e9 --beats 1}

test im3-1.1 {compressing cubic, levels sorted by EMF, worst level taken} -body {
    set folder [new_run im3_cubic]
    foreach emf {0.02 4e-3} {
        write_im3 $folder $emf 5.0 -300.0
    }
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures
    list $code \
        [near [dict get $figures pin_dbm_1] -43.9794 1e-4] \
        [near [dict get $figures tone_v_1] 0.002 1e-12] \
        [near [dict get $figures fund_v_1] [expr {5.0 * 0.002 - 2.25 * 300.0 * 0.002**3}] 1e-8] \
        [near [dict get $figures im3_v_1] [expr {0.75 * 300.0 * 0.002**3}] 1e-9] \
        [near [dict get $figures iip3_dbm_1] [cubic_intercept_dbm 0.002 5.0 -300.0] 1e-3] \
        [near [dict get $figures pin_dbm_2] -30.0 1e-4] \
        [near [dict get $figures tone_v_2] 0.01 1e-12] \
        [near [dict get $figures fund_v_2] 0.049325 1e-8] \
        [near [dict get $figures im3_v_2] 225e-6 1e-9] \
        [near [dict get $figures iip3_dbm] [cubic_intercept_dbm 0.01 5.0 -300.0] 1e-3] \
        [near [dict get $figures im3_slope] 3.0 1e-3] \
        [dict exists $figures pin_dbm_3]
} -result {0 1 1 1 1 1 1 1 1 1 1 1 0}

test im3-1.2 {larger product below the tones sets the intercept} -body {
    set folder [new_run im3_low]
    foreach emf {0.01 0.02} {
        write_im3 $folder $emf 5.0 0.0 [list 2.435e9 [expr {2e-4 * $emf / 0.02}] 2.450e9 [expr {1e-4 * $emf / 0.02}]]
    }
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures
    list $code [near [dict get $figures im3_v_2] 2e-4 1e-9] \
        [near [dict get $figures iip3_dbm_2] [expr {10.0 * log10(0.01**2 * 0.05 / 2e-4 / 0.1)}] 1e-3]
} -result {0 1 1}

test im3-1.3 {larger product above the tones sets the intercept} -body {
    set folder [new_run im3_high]
    foreach emf {0.01 0.02} {
        write_im3 $folder $emf 5.0 0.0 [list 2.435e9 [expr {1e-4 * $emf / 0.02}] 2.450e9 [expr {2e-4 * $emf / 0.02}]]
    }
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures
    list $code [near [dict get $figures im3_v_2] 2e-4 1e-9] \
        [near [dict get $figures iip3_dbm_2] [expr {10.0 * log10(0.01**2 * 0.05 / 2e-4 / 0.1)}] 1e-3]
} -result {0 1 1}

test im3-2.1 {one level fails} -body {
    set folder [new_run im3_one]
    write_im3 $folder 0.02 5.0 -300.0
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures error_text
    list $code [dict size $figures] [string match {*at least 2 levels*} $error_text]
} -result {1 0 1}

test im3-1.4 {one level is enough where --min-levels allows it, with no slope} -body {
    set folder [new_run im3_single]
    write_im3 $folder 0.02 5.0 -300.0
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options --min-levels 1] code figures
    list $code [near [dict get $figures iip3_dbm] [cubic_intercept_dbm 0.01 5.0 -300.0] 1e-3] \
        [dict exists $figures im3_slope] [dict exists $figures pin_dbm_2]
} -result {0 1 0 0}

test im3-2.8 {--min-levels under 1 fails} -body {
    set folder [new_run im3_least]
    write_im3 $folder 0.02 5.0 -300.0
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options --min-levels 0] code figures error_text
    list $code [dict size $figures] [string match {*--min-levels must be a whole number*} $error_text]
} -result {1 0 1}

test im3-2.2 {no data files fail} -body {
    set folder [new_run im3_none]
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures error_text
    list $code [dict size $figures] [string match {*found 0 im3_<EMF>.dat*} $error_text]
} -result {1 0 1}

test im3-2.3 {record shorter than a beat period fails} -body {
    set folder [new_run im3_short]
    foreach emf {0.004 0.02} {
        write_im3 $folder $emf 5.0 -300.0 {} 0.8
    }
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures error_text
    list $code [dict size $figures] [string match {*under the 1 beat periods*} $error_text]
} -result {1 0 1}

test im3-2.4 {uneven grid fails} -body {
    set folder [new_run im3_uneven]
    foreach emf {0.004 0.02} {
        write_im3 $folder $emf 5.0 -300.0
    }
    set path [file join $folder im3_0.02.dat]
    set table [::echtr::read_table $path]
    set rows [lindex $table 1]
    lset rows end-100 0 [expr {[lindex $rows end-100 0] + 10e-12}]
    write_table $path {time vd} $rows
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures error_text
    list $code [dict size $figures] [string match {*not evenly spaced*} $error_text]
} -result {1 0 1}

test im3-2.5 {garbled line fails} -body {
    set folder [new_run im3_garbled]
    foreach emf {0.004 0.02} {
        write_im3 $folder $emf 5.0 -300.0
    }
    set channel [open [file join $folder im3_0.02.dat] a]
    puts $channel " 3.0e-07  nan"
    close $channel
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures error_text
    list $code [dict size $figures] [string match {*im3_0.02.dat:*not a number*} $error_text]
} -result {1 0 1}

test im3-2.6 {missing vd column fails} -body {
    set folder [new_run im3_column]
    foreach emf {0.004 0.02} {
        write_table [file join $folder im3_$emf.dat] {time v(mixp)} {{0 0} {1e-9 0}}
    }
    lassign [run_post [list SIGNOFF_DIR $folder] im3 {*}$im3_options] code figures error_text
    list $code [string match {*column vd missing*} $error_text]
} -result {1 1}

test im3-2.7 {tones must be given} -body {
    set folder [new_run im3_tones]
    foreach emf {0.004 0.02} {
        write_im3 $folder $emf 5.0 -300.0
    }
    lassign [run_post [list SIGNOFF_DIR $folder] im3] code figures error_text
    list $code [string match {*--tones is required*} $error_text]
} -result {1 1}

#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

test usage-1.1 {unknown kind exits with usage} -body {
    lindex [run_post {} psr] 0
} -result 2

test usage-1.2 {no kind exits with usage} -body {
    lindex [run_post {}] 0
} -result 2

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
