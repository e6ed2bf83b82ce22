#------------------------------------------------------------------------------
# plot_fit.tcl    Band and intercept plots of both modes
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {
    variable band_files {high {band_high.dat echtr_high.svh HIGH} low {band_low.dat echtr_low.svh LOW}}
    variable band_checks {2.44e9 gain_ac_db 1.2e9 gain_1g2_ac_db 6.3e9 gain_6g3_ac_db}
    variable band_tolerance 0.1
}

#------------------------------------------------------------------------------
# Intercepts
#------------------------------------------------------------------------------

# Lines of the fit's fundamental and IM3 in dBV against power per tone.
proc ::echtr::datasheet::fit_lines {a1 a3} {
    string cat \
        "a1 = $a1\n" \
        "a3 = [expr {abs($a3)}]\n" \
        "amplitude(p) = sqrt(0.1 * 10**(p / 10.0))\n" \
        "fundamental(p) = 20 * log10(a1 * amplitude(p))\n" \
        "im3(p) = 20 * log10(0.75 * a3 * amplitude(p)**3)\n"
}

proc ::echtr::datasheet::intercept_axes {low high intercept label} {
    string cat \
        "set xrange \[$low:$high\]\n" \
        "set samples 200\n" \
        "set xlabel 'Available power per tone (dBm)'\n" \
        "set ylabel 'Output, v(MIXP)-v(MIXN) (dBV)'\n" \
        "set key top left box opaque\n" \
        "set arrow 1 from $intercept, graph 0 to $intercept, graph 1 nohead lc rgb '#808080' dt 3\n" \
        "set label 2 sprintf('$label %.2f dBm', $intercept) at $intercept, graph 0.08 right offset -0.5, 0\n"
}

proc ::echtr::datasheet::record_curve {path levels} {
    write_curve $path [lmap level $levels {
        list [dict get $level pin_dbm] [expr {20.0 * log10([dict get $level fund_v])}] \
            [expr {20.0 * log10([dict get $level im3_v])}]
    }]
}

# High-gain mode: the single-tone fit's a1 and a3 against the two-tone record.
proc ::echtr::datasheet::plot_iip3 {figures levels scratch output footer corner} {
    set intercept [dict get $figures iip3_fit_dbm]
    set record [file join $scratch record_$corner.dat]
    record_curve $record $levels

    set low [expr {[dict get [lindex $levels 0] pin_dbm] - 10}]
    set high [expr {$intercept + 5}]
    set script [plot_header $output "High-gain mode, single-tone fit against the two-tone record at $corner" $footer 440]
    append script [fit_lines [dict get $figures a1] [dict get $figures a3]] \
        [intercept_axes $low $high $intercept "fit IIP3"] \
        "plot fundamental(x) with lines [corner_style 0] title 'fit, fundamental', " \
        "im3(x) with lines [corner_style 1] title 'fit, IM3', " \
        "'$record' using 1:2 with points pt 5 ps 1 lc rgb '#2e8b57' title 'two tones, fundamental', " \
        "'$record' using 1:3 with points pt 9 ps 1.2 lc rgb '#2e8b57' title 'two tones, IM3'\n"
    gnuplot [file join $scratch iip3.gp] $script $output
}

# Low-gain mode: the magnitudes of the phasor fit's a1 and a3, with the
# single-tone levels it was made from, against the two-tone record.
proc ::echtr::datasheet::plot_iip3_lowgain {figures levels scratch output footer corner} {
    variable r_reference
    set intercept [dict get $figures iip3_fit_dbm]
    set points [lmap level [dict get $figures levels] {
        lassign $level input_v output_v
        list [expr {10.0 * log10($input_v**2 / (2.0 * $r_reference) / 1e-3)}] [expr {20.0 * log10($output_v)}]
    }]
    set single [file join $scratch single_lowgain_$corner.dat]
    write_curve $single $points
    set record [file join $scratch record_lowgain_$corner.dat]
    record_curve $record $levels

    set low [expr {min([dict get [lindex $levels 0] pin_dbm], [lindex $points 0 0]) - 10}]
    set high [expr {$intercept + 5}]
    set script [plot_header $output "Low-gain mode, phasor fit against the two-tone record at $corner" $footer 440]
    append script [fit_lines [dict get $figures a1] [dict get $figures a3]] \
        [intercept_axes $low $high $intercept "phasor fit IIP3"] \
        "plot fundamental(x) with lines [corner_style 0] title 'fit, fundamental', " \
        "im3(x) with lines [corner_style 1] title 'fit, IM3 (magnitude of a3)', " \
        "'$single' using 1:2 with points pt 7 ps 0.8 lc rgb '#1f4e9c' title 'single tone, transistors', " \
        "'$record' using 1:2 with points pt 5 ps 1 lc rgb '#2e8b57' title 'two tones, fundamental', " \
        "'$record' using 1:3 with points pt 9 ps 1.2 lc rgb '#2e8b57' title 'two tones, IM3'\n"
    gnuplot [file join $scratch iip3_lowgain.gp] $script $output
}

#------------------------------------------------------------------------------
# Band
#------------------------------------------------------------------------------

# The transistors' sweep must give the bench's own figures at 2.44, 1.2 and
# 6.3 GHz, or the sweep and the log are not of one run.
proc ::echtr::datasheet::check_band {frequencies gains figures where} {
    variable band_checks
    variable band_tolerance
    set logs [lmap freq $frequencies {expr {log10($freq)}}]
    foreach {freq name} $band_checks {
        set swept [::echtr::interpolate $logs $gains [expr {log10($freq)}]]
        set printed [dict get $figures $name]
        if {abs($swept - $printed) > $band_tolerance} {
            error [format "%s: the sweep gives %.3f dB at %.3g GHz, not the %s of %.3f dB" \
                $where $swept [expr {$freq / 1e9}] $name $printed]
        }
    }
}

# Two panels, the high-gain and the low-gain mode. Each corner's transistor
# sweep is drawn solid and the model's band-pass, with the model's in-band
# gain at 2.44 GHz, dashed.
proc ::echtr::datasheet::plot_band {results parameters corners scratch output footer netlist} {
    variable band_files
    set panels {}
    foreach mode {high low} {
        lassign [dict get $band_files $mode] data_file - prefix
        set plots {}
        set index 0
        foreach corner $corners {
            set figures [dict get $results $mode $corner]
            lassign [dict get $figures band] frequencies gains
            check_band $frequencies $gains $figures "$data_file at $corner"
            set params [dict get $parameters $mode $corner]
            set offset [dict get $figures gain_model_db]
            set rows [lmap freq $frequencies gain $gains {
                list [expr {$freq / 1e9}] $gain [expr {$offset + [::echtr::band::gain_db $params $freq]}]
            }]
            set data [file join $scratch band_${mode}_$corner.dat]
            write_curve $data $rows
            set style [corner_style $index]
            lappend plots "'$data' using 1:2 with lines $style dt 1 title 'transistors, $corner'"
            lappend plots "'$data' using 1:3 with lines $style dt 2 title 'model, $corner'"
            incr index
        }
        dict set panels $mode $plots
    }

    set script [plot_header $output "" $footer 720]
    append script \
        "unset title\n" \
        "set multiplot layout 2,1 title 'Gain against frequency, $netlist core and model'\n" \
        "set logscale x\n" \
        "set xrange \[0.1:10\]\n" \
        "set xlabel 'Frequency (GHz)'\n" \
        "set ylabel 'Gain (dB)'\n" \
        "set key bottom center box opaque font ',7' maxrows 3\n" \
        "set object 1 rect from 2.40, graph 0 to 2.48, graph 1 behind fillcolor rgb '#eeeeee' fillstyle solid 1.0 noborder\n" \
        "set label 1 'high-gain mode' at graph 0.02, graph 0.92\n" \
        "plot [join [dict get $panels high] {, }]\n" \
        "set label 1 'low-gain mode' at graph 0.02, graph 0.92\n" \
        "plot [join [dict get $panels low] {, }]\n" \
        "unset multiplot\n"
    gnuplot [file join $scratch band.gp] $script $output
}

# Band parameters of both modes at each corner, from the committed model.
proc ::echtr::datasheet::band_parameters {folder corners} {
    variable band_files
    set parameters [dict create]
    foreach mode {high low} {
        lassign [dict get $band_files $mode] - file prefix
        foreach corner $corners {
            dict set parameters $mode $corner [::echtr::band::read_svh [file join $folder $corner $file] $prefix]
        }
    }
    return $parameters
}
