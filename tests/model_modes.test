#------------------------------------------------------------------------------
# model_modes.test    Tests of the model's modes, band and inputs
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file normalize [info script]]] model_support.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

# Each fundamental of two tones of amplitude A is a1 A + (9/4) a3 A^3, with
# the low-gain term at its angle.
proc two_tone_gain_db {a1 a3 amplitude {angle 0.0}} {
    set radians [expr {$angle * acos(-1.0) / 180.0}]
    set term [expr {2.25 * $a3 * $amplitude**2}]
    expr {20.0 * log10(hypot($a1 + $term * cos($radians), $term * sin($radians)))}
}

proc two_tone_at {folder name amplitude lowgain} {
    set samples [tone_record [list $folder] $name amplitude $amplitude lowgain $lowgain start 50e-9]
    ::echtr::model::two_tone $samples $amplitude
}

# Output amplitude at each level of the sweep testbench, as {dbm amplitude}
# rows, and the largest output sample.
proc level_sweep {folder name args} {
    set work [new_folder ${name}_sweep]
    set samples [file join $work sweep.dat]
    run_bench [list $folder] $name [file join $::cases echtr_sweep_tb.sv] \
        [concat +samples=$samples [lmap {key value} $args {format +%s=%s $key $value}]]
    set table [::echtr::read_table $samples]
    set rows {}
    set peak 0.0
    foreach dbm [lsort -unique -real [::echtr::column $table dbm]] {
        set times {}
        set values {}
        foreach row [lindex $table 1] {
            lassign $row level time value
            if {$level == $dbm} {
                lappend times $time
                lappend values $value
                set peak [expr {max($peak, abs($value))}]
            }
        }
        lappend rows [list $dbm [lindex [::echtr::tone_amplitudes $times $values 2.44e9] 0]]
    }
    list $rows $peak
}

# Levels at which the output amplitude fails to rise.
proc falls {rows} {
    set found {}
    set previous -Inf
    foreach row $rows {
        lassign $row dbm amplitude
        if {!($amplitude > $previous)} {
            lappend found $dbm
        }
        set previous $amplitude
    }
    return $found
}

proc high_vsat {a1 a3} {
    expr {sqrt($a1**3 / (3.0 * abs($a3)))}
}

proc low_vlim {a1 a3} {
    expr {sqrt(4.0 * $a1**3 / (9.0 * $a3))}
}

#------------------------------------------------------------------------------
# Intercept and angle
#------------------------------------------------------------------------------

# Intercepts of 5.1 and -0.5 dBm in the high-gain mode, through a flat band.
# At -30 dBm a tone the limiter's fifth-order term moves them by 0.03 dB.
test intercept-1.1 {high-gain a1 6.5 and a3 -27 give back their intercept and gain} {
    set folder [corner_folder high_known high_band $flat_band]
    set result [two_tone_at $folder high_known 0.01 0]
    list [near [dict get $result iip3_dbm] [::echtr::iip3_dbm 6.5 -27.0] 0.05] \
        [near [dict get $result gain_db] [two_tone_gain_db 6.5 -27.0 0.01] 0.002]
} {1 1}

test intercept-1.2 {high-gain a1 4 and a3 -60 give back their intercept and gain} {
    set folder [corner_folder high_low high_a1 4.0 high_a3 -60.0 high_band $flat_band]
    set result [two_tone_at $folder high_low 0.01 0]
    list [near [dict get $result iip3_dbm] [::echtr::iip3_dbm 4.0 -60.0] 0.05] \
        [near [dict get $result gain_db] [two_tone_gain_db 4.0 -60.0 0.01] 0.002]
} {1 1}

# Low-gain a1 0.25 and a3 0.05 put the intercept at +18.3 dBm, and the
# tones are at -10 dBm each, as the low-gain bench drives them. The more
# the term is in phase, the harder the limiter is driven to bound it, and
# its fifth-order part lifts the intercept by 0.11 dB at -45.7 degrees and
# 0.18 dB at 0 degrees.
foreach {index angle tolerance} {1 -105.5 0.1 2 90.0 0.1 3 -135.0 0.1 4 -45.7 0.15 5 0.0 0.25} {
    test intercept-2.$index "low-gain a1 0.25 and a3 0.05 at $angle degrees give back their intercept" {
        set folder [corner_folder low_known_$index angle $angle low_band $flat_band]
        set result [two_tone_at $folder low_known_$index 0.1 1]
        list [near [dict get $result iip3_dbm] [::echtr::iip3_dbm 0.25 0.05] $tolerance] \
            [near [dict get $result gain_db] [two_tone_gain_db 0.25 0.05 0.1 $angle] 0.01]
    } {1 1}
}

# The term comes back from the fundamental at 0.01 and 0.3 V, where the
# fifth-order part of the limiter is about 1 % of the third.
foreach {index angle} {1 -105.5 2 90.0 3 -135.0} {
    test angle-1.$index "the low-gain third-order term keeps its angle of $angle degrees" {
        set folder [corner_folder angle_$index angle $angle low_band $flat_band]
        lassign [third_order_angle [list $folder] angle_$index 0.01 0.3] a1 a3 found
        list [near $a1 0.25 0.001] [near $a3 0.05 0.002] \
            [near [expr {fmod($found - $angle + 540.0, 360.0) - 180.0}] 0.0 2.0]
    } {1 1 1}
}

#------------------------------------------------------------------------------
# Strong signals
#------------------------------------------------------------------------------

test strong-1.1 {the high-gain output rises with every level up to +19 dBm and stays within vsat} {
    set folder [corner_folder strong_high]
    lassign [level_sweep $folder strong_high lowgain 0] rows peak
    set at_10dbm [lindex [lsearch -exact -inline -real -index 0 $rows 10.0] 1]
    list [falls $rows] [expr {$peak <= [high_vsat 6.5 -27.0] * (1.0 + 1e-12)}] \
        [expr {$at_10dbm > [high_vsat 6.5 -27.0]}]
} {{} 1 1}

foreach {index angle} {1 -105.5 2 90.0 3 0.0 4 180.0} {
    test strong-2.$index "the low-gain output at $angle degrees rises with every level and stays within its limit" {
        set folder [corner_folder strong_low_$index angle $angle]
        lassign [level_sweep $folder strong_low_$index lowgain 1] rows peak
        list [falls $rows] [expr {$peak <= [low_vlim 0.25 0.05] * (1.0 + 1e-9)}]
    } {{} 1}
}

test strong-3.1 {a bare cubic with the low-gain a1 and a3 would fold over before +19 dBm} {
    set rows {}
    for {set level 0} {$level < 20} {incr level} {
        set dbm [expr {-38.0 + 3.0 * $level}]
        set amplitude [::echtr::model::pin_amplitude $dbm]
        lappend rows [list $dbm [expr {abs(0.25 * $amplitude - 0.75 * 0.05 * $amplitude**3)}]]
    }
    expr {[llength [falls $rows]] > 0}
} 1

#------------------------------------------------------------------------------
# Enable, mode and DC
#------------------------------------------------------------------------------

test enable-1.1 {en low gives the low-gain response whatever lowgain is} {
    set folder [corner_folder enable_low]
    set texts [lmap {en lowgain} {1 1 0 0 0 1} {
        read_file [tone_record [list $folder] enable_${en}_$lowgain en $en lowgain $lowgain]
    }]
    list [string equal [lindex $texts 0] [lindex $texts 1]] [string equal [lindex $texts 0] [lindex $texts 2]]
} {1 1}

test enable-1.2 {en high with lowgain low gives the high-gain response} {
    set folder [corner_folder enable_high]
    set high [::echtr::model::two_tone [tone_record [list $folder] enable_high_on en 1 lowgain 0 start 50e-9] 0.01]
    set low [::echtr::model::two_tone [tone_record [list $folder] enable_high_off en 0 lowgain 0 start 50e-9] 0.01]
    list [near [dict get $high gain_db] [expr {20.0 * log10(6.5)}] 0.1] \
        [near [dict get $low gain_db] [expr {20.0 * log10(0.25)}] 0.1]
} {1 1}

test enable-1.3 {the model starts settled in the high-gain state} {
    set folder [corner_folder start_settled taus {en_rise 1e-6 lowgain_rise 1e-6 lowgain_fall 1e-6}]
    lassign [record_columns [tone_record [list $folder] start_settled tone2 0]] times values
    set early [lindex [::echtr::tone_amplitudes [lrange $times 2000 4499] [lrange $values 2000 4499] 2.44e9] 0]
    set late [lindex [::echtr::tone_amplitudes [lrange $times end-2499 end] [lrange $values end-2499 end] 2.44e9] 0]
    near [expr {$early / $late}] 1.0 0.005
} 1

proc dc_record {folder name args} {
    set work [new_folder ${name}_dc]
    set samples [file join $work dc.dat]
    run_bench [list $folder] $name [file join $::cases echtr_dc_tb.sv] \
        [concat +samples=$samples [lmap {key value} $args {format +%s=%s $key $value}]]
    record_columns $samples
}

foreach {index lowgain} {1 0 2 1} {
    test dc-1.$index "DC from time zero gives exactly 0.0 out, lowgain $lowgain" {
        set folder [corner_folder dc_zero_$index]
        lassign [dc_record $folder dc_zero_$index offset 0.3 lowgain $lowgain] times values
        lsort -unique -real $values
    } 0.0

    # The tone's output is 0.065 V in the high-gain mode and 2.5 mV in the
    # low-gain one, and the offset would give 1.95 V and 75 mV.
    test dc-2.$index "an offset that steps under a tone is blocked, lowgain $lowgain" {
        set folder [corner_folder dc_step_$index]
        lassign [dc_record $folder dc_step_$index offset 0.3 tone 0.01 step_at 20e-9 lowgain $lowgain] \
            times values
        set times [lrange $times 5000 end]
        set values [lrange $values 5000 end]
        set gain [expr {$lowgain ? 0.25 : 6.5}]
        set tone [lindex [::echtr::tone_amplitudes $times $values 2.44e9] 0]
        set mean [expr {[::tcl::mathop::+ {*}$values] / [llength $values]}]
        list [near [expr {$tone / (0.01 * $gain)}] 1.0 0.01] [expr {abs($mean) < 1e-4 * $tone}]
    } {1 1}
}

#------------------------------------------------------------------------------
# Band
#------------------------------------------------------------------------------

# At 10 ps a sample the trapezoidal rule moves the 6.3 GHz gain by about
# 0.2 dB in the high-gain band and 0.5 dB in the low-gain one.
foreach {index mode lowgain a1 band} [list 1 high 0 6.5 $high_band 2 low 1 0.25 $low_band] {
    test band-1.$index "the $mode-gain mode follows its band at 1.2, 2.44 and 6.3 GHz" {
        set folder [corner_folder band_$mode]
        lmap freq {1.2e9 2.44e9 6.3e9} tolerance {0.1 0.05 0.6} {
            set gain [expr {[tone_gain [list $folder] band_${mode}_$freq $freq lowgain $lowgain]
                            - 20.0 * log10($a1)}]
            near $gain [::echtr::band::gain_db $band $freq] $tolerance
        }
    } {1 1 1}
}

# Steps of 6 and 14 ps in turn, with the output's phasor read on its own
# uneven times.
test band-2.1 {uneven steps keep the band and the in-band gain} {
    set folder [corner_folder band_uneven]
    set work [new_folder band_uneven_data]
    set results {}
    foreach freq {2.44e9 6.3e9} {
        set samples [file join $work uneven_$freq.dat]
        run_bench [list $folder] band_uneven [file join $::cases echtr_uneven_tb.sv] \
            [list +samples=$samples +tone=$freq]
        lassign [record_columns $samples] times values
        lassign [::echtr::phasor::fundamentals $times [list $values] $freq 50e-9 [lindex $times end]] output
        set gain [expr {20.0 * log10([::echtr::cabs $output] / 0.001 / 6.5)}]
        lappend results [near $gain [::echtr::band::gain_db $high_band $freq] [expr {$freq < 3e9 ? 0.05 : 0.6}]]
    }
    return $results
} {1 1}

#------------------------------------------------------------------------------
# Unknown inputs
#------------------------------------------------------------------------------

# Runs one case of the unknown-input testbench and returns the count of
# $error reports and of NaN samples, and whether every other sample is a
# number.
proc unknown_case {name} {
    set folder [corner_folder unknown_$name]
    set work [new_folder unknown_${name}_data]
    set samples [file join $work unknown.dat]
    set log [run_bench [list $folder] unknown_$name [file join $::cases echtr_unknown_tb.sv] \
        [list +samples=$samples +case=$name]]
    set errors [regexp -all -line {^ERROR: .*echtr: } $log]
    set nans 0
    set numbers 1
    foreach line [lrange [split [string trim [read_file $samples]] \n] 1 end] {
        set value [lindex $line 1]
        if {[string match -nocase *nan* $value]} {
            incr nans
        } elseif {![string is double -strict $value]} {
            set numbers 0
        }
    }
    list $errors $nans $numbers
}

test unknown-1.1 {en unknown twice gives one error each time and NaN while it lasts} {
    unknown_case en_x
} {2 1500 1}

test unknown-1.2 {en high impedance gives an error and NaN} {
    unknown_case en_z
} {1 1000 1}

test unknown-1.3 {lowgain unknown with en high gives an error and NaN} {
    unknown_case lowgain_x_en_high
} {1 1000 1}

test unknown-1.4 {lowgain high impedance with en high gives an error and NaN} {
    unknown_case lowgain_z_en_high
} {1 1000 1}

test unknown-1.5 {lowgain unknown with en low is no error} {
    unknown_case lowgain_x_en_low
} {0 0 1}

test unknown-1.6 {inputs driven late in time zero are no error} {
    unknown_case time_zero
} {0 0 1}

test unknown-1.7 {inputs never driven give one error and NaN throughout} {
    unknown_case undriven
} {1 6000 1}

file delete -force $scratch
cleanupTests
