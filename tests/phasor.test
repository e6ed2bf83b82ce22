#------------------------------------------------------------------------------
# phasor.test    Tests of the low-gain phasor fit
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here   [file dirname [file normalize [info script]]]
set phasor [file join $here .. tcl phasor.tcl]
set cases  [file join $here cases]

source [file join $here .. tcl measure.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_phasor_[pid]]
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

proc new_run {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs phasor.tcl with SIGNOFF_DIR set to the folder, or unset for {}, and
# returns the exit status, the figures and the error text.
proc run_fit {folder args} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set ::env(SIGNOFF_DIR) $folder
    }
    set error_file [file join $::scratch stderr.txt]
    set status [catch {exec [info nameofexecutable] $::phasor {*}$args 2> $error_file} output options]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$saved ne ""} {
        set ::env(SIGNOFF_DIR) $saved
    }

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
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code $figures $error_text
}

set freq    2.44e9
set period  [expr {1.0 / $freq}]
set omega   [expr {2.0 * acos(-1.0) * $freq}]
set radian  [expr {acos(-1.0) / 180.0}]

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

# Complex coefficient from a magnitude and an angle in degrees
proc polar {magnitude degrees} {
    list [expr {$magnitude * cos($degrees * $::radian)}] [expr {$magnitude * sin($degrees * $::radian)}]
}

# One level of out = a1 x + (3/4) a3 x^3 with x half the EMF, referred to a
# source of arbitrary phase, over a DC offset and a third harmonic. The
# settings may give noise (uniform, as a fraction of the output), source
# (the EMF written in the vs column) and periods.
proc write_level {folder emf_text a1 a3 {settings {}}} {
    set settings [dict merge {noise 0.0 source {} periods 45 seed 11} $settings]
    set emf [expr {double($emf_text)}]
    set source [dict get $settings source]
    if {$source eq ""} {
        set source $emf
    }
    set x [expr {$emf / 2.0}]
    lassign [::echtr::cmul $a3 [list [expr {0.75 * $x**3}] 0.0]] third_re third_im
    lassign $a1 a1_re a1_im
    set out_re [expr {$a1_re * $x + $third_re}]
    set out_im [expr {$a1_im * $x + $third_im}]
    set size [expr {hypot($out_re, $out_im)}]
    set angle [expr {atan2($out_im, $out_re)}]
    set theta 0.7

    set times [jittered_times [expr {[dict get $settings periods] * $::period}] \
        [expr {$::period / 30}] [dict get $settings seed]]
    set noise [expr {[dict get $settings noise] * $size}]
    set rows {}
    foreach time $times {
        set phase [expr {$::omega * $time + $theta}]
        set vd [expr {0.3 + $size * cos($phase + $angle) + 0.1 * $size * cos(3.0 * $phase + 0.2)
                      + $noise * (2.0 * rand() - 1.0)}]
        lappend rows [list $time $vd [expr {$source * cos($phase)}]]
    }
    write_rows [file join $folder lowgain_$emf_text.dat] {time vd vs} $rows
}

proc write_rows {path names rows} {
    set channel [open $path w]
    puts $channel " [join [lmap name $names {format %-15s $name}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    close $channel
}

# a1 of 0.3 at -174 degrees, and |a3| for an intercept of +15 dBm, where
# (3/4) |a3| A^2 = |a1| with A^2 / 100 ohm = 31.6 mW
set a1      [polar 0.3 -174.0]
set a3_size [expr {4.0 / 3.0 * 0.3 / (100.0 * 10**1.5 * 1e-3)}]

# Names whose text order differs from their numeric order
set emfs    {0.1 0.16 0.25 4e-1}

proc write_levels {folder a3 {settings {}}} {
    foreach emf $::emfs {
        write_level $folder $emf $::a1 $a3 $settings
    }
}

#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

foreach {name degrees} {in-phase 0.0 quadrature 90.0 opposed 180.0 lagging -90.0} {
    test phasor-1.$name "a3 at $degrees degrees to a1 gives back +15 dBm" -body {
        set folder [new_run $name]
        write_levels $folder [polar $a3_size [expr {-174.0 + $degrees}]]
        lassign [run_fit $folder --levels 4] code figures
        set angle [dict get $figures a3_phase_deg]
        list $code \
            [near [dict get $figures iip3_lowgain_dbm] 15.0 0.01] \
            [near [expr {fmod($angle - $degrees + 540.0, 360.0) - 180.0}] 0.0 0.1] \
            [near [dict get $figures a1_db] [expr {20.0 * log10(0.3)}] 1e-3] \
            [near [dict get $figures a1_phase_deg] -174.0 0.01] \
            [dict get $figures levels_fitted]
    } -result {0 1 1 1 1 4}
}

test phasor-1.sorted {levels come in EMF order with their gain and phase} -body {
    set folder [new_run sorted]
    write_levels $folder [polar $a3_size -174.0]
    lassign [run_fit $folder] code figures
    list $code \
        [near [dict get $figures gain_db_1] [expr {20.0 * log10(0.3 * (1 + 0.75 * $a3_size / 0.3 * 0.05**2))}] 1e-4] \
        [near [dict get $figures gain_db_4] [expr {20.0 * log10(0.3 * (1 + 0.75 * $a3_size / 0.3 * 0.2**2))}] 1e-4] \
        [near [dict get $figures phase_deg_4] -174.0 1e-3] \
        [near [dict get $figures term_pct] [expr {100.0 * 0.75 * $a3_size * 0.2**2 / 0.3}] 1e-3] \
        [dict exists $figures gain_db_5]
} -result {0 1 1 1 1 0}

test phasor-1.double {twice the third-order term reads 3 dB lower} -body {
    set folder [new_run double]
    write_levels $folder [polar [expr {2.0 * $a3_size}] -84.0]
    lassign [run_fit $folder] code figures
    list $code [near [dict get $figures iip3_lowgain_dbm] [expr {15.0 - 10.0 * log10(2.0)}] 0.01]
} -result {0 1}

test phasor-1.two {two levels give the intercept, with a note} -body {
    set folder [new_run two]
    foreach emf {0.1 0.4} {
        write_level $folder $emf $a1 [polar $a3_size 0.0]
    }
    lassign [run_fit $folder] code figures error_text
    list $code [near [dict get $figures iip3_lowgain_dbm] 15.0 0.01] \
        [dict exists $figures shift_db] [string match {*note: two levels*} $error_text]
} -result {0 1 0 1}

# With a3 in quadrature the magnitude moves by the square of the term, so
# a magnitude-only fit of the same levels reads the intercept far too high.
test phasor-1.magnitude {a quadrature a3 misleads a magnitude fit} -body {
    set folder [new_run magnitude]
    set a3 [polar $a3_size -84.0]
    write_levels $folder $a3
    lassign [run_fit $folder] code figures
    set inputs {}
    set outputs {}
    foreach emf $emfs {
        set x [expr {$emf / 2.0}]
        lappend inputs $x
        lappend outputs [::echtr::cabs [::echtr::csub [::echtr::cmul $a1 [list $x 0.0]] \
            [::echtr::cmul $a3 [list [expr {-0.75 * $x**3}] 0.0]]]]
    }
    set magnitude [::echtr::cubic_fit $inputs $outputs]
    set misread [::echtr::iip3_dbm [dict get $magnitude a1] [dict get $magnitude a3]]
    list $code [near [dict get $figures iip3_lowgain_dbm] 15.0 0.01] [expr {$misread > 25.0}]
} -result {0 1 1}

#------------------------------------------------------------------------------
# Fits that cannot be made
#------------------------------------------------------------------------------

test phasor-2.one {one level fails} -body {
    set folder [new_run one]
    write_level $folder 0.25 $a1 [polar $a3_size 0.0]
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*at least 2 levels*} $error_text]
} -result {1 0 1}

test phasor-2.none {no level files fail} -body {
    lassign [run_fit [new_run none]] code figures error_text
    list $code [dict size $figures] [string match {phasor.tcl: no fit:*found 0 lowgain_<EMF>.dat*} $error_text]
} -result {1 0 1}

test phasor-2.count {fewer levels than the bench writes fail} -body {
    set folder [new_run count]
    foreach emf {0.1 0.25 0.4} {
        write_level $folder $emf $a1 [polar $a3_size 0.0]
    }
    lassign [run_fit $folder --levels 4] code figures error_text
    list $code [dict size $figures] [string match {*3 levels found where the bench writes 4*} $error_text]
} -result {1 0 1}

test phasor-2.garbled {garbled file fails} -body {
    lassign [run_fit [file join $cases phasor_garbled]] code figures error_text
    list $code [dict size $figures] [string match {*lowgain_0.05.dat:3:*not a number*} $error_text]
} -result {1 0 1}

test phasor-2.unset {missing SIGNOFF_DIR fails} -body {
    lassign [run_fit {}] code figures error_text
    list $code [dict size $figures] [string match {*SIGNOFF_DIR is not set*} $error_text]
} -result {1 0 1}

test phasor-2.column {missing source column fails} -body {
    set folder [new_run column]
    foreach emf {0.1 0.4} {
        write_rows [file join $folder lowgain_$emf.dat] {time vd} {{0 0} {1e-9 0}}
    }
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*column vs missing*} $error_text]
} -result {1 0 1}

test phasor-2.short {run shorter than the periods fails} -body {
    set folder [new_run short]
    foreach emf {0.1 0.4} {
        write_level $folder $emf $a1 [polar $a3_size 0.0] {periods 30}
    }
    lassign [run_fit $folder --periods 40] code figures error_text
    list $code [dict size $figures] [string match {*outside the data*} $error_text]
} -result {1 0 1}

test phasor-2.source {source that disagrees with the name fails} -body {
    set folder [new_run source]
    write_levels $folder [polar $a3_size 0.0]
    write_level $folder 0.25 $a1 [polar $a3_size 0.0] {source 0.3}
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*lowgain_0.25.dat: the source column reads 0.3 V*} $error_text]
} -result {1 0 1}

test phasor-2.jump {a level whose phase jumps fails} -body {
    set folder [new_run jump]
    write_levels $folder [polar $a3_size 0.0]
    write_level $folder 0.25 [polar 0.3 -150.0] [polar $a3_size 24.0]
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*phase jumps by 2* degrees at EMF 0.25 V*} $error_text]
} -result {1 0 1}

test phasor-2.linear {a3 lost in the noise fails} -body {
    set folder [new_run linear]
    foreach emf $emfs seed {3 5 7 9} {
        write_level $folder $emf $a1 {0.0 0.0} [list noise 1e-4 seed $seed]
    }
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*times the noise*} $error_text]
} -result {1 0 1}

# The gain alternates by 0.5 %, against a third-order term of 1.3 % at the
# top level.
test phasor-2.misfit {levels that follow no cubic fail} -body {
    set folder [new_run misfit]
    foreach emf $emfs size {0.3 0.3015 0.3 0.3015} {
        write_level $folder $emf [polar $size -174.0] [polar $a3_size 0.0]
    }
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*the cubic misses the levels*} $error_text]
} -result {1 0 1}

# With a term 24 times the standard one, the term passes 10 % at the two
# upper levels (30.4 % and 11.9 % of a fit of the levels up to each), and the
# two lower ones give the intercept.
test phasor-3.range {a term of 30 % at the top level leaves the two levels inside the range} -body {
    set folder [new_run range]
    write_levels $folder [polar [expr {24.0 * $a3_size}] -174.0]
    lassign [run_fit $folder] code figures error_text
    list $code [dict get $figures levels_fitted] \
        [near [dict get $figures iip3_lowgain_dbm] [expr {15.0 - 10.0 * log10(24.0)}] 0.01] \
        [regexp {note: the third-order term is 30.4 % of the linear one at EMF 0.4 V} $error_text] \
        [regexp {note: the third-order term is 11.9 % of the linear one at EMF 0.25 V} $error_text]
} -result {0 2 1 1 1}

test phasor-3.wide {a term past the range at the two lowest levels fails} -body {
    set folder [new_run wide]
    write_levels $folder [polar [expr {100.0 * $a3_size}] -174.0]
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*at EMF 0.16 V, beyond the cubic range*no two levels are left inside it*} $error_text]
} -result {1 0 1}

# The top level's gain rises 4 % where the cubic of the others gives 1.3 %.
test phasor-2.expanding {a top level past the cubic range fails} -body {
    set folder [new_run expanding]
    foreach emf [lrange $emfs 0 2] {
        write_level $folder $emf $a1 [polar $a3_size -174.0]
    }
    write_level $folder 4e-1 $a1 [polar [expr {3.0 * $a3_size}] -174.0]
    lassign [run_fit $folder] code figures error_text
    list $code [dict size $figures] [string match {*leaving out the highest level fitted moves the intercept*} $error_text]
} -result {1 0 1}

test phasor-2.option {unknown option fails} -body {
    set folder [new_run option]
    write_levels $folder [polar $a3_size 0.0]
    lassign [run_fit $folder --level 4] code figures error_text
    list $code [dict size $figures] [string match {*unknown option --level*} $error_text]
} -result {1 0 1}

#------------------------------------------------------------------------------

file delete -force $scratch
cleanupTests
