#------------------------------------------------------------------------------
# plot_run.tcl    Small-signal, noise, stability and start-up plots
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {}

# Each plot returns its curves' figure at every corner, for a check
# against the row.
proc ::echtr::datasheet::plot_gain_s11 {build corners scratch output footer netlist} {
    set figures {}
    set plots {}
    set index 0
    foreach corner $corners {
        set table [::echtr::read_table [file join [run_folder $build echtr ac $corner] ac.dat]]
        set rows {}
        foreach freq [::echtr::column $table frequency] \
                gain [::echtr::column $table gain_sweep_db] s11 [::echtr::column $table s11_sweep_db] {
            lappend rows [list [expr {$freq / 1e9}] $gain $s11]
        }
        set data [file join $scratch ac_$corner.dat]
        write_curve $data $rows
        dict set figures $corner [::echtr::interpolate \
            [::echtr::column $table frequency] [::echtr::column $table gain_sweep_db] 2.44e9]
        set style [corner_style $index]
        lappend plots "'$data' using 1:2 with lines $style dt 1 title 'gain, $corner'"
        lappend plots "'$data' using 1:3 axes x1y2 with lines $style dt 2 title 'S11, $corner'"
        incr index
    }
    set script [plot_header $output "Gain and S11 against frequency, $netlist core" $footer]
    append script \
        "set xlabel 'Frequency (GHz)'\n" \
        "set ylabel 'Gain (dB)'\n" \
        "set y2label 'S11 (dB)'\n" \
        "set ytics nomirror\n" \
        "set y2tics\n" \
        "set key bottom left box opaque font ',8' maxrows 3\n" \
        "set object 1 rect from 2.40, graph 0 to 2.48, graph 1 behind fillcolor rgb '#eeeeee' fillstyle solid 1.0 noborder\n" \
        "plot [join $plots {, }]\n"
    gnuplot [file join $scratch gain_s11.gp] $script $output
    return $figures
}

proc ::echtr::datasheet::plot_nf {config build corners scratch output footer netlist} {
    set figures {}
    set plots {}
    set index 0
    foreach corner $corners {
        set temp_c [dict get [corner $config $corner] temp]
        set table [::echtr::read_table [file join [run_folder $build echtr noise $corner] noise.dat]]
        set data [file join $scratch nf_$corner.dat]
        set curve [nf_curve $table $temp_c]
        write_curve $data $curve
        dict set figures $corner [::echtr::interpolate \
            [lmap point $curve {lindex $point 0}] [lmap point $curve {lindex $point 1}] 2.44]
        lappend plots "'$data' using 1:2 with linespoints [corner_style $index] pt 7 ps 0.5 title '$corner'"
        incr index
    }
    set script [plot_header $output "Noise figure against frequency, 50 ohm source at 290 K, $netlist core" $footer]
    append script \
        "set xlabel 'Frequency (GHz)'\n" \
        "set ylabel 'NF (dB)'\n" \
        "set autoscale xfix\n" \
        "set key top center horizontal box opaque\n" \
        "set offsets 0, 0, graph 0.15, graph 0.05\n" \
        "plot [join $plots {, }]\n"
    gnuplot [file join $scratch nf.gp] $script $output
    return $figures
}

proc ::echtr::datasheet::plot_mu {build corners scratch output footer netlist} {
    set figures {}
    set plots {}
    set index 0
    foreach corner $corners {
        set table [::echtr::read_table [file join [run_folder $build echtr sp $corner] sp.dat]]
        set data [file join $scratch mu_$corner.dat]
        set curve [mu_curve $table]
        write_curve $data $curve
        dict set figures $corner [tcl::mathfunc::min {*}[lmap point $curve {lindex $point 1}]]
        lappend plots "'$data' using 1:2 with lines [corner_style $index] title '$corner'"
        incr index
    }
    set script [plot_header $output "Stability factor mu from 0.1 to 10 GHz, $netlist core" $footer]
    append script \
        "set xlabel 'Frequency (GHz)'\n" \
        "set ylabel 'mu'\n" \
        "set logscale x\n" \
        "set xrange \[0.1:10\]\n" \
        "set yrange \[0.9:*\]\n" \
        "set key top left box opaque\n" \
        "plot [join $plots {, }], 1 with lines lc rgb '#000000' dt 3 title 'limit'\n"
    gnuplot [file join $scratch mu.gp] $script $output
    return $figures
}

# Three panels: the late start-up's supply current, and the function bench's
# output envelope and supply current through every enable state.
proc ::echtr::datasheet::plot_startup {build corners scratch output footer netlist} {
    set startup_plots {}
    set envelope_plots {}
    set current_plots {}
    set index 0
    foreach corner $corners {
        set style [corner_style $index]

        set table [::echtr::read_table [file join [run_folder $build echtr startup_late $corner] startup.dat]]
        set rows {}
        foreach time [::echtr::column $table time] idd [::echtr::column $table idd] {
            lappend rows [list [expr {$time * 1e6}] [expr {$idd * 1e3}]]
        }
        set data [file join $scratch startup_$corner.dat]
        write_curve $data $rows
        lappend startup_plots "'$data' using 1:2 with lines $style title '$corner'"

        set table [::echtr::read_table [file join [run_folder $build echtr function $corner] function.dat]]
        set times [::echtr::column $table time]
        set rows [lmap point [envelope $times [::echtr::column $table vd] 2e-9] {
            list [expr {[lindex $point 0] * 1e6}] [expr {[lindex $point 1] * 1e3}]
        }]
        set data [file join $scratch envelope_$corner.dat]
        write_curve $data $rows
        lappend envelope_plots "'$data' using 1:2 with lines $style title '$corner'"

        set rows {}
        foreach time $times idd [::echtr::column $table idd] {
            lappend rows [list [expr {$time * 1e6}] [expr {$idd * 1e3}]]
        }
        set data [file join $scratch function_$corner.dat]
        write_curve $data $rows
        lappend current_plots "'$data' using 1:2 with lines $style title '$corner'"
        incr index
    }

    set script [plot_header $output "" $footer 720]
    append script \
        "unset title\n" \
        "set multiplot layout 3,1 title 'Start-up and enable, $netlist core'\n" \
        "set key top center horizontal box opaque\n" \
        "set offsets 0, 0, graph 0.3, 0\n" \
        "set xlabel 'Time (us), supply ramp 0 to 10 us, EN rises at 12 us'\n" \
        "set ylabel 'Supply current (mA)'\n" \
        "set xrange \[11.5:14\]\n" \
        "plot [join $startup_plots {, }]\n" \
        "set xrange \[0:1.2\]\n" \
        "set xlabel 'Time (us), EN high at 0.05 us, low 0.55 to 0.60 us, low from 1.10 us'\n" \
        "set ylabel 'Output amplitude (mV)'\n" \
        "plot [join $envelope_plots {, }]\n" \
        "set ylabel 'Supply current (mA)'\n" \
        "plot [join $current_plots {, }]\n" \
        "unset multiplot\n"
    gnuplot [file join $scratch startup.gp] $script $output
}
