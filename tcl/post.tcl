#------------------------------------------------------------------------------
# post.tcl    Figures from the ECHTR bench data files
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval ::echtr::post {
    # Options of each kind and their defaults, {} where one must be given.
    # The current floor is half the 5.2 mA typical budget, under which the
    # bias counts as never started and no figure may be printed.
    variable options {
        sp       {band none}
        noise    {freq 2.44e9 rsrc 50}
        tran     {freq 2.44e9 periods 40 max-fit-error 5}
        im3      {tones {} beats 1 min-levels 2}
        startup  {ramp-end 10e-6 enable-at 0 tolerance 0.02 min-current-ma 2.6}
        function {freq 2.44e9 emf 0.02 on {} off {} pulse {} min-current-ma 2.6}
        loop     {step-at {} min-step-mv {} tolerance 0.02 min-current-ma 2.6}
        loopgain {}
    }
    variable figures {}
}

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

proc ::echtr::post::figure {name value} {
    variable figures
    lappend figures $name $value
}

proc ::echtr::post::window {settings name} {
    set text [dict get $settings $name]
    set bounds [split $text ,]
    if {[llength $bounds] != 2} {
        error "--$name must be T0,T1, got \"$text\""
    }
    lmap bound $bounds {::echtr::parse_number [string trim $bound] --$name}
}

proc ::echtr::post::check_current {idd_ma minimum_ma what} {
    if {$idd_ma < $minimum_ma} {
        error [format "%s supply current %.4g mA is under %.4g mA, so the bias has not started" \
            $what $idd_ma $minimum_ma]
    }
}

#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

proc ::echtr::post::sp {settings} {
    set table [::echtr::read_table [file join [::echtr::run_dir] sp.dat]]
    set sweep [list \
        [::echtr::column $table frequency] \
        [::echtr::complex_column $table S_1_1] \
        [::echtr::complex_column $table S_1_2] \
        [::echtr::complex_column $table S_2_1] \
        [::echtr::complex_column $table S_2_2]]
    lassign [::echtr::mu_min {*}$sweep] mu freq
    figure mu_min     $mu
    figure mu_min_ghz [expr {$freq / 1e9}]

    # second minimum below the band, which falls as the windings' Q rises
    if {[dict get $settings band] ne "none"} {
        lassign [window $settings band] low high
        lassign [::echtr::mu_band_min {*}$sweep $low $high] mu freq
        figure mu_band_min $mu
        figure mu_band_ghz [expr {$freq / 1e9}]
    }
}

proc ::echtr::post::noise {settings} {
    if {![info exists ::env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set"
    }
    set temp_c [::echtr::parse_number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP]

    set freq [::echtr::option_number $settings freq]
    set rsrc [::echtr::option_number $settings rsrc]
    set table [::echtr::read_table [file join [::echtr::run_dir] noise.dat]]
    set density [::echtr::interpolate \
        [::echtr::column $table frequency] \
        [::echtr::column $table inoise_spectrum] $freq]
    figure nf_db [::echtr::noise_figure $density $temp_c $rsrc]
}

proc ::echtr::post::tran {settings} {
    set freq [::echtr::option_number $settings freq]
    set periods [::echtr::option_number $settings periods]
    set max_error [::echtr::option_number $settings max-fit-error]

    set levels [::echtr::single_tone_levels [::echtr::run_dir] $freq $periods]
    set fit [::echtr::third_order_fit $levels $max_error]
    set a1 [dict get $fit a1]
    set a3 [dict get $fit a3]
    if {$a1 * $a3 > 0} {
        puts stderr "post.tcl: a3 has the sign of a1, so the stage expands"
    }

    figure a1            $a1
    figure a3            $a3
    figure iip3_dbm      [::echtr::iip3_dbm $a1 $a3]
    figure fit_error_pct [dict get $fit error_pct]
    figure levels_fitted [dict get $fit levels_fitted]
    set index 0
    foreach level $levels {
        figure gain_db_[incr index] [dict get $level gain_db]
    }
}

# Two equal tones at each level, one file a level. The record is the last
# whole beat periods of an even grid, and the intercept is the worse side's.
proc ::echtr::post::im3 {settings} {
    variable ::echtr::r_reference
    set text [dict get $settings tones]
    set tones [split $text ,]
    if {[llength $tones] != 2} {
        error "--tones must be F1,F2, got \"$text\""
    }
    lassign [lmap tone $tones {::echtr::parse_number [string trim $tone] --tones}] low high
    if {!($low > 0 && $high > $low)} {
        error "--tones must be two rising frequencies, got \"$text\""
    }
    set beats [::echtr::option_number $settings beats]
    if {$beats < 1 || $beats != int($beats)} {
        error "--beats must be a whole number of at least 1, got $beats"
    }
    set beat [expr {1.0 / ($high - $low)}]
    set freqs [list $low $high [expr {2*$low - $high}] [expr {2*$high - $low}]]

    set least [::echtr::option_number $settings min-levels]
    if {$least < 1 || $least != int($least)} {
        error "--min-levels must be a whole number of at least 1, got $least"
    }
    set levels [::echtr::level_files [::echtr::run_dir] im3_ [expr {int($least)}]]

    # tones and products at each level
    set index 0
    set worst {}
    set products {}
    foreach level $levels {
        lassign $level emf path
        set table [::echtr::read_table $path]
        set times [::echtr::column $table time]
        set vd [::echtr::column $table vd]
        set count [llength $times]
        if {$count < 2} {
            error "[file tail $path] holds $count samples"
        }
        set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
        set wanted [expr {int(round($beats * $beat / $step))}]
        if {$wanted > $count} {
            error [format "%s spans %.4g s, under the %d beat periods of %.4g s asked for" \
                [file tail $path] [expr {$step * ($count - 1)}] [expr {int($beats)}] $beat]
        }
        set first [expr {$count - $wanted}]
        lassign [::echtr::tone_amplitudes [lrange $times $first end] [lrange $vd $first end] $freqs] \
            fund_low fund_high im3_low im3_high

        set tone [::echtr::source_amplitude $emf]
        set iip3 [::echtr::two_tone_iip3_dbm $tone $fund_low $fund_high $im3_low $im3_high]
        set im3 [expr {max($im3_low, $im3_high)}]
        incr index
        figure pin_dbm_$index  [expr {10.0 * log10($tone**2 / (2.0 * $r_reference) / 1e-3)}]
        figure tone_v_$index   $tone
        figure fund_v_$index   [expr {0.5 * ($fund_low + $fund_high)}]
        figure im3_v_$index    $im3
        figure iip3_dbm_$index $iip3
        if {$worst eq "" || $iip3 < $worst} {
            set worst $iip3
        }
        lappend products [list $tone $im3]
    }

    # a third-order product rises 3 dB for every dB of the tones
    if {[llength $products] > 1} {
        lassign [lindex $products 0] tone_first im3_first
        lassign [lindex $products end] tone_last im3_last
        figure im3_slope [expr {log10($im3_last / $im3_first) / log10($tone_last / $tone_first)}]
    }
    figure iip3_dbm $worst
}

# Settling counts from the later of the ramp's end and EN's rise. A bias
# that already draws current before a late EN rises is a bench fault.
proc ::echtr::post::startup {settings} {
    set ramp_end [::echtr::option_number $settings ramp-end]
    set enable_at [::echtr::option_number $settings enable-at]
    set tolerance [::echtr::option_number $settings tolerance]
    set minimum_ma [::echtr::option_number $settings min-current-ma]
    set reference [expr {max($ramp_end, $enable_at)}]

    set table [::echtr::read_table [file join [::echtr::run_dir] startup.dat]]
    set times [::echtr::column $table time]
    set idd [::echtr::column $table idd]
    ::echtr::check_ascending $times time
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$last - $reference < 1e-6} {
        error "the run ends at $last s, less than 1 us after the settling starts at $reference s"
    }

    if {$enable_at > $ramp_end} {
        set before [::echtr::mean_over $times $idd $ramp_end $enable_at]
        if {$before * 1e3 >= $minimum_ma} {
            error [format "supply current %.4g mA before EN rises at %g s, so EN was not low" \
                [expr {$before * 1e3}] $enable_at]
        }
    }

    set final [::echtr::mean_over $times $idd [expr {$last - 0.05 * ($last - $first)}] $last]
    check_current [expr {$final * 1e3}] $minimum_ma final
    set settled [::echtr::settle_time $times $idd $final $tolerance]
    set settle [expr {max(0.0, $settled - $reference)}]

    figure settle_us    [expr {$settle * 1e6}]
    figure idd_final_ma [expr {$final * 1e3}]
}

proc ::echtr::post::function {settings} {
    set freq [::echtr::option_number $settings freq]
    set emf [::echtr::option_number $settings emf]
    set minimum_ma [::echtr::option_number $settings min-current-ma]
    lassign [window $settings on] on_start on_end
    lassign [window $settings off] off_start off_end
    lassign [window $settings pulse] pulse_start pulse_end

    set table [::echtr::read_table [file join [::echtr::run_dir] function.dat]]
    set times [::echtr::column $table time]
    set vd [::echtr::column $table vd]
    set idd [::echtr::column $table idd]

    set on_current [::echtr::mean_over $times $idd $on_start $on_end]
    set off_current [::echtr::mean_over $times $idd $off_start $off_end]
    set on_amplitude [::echtr::amplitude $times $vd $freq $on_start $on_end]
    set pulse_amplitude [::echtr::amplitude $times $vd $freq $pulse_start $pulse_end]
    check_current [expr {$on_current * 1e3}] $minimum_ma enabled

    figure gain_db        [::echtr::gain_db $on_amplitude $emf]
    figure on_current_ma  [expr {$on_current * 1e3}]
    figure off_current_ua [expr {$off_current * 1e6}]
    figure pulse_gain_db  [::echtr::gain_db $pulse_amplitude $emf]
}

proc ::echtr::post::loop {settings} {
    set step_at [::echtr::option_number $settings step-at]
    set minimum_mv [::echtr::option_number $settings min-step-mv]
    set tolerance [::echtr::option_number $settings tolerance]
    set minimum_ma [::echtr::option_number $settings min-current-ma]

    set table [::echtr::read_table [file join [::echtr::run_dir] loop.dat]]
    set times [::echtr::column $table time]
    set vbias [::echtr::column $table vbias]
    set m1 [::echtr::column $table m1]
    set idd [::echtr::column $table idd]

    set first [lindex $times 0]
    set last [lindex $times end]
    set idd_ma [expr {[::echtr::mean_over $times $idd $first $last] * 1e3}]
    check_current $idd_ma $minimum_ma loop

    set response [::echtr::step_overshoot $times $vbias $step_at $tolerance]
    set step_mv [expr {[dict get $response step] * 1e3}]
    if {abs($step_mv) < $minimum_mv} {
        error [format "VBIAS moved %.4g mV, under the %.4g mV that the step must give" $step_mv $minimum_mv]
    }
    set final_start [expr {$last - 0.1 * ($last - $step_at)}]
    set m1_step [expr {[::echtr::mean_over $times $m1 $final_start $last]
                       - [::echtr::mean_over $times $m1 $first $step_at]}]

    figure overshoot_pct  [dict get $response overshoot_pct]
    figure vbias_step_mv  $step_mv
    figure m1_step_ua     [expr {$m1_step * 1e6}]
    figure idd_ma         $idd_ma
}

proc ::echtr::post::loopgain {settings} {
    set table [::echtr::read_table [file join [::echtr::run_dir] loopgain.dat]]
    set margin [::echtr::loop_margin \
        [::echtr::column $table frequency] \
        [::echtr::complex_column $table loop]]
    figure ugf_mhz [expr {[dict get $margin ugf] / 1e6}]
    figure pm_deg  [dict get $margin pm]
    figure dc_db   [dict get $margin dc_db]
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::post::main {arguments} {
    ::echtr::kind_main ::echtr::post post.tcl $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::post::main $argv]
}
