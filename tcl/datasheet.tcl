#------------------------------------------------------------------------------
# datasheet.tcl    ECHTR datasheet and plots from the sign-off run
#------------------------------------------------------------------------------

namespace eval ::echtr::datasheet {
    variable code [file dirname [file normalize [info script]]]
}
foreach part {measure phasor band} {
    source [file join $::echtr::datasheet::code $part.tcl]
}
package require json

namespace eval ::echtr::datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable settings {
        build           build/signoff
        record          records/im3.csv
        lowgain_record  records/im3_lowgain.csv
        strong          records/strong.csv
        strong_summary  records/strong_summary.csv
        esd_sweep       records/esd_sweep.csv
        mu_record       records/mu_record.csv
        gate_record     records/gate_resistance.csv
        crossings       doc/crossings.rst
        model           model/corners
        template        tcl/datasheet.md.in
        out             doc/datasheet.md
        plots           doc
        scratch         build/datasheet
    }

    variable typical        tt_1v8_27
    variable r_reference    50.0
    variable iip3_tolerance 1.0
    variable png_signature  "\x89PNG\r\n\x1a\n"
    variable command        "make datasheet"

    variable plots {
        gain_s11      datasheet_gain_s11.png
        band          datasheet_band.png
        nf            datasheet_nf.png
        mu            datasheet_mu.png
        startup       datasheet_startup.png
        iip3          datasheet_iip3.png
        iip3_lowgain  datasheet_iip3_lowgain.png
    }
}

foreach part {files config rows linearity model ratings protection text plots plot_run plot_fit} {
    source [file join $::echtr::datasheet::code datasheet $part.tcl]
}
unset part

#------------------------------------------------------------------------------
# Runs and records
#------------------------------------------------------------------------------

proc ::echtr::datasheet::parse_options {arguments} {
    variable settings
    ::echtr::parse_flags $settings $arguments
}

proc ::echtr::datasheet::read_runs {build} {
    set runs {}
    foreach name {echtr lna_core} {
        set report_path [file join $build $name report.json]
        set report [read_report $report_path]
        if {[dict get $report name] ne $name} {
            error "$report_path is the report of [dict get $report name], not $name"
        }
        if {[dict get $report verdict] eq "PARTIAL"} {
            error "$report_path is of a partial run (--only); the datasheet needs a whole signoff run signoff/$name.toml"
        }
        check_inputs $report_path [dict get $report inputs]
        dict set runs $name $report
    }
    return $runs
}

# The netlist that every transistor row of echtr shares.
proc ::echtr::datasheet::shared_netlist {rows} {
    set netlists {}
    foreach row $rows {
        if {[dict get $row netlist] ne "model"} {
            lappend netlists [dict get $row netlist]
        }
    }
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] != 1} {
        error "the transistor rows of echtr mix netlists: [join $netlists {, }]"
    }
    lindex $netlists 0
}

proc ::echtr::datasheet::misses_text {misses} {
    if {[llength $misses] == 0} {
        return "No difference exceeds 1 dB at any corner of either mode."
    }
    return "The difference exceeds 1 dB at [join_places $misses], which section 13 lists as a miss."
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::datasheet::make {options} {
    variable root
    variable typical
    variable command
    variable plots
    set path [dict map {name value} $options {file join $root $value}]
    set build [dict get $path build]
    set scratch [dict get $path scratch]

    # configurations and runs
    set echtr_config [read_config [file join $root signoff echtr.toml] $root]
    set core_config [read_config [file join $root signoff lna_core.toml] $root]
    set corners [lmap entry [entries $echtr_config corner] {dict get $entry name}]
    if {$typical ni $corners} {
        error "signoff/echtr.toml has no corner $typical"
    }
    set runs [read_runs $build]
    set esd_config [read_config [file join $root signoff esd_rfin.toml] $root]
    set esd_report_path [file join $build esd_rfin report.json]
    set esd_report [read_report $esd_report_path]
    check_inputs $esd_report_path [dict get $esd_report inputs]
    set commit [git rev-parse --short=7 HEAD]

    # rows
    set echtr_rows [rows_of_run $build echtr $echtr_config \
        [read_values [file join $build echtr spec values.csv]]]
    set core_rows [rows_of_run $build lna_core $core_config \
        [read_values [file join $build lna_core spec values.csv]]]
    set netlist [shared_netlist $echtr_rows]

    # model benches
    set model [model_results $build $corners $echtr_rows]
    set lowgain [lowgain_results $build $corners $echtr_rows]
    set settle [settle_results $build $corners $echtr_rows]
    set parameters [band_parameters [dict get $path model] $corners]

    # records
    set record [read_record [dict get $path record]]
    set lowgain_record [read_lowgain_record [dict get $path lowgain_record]]
    lassign [read_strong [dict get $path strong] $corners] strong_note strong
    lassign [read_strong_summary [dict get $path strong_summary] $corners] summary_note summary
    if {$strong_note ne $summary_note} {
        error "[dict get $options strong] and [dict get $options strong_summary] carry different notes, so they are not of one run"
    }
    set commits [dict create]
    foreach name {record lowgain_record strong strong_summary} {
        dict set commits $name [record_commit [dict get $options $name]]
    }
    if {[dict get $commits strong] ne [dict get $commits strong_summary]} {
        error "[dict get $options strong] and [dict get $options strong_summary] were committed apart, so they are not of one run"
    }
    set q_sweep [read_q_sweep [dict get $path crossings]]
    set esd_sweep [read_esd_sweep [dict get $path esd_sweep] $corners]
    set mu_record [read_mu_record [dict get $path mu_record] $corners]
    set gate_record [read_gate_record [dict get $path gate_record] $corners]
    foreach name {esd_sweep mu_record gate_record} {
        dict set commits $name [record_commit [dict get $options $name]]
    }
    lassign [protection_table $esd_sweep $corners $esd_config] protection_table protection_verdict

    # comparisons
    lassign [iip3_table $model $record $corners] iip3_table high_misses
    lassign [lowgain_iip3_table $lowgain $lowgain_record $corners] lowgain_iip3_table low_misses
    set misses [concat $high_misses $low_misses]
    set rating [ratings $strong $summary $corners]

    # plots, made in the scratch folder and copied once all are made
    file delete -force $scratch
    file mkdir $scratch
    set footer [list "Made by $command from signoff run signoff/echtr.toml on the files of commit $commit"]
    dict for {plot file} $plots {
        dict set pngs $plot [file join $scratch $file]
    }
    check_plotted gain \
        [plot_gain_s11 $build $corners $scratch [dict get $pngs gain_s11] $footer $netlist] $echtr_rows 0.01
    plot_band [dict create high $model low $lowgain] $parameters $corners $scratch [dict get $pngs band] \
        [linsert $footer end "and from the model's band parameters in model/corners"] $netlist
    check_plotted nf \
        [plot_nf $echtr_config $build $corners $scratch [dict get $pngs nf] $footer $netlist] $echtr_rows 0.01
    check_plotted mu \
        [plot_mu $build $corners $scratch [dict get $pngs mu] $footer $netlist] $echtr_rows 1e-4
    plot_startup $build $corners $scratch [dict get $pngs startup] $footer $netlist
    plot_iip3 [dict get $model $typical] [dict get $record $typical] $scratch [dict get $pngs iip3] \
        [linsert $footer end "and from make im3 (records/im3.csv at commit [dict get $commits record])"] $typical
    plot_iip3_lowgain [dict get $lowgain $typical] [dict get $lowgain_record $typical] $scratch \
        [dict get $pngs iip3_lowgain] \
        [linsert $footer end "and from records/im3_lowgain.csv at commit [dict get $commits lowgain_record]"] $typical
    check_png [file join $root doc lna_core_layout.png]

    # text
    set verdicts [dict map {name report} $runs {dict get $report verdict}]
    set values [dict create \
        COMMIT                 $commit \
        RECORD_COMMIT          [dict get $commits record] \
        LOWGAIN_RECORD_COMMIT  [dict get $commits lowgain_record] \
        STRONG_COMMIT          [dict get $commits strong] \
        STRONG_NOTE            $strong_note \
        ECHTR_VERDICT          "SIGNOFF [dict get $verdicts echtr]" \
        CORE_VERDICT           "SIGNOFF [dict get $verdicts lna_core]" \
        CORE_AREA              [format %.0f [core_area [dict get $runs lna_core]]] \
        ESD_AREA               [format %.0f [core_area $esd_report esd_rfin]] \
        ESD_VERDICT            "SIGNOFF [dict get $esd_report verdict]" \
        CORNERS                [corners_table $echtr_config] \
        MODES                  [modes_table $echtr_rows $lowgain $corners $typical] \
        RATINGS                [dict get $rating ratings] \
        RATING_CORNERS         [dict get $rating corners] \
        GAIN_CONTROL           [dict get $rating control] \
        HYSTERESIS_DB          [format %.1f [dict get $rating hysteresis_db]] \
        HIGH_ROWS              [characteristics_table $echtr_rows R1 high] \
        LOW_ROWS               [characteristics_table $echtr_rows R1 low] \
        CHANGE_ROWS            [characteristics_table $echtr_rows R1 change] \
        CORE_ROWS              [characteristics_table $core_rows R2] \
        IIP3                   $iip3_table \
        LOWGAIN_IIP3           $lowgain_iip3_table \
        IIP3_MISSES            [misses_text $misses] \
        MODEL                  [model_table $model $corners] \
        LOWGAIN_MODEL          [lowgain_model_table $lowgain $corners] \
        SETTLE                 [settle_table $settle $corners] \
        STABILITY_Q            [stability_text $q_sweep] \
        ESD_NOTE               [dict get $esd_sweep note] \
        ESD_COMMIT             [dict get $commits esd_sweep] \
        PROTECTION             $protection_table \
        PROTECTION_VERDICT     $protection_verdict \
        PROTECTION_DC          [protection_dc_text $esd_sweep $corners] \
        MU_COMMIT              [dict get $commits mu_record] \
        WINDINGS               [winding_table $echtr_rows $mu_record $corners] \
        GATE_COMMIT            [dict get $commits gate_record] \
        GATE                   [gate_table $gate_record $corners $typical]]

    set open {}
    foreach name {echtr lna_core} {
        lappend open {*}[open_items [dict get $runs $name] signoff/$name.toml]
    }
    lappend open {*}[open_items $esd_report signoff/esd_rfin.toml]
    foreach place $misses {
        lappend open "- The model's or the fit's IIP3 lies more than 1 dB from the two-tone record at $place."
    }
    if {[llength $open] == 0} {
        lappend open "- Every check of both sign-off runs passed, and every IIP3 lies within 1 dB of the two-tone record in both modes."
    }
    foreach {key reason} [pending_rows [file join $root signoff pending]] {
        lappend open "- signoff/pending, $key: $reason"
    }
    dict set values OPEN [join $open \n]

    set captions [dict create \
        gain_s11     "Gain (solid) and S11 (dashed) against frequency in the high-gain mode at the three corners, from the ac bench of run R1 on the $netlist core. The shaded band is 2.40 to 2.48 GHz." \
        band         "Gain against frequency in both modes at the three corners. The solid lines are the transistors' sweeps of the model benches of run R1 with the real load, and the dashed lines the model's band-pass from its committed parameters, placed at the model's in-band gain." \
        nf           "Noise figure against frequency at the three corners, from the noise bench of run R1 on the $netlist core, referred to a 50 ohm source at 290 K." \
        mu           "Stability factor mu from 0.1 to 10 GHz at the three corners, from the S-parameters of the sp bench of run R1 on the $netlist core, with windings of Q 8." \
        startup      "Supply current after EN rises 2 us after the supply ramp ends (startup_late bench), and the output amplitude and supply current of the function bench through every enable state with a -30 dBm tone, from run R1 on the $netlist core." \
        iip3         "High-gain output fundamental and IM3 against available power per tone at $typical. The points are the two-tone transistor record R3, and the lines are the single-tone fit of run R1 (its gain and intercept), extrapolated to its intercept." \
        iip3_lowgain "Low-gain output fundamental and IM3 against available power per tone at $typical. The points are the single-tone levels of the phasor fit of run R1 and the two-tone transistor record R4, and the lines are the magnitudes of the fit's a1 and a3, extrapolated to its intercept."]
    set number 0
    dict for {plot file} $plots {
        dict set values FIGURE_[string toupper $plot] [figure_text [incr number] $file [dict get $captions $plot]]
    }
    dict set values FIGURE_LAYOUT [figure_text [incr number] lna_core_layout.png \
        "The drawn core lna_core, made by `make picture` from the layout that `make layout` builds."]

    set template [::echtr::read_text [dict get $path template]]
    regsub {^<!--.*?-->} $template "" template
    set template [string trimleft $template]
    set text [fill_template $template $values]

    # outputs, once everything is made
    set plot_folder [dict get $path plots]
    file mkdir $plot_folder
    dict for {plot file} $plots {
        file copy -force [dict get $pngs $plot] [file join $plot_folder $file]
    }
    write_text [dict get $path out] $text
    puts "datasheet: wrote [dict get $options out] and [dict size $plots] plots under [dict get $options plots]"
}

proc ::echtr::datasheet::main {arguments} {
    if {[catch {make [parse_options $arguments]} message]} {
        puts stderr "datasheet: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::datasheet::main $argv]
}
