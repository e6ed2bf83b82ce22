#------------------------------------------------------------------------------
# model_bench.tcl    ECHTR high-gain model fit and its check
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] model_run.tcl]

namespace eval ::echtr::model {
    variable options {
        freq           2.44e9
        periods        40
        max-fit-error  5
        tone-dbm       -30
        level-jobs     1
        include        ""
    }

    variable parameter_file  echtr_high.svh
    variable band_tones      {1.2e9 6.3e9}
    variable record_start    50e-9
    variable built_folder    build/model

    # lines of a log that void the run
    variable spice_errors {
        {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)}
        {^\s*error:}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {Timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^\s*Undefined parameter}
        {Unable to open}
        {^\s*Too (few|many) parameters for subcircuit}
        {under the guard, no figure}
    }
}

#------------------------------------------------------------------------------
# Transistor runs
#------------------------------------------------------------------------------


# A SPICE file without its .include lines, and without the title and .end
# of a whole deck.
proc ::echtr::model::spice_body {path {deck 0}} {
    set lines [split [string trimright [::echtr::read_text $path]] \n]
    if {$deck} {
        set lines [lrange $lines 1 end]
    }
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.inc(lude)?\s} $line]} {
            continue
        }
        if {$deck && [regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        lappend kept $line
    }
    join $kept \n
}

# One deck of the whole circuit around the body of a bench deck. The cells
# come from signoff's netlist, so lna_core is its extraction when there is
# one.
proc ::echtr::model::write_deck {path title bench {emfs {}}} {
    variable root
    set body [spice_body [file join $root benches $bench] 1]
    if {[llength $emfs]} {
        if {[regsub -line {^(\s*foreach\s+emf\s+).+$} $body "\\1[join $emfs]" body] != 1} {
            error "benches/$bench has no foreach emf loop"
        }
    }
    set parts [list \
        $title \
        ".include \"$::env(SIGNOFF_HEADER)\"" \
        ".include \"$::env(SIGNOFF_NETLIST)\"" \
        "" \
        [spice_body [file join $root circuits echtr.spice]] \
        "" \
        [spice_body [file join $root benches environment.spice]] \
        "" \
        $body \
        "" \
        ".end"]
    set channel [open $path w]
    puts $channel [join $parts \n]
    close $channel
}

# Starts ngspice on a deck in its folder, where its data files are
# written, and returns the pipe that closes when it ends.
proc ::echtr::model::start_spice {folder deck} {
    set log [file rootname $deck].log
    tool ngspice
    set start [pwd]
    cd $folder
    try {
        set pipe [open |[list ngspice -b $deck >& $log] w]
    } finally {
        cd $start
    }
    return $pipe
}

proc ::echtr::model::finish_spice {folder deck pipe} {
    variable spice_errors
    set log [file rootname $deck].log
    set status [catch {close $pipe} message]
    set text [::echtr::read_text [file join $folder $log]]
    if {$status} {
        error "ngspice failed on [file tail $deck] ($message), see $log"
    }
    foreach line [split $text \n] {
        foreach pattern $spice_errors {
            if {[regexp $pattern $line]} {
                error "ngspice on [file tail $deck]: [string trim $line], see $log"
            }
        }
    }
    return $text
}

# Runs decks side by side and returns their logs in order. Every deck is
# waited for before any error is raised, so none is left running.
proc ::echtr::model::run_spice {folder decks} {
    set pipes [lmap deck $decks {start_spice $folder $deck}]
    set logs {}
    set failures {}
    foreach deck $decks pipe $pipes {
        if {[catch {finish_spice $folder $deck $pipe} result]} {
            lappend failures $result
        } else {
            lappend logs $result
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
    return $logs
}

proc ::echtr::model::printed {text name where} {
    set values [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $text]
    if {[llength $values] != 2} {
        error "$where printed $name [expr {[llength $values] / 2}] times, where once is expected"
    }
    ::echtr::parse_number [lindex $values 1] "$name in $where"
}

# EMFs of the tran deck's foreach loop, one data file each.
proc ::echtr::model::level_emfs {bench} {
    variable root
    set text [::echtr::read_text [file join $root benches $bench]]
    if {![regexp -line {^\s*foreach\s+emf\s+(.+)$} $text -> emfs]} {
        error "benches/$bench has no foreach emf loop"
    }
    regexp -all -inline {\S+} $emfs
}

proc ::echtr::model::expected_levels {bench} {
    lmap emf [level_emfs $bench] {format tran_%s.dat $emf}
}

# Deals the levels out to the decks in turn, so the long high levels spread.
proc ::echtr::model::level_groups {emfs jobs} {
    if {$jobs < 1 || $jobs != int($jobs)} {
        error "--level-jobs must be a whole number of at least 1, got $jobs"
    }
    set jobs [expr {min(int($jobs), [llength $emfs])}]
    set groups [lrepeat $jobs {}]
    set index 0
    foreach emf $emfs {
        lset groups [expr {$index % $jobs}] [concat [lindex $groups [expr {$index % $jobs}]] $emf]
        incr index
    }
    return $groups
}

#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

proc ::echtr::model::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc ::echtr::model::parse_options {arguments} {
    variable options
    ::echtr::model::bench_options $options $arguments
}

# Sweep of a band.sp data file as frequencies and gains.
proc ::echtr::model::read_band {path} {
    set table [::echtr::read_table $path]
    list [::echtr::column $table frequency] [::echtr::column $table gain_db]
}

proc ::echtr::model::bench {settings} {
    variable root
    variable parameter_file
    variable built_folder
    variable record_start
    variable band_tones
    set folder [file normalize [setting SIGNOFF_DIR]]
    set corner [setting SIGNOFF_CORNER]
    setting SIGNOFF_HEADER
    setting SIGNOFF_NETLIST
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR $folder is not a folder"
    }
    if {![regexp {^\w+$} $corner]} {
        error "SIGNOFF_CORNER \"$corner\" is not a corner name"
    }

    # Results of an earlier run must never stand in for this one's. The
    # built parameter file is only ever replaced whole, because signoff's
    # rebuilt check reads it beside the running benches.
    set built [file join $root $built_folder $corner $parameter_file]
    foreach path [glob -nocomplain -directory $folder tran_*.dat band_*.dat two_tone.dat \
            tone_*.dat levels.csv $parameter_file] {
        file delete $path
    }

    # transistor runs
    write_deck [file join $folder model_band.sp] \
        "ECHTR model bench: gain from 0.1 to 10 GHz, real load" band.sp
    set decks [list model_band.sp]

    # Each level starts from its own operating point, so the levels can be
    # split between decks and give the same figures.
    set groups [level_groups [level_emfs tran.sp] [dict get $settings level-jobs]]
    if {[llength $groups] == 1} {
        set names [list model_tran.sp]
    } else {
        set names {}
        for {set index 1} {$index <= [llength $groups]} {incr index} {
            lappend names model_tran_$index.sp
        }
    }
    foreach name $names group $groups {
        write_deck [file join $folder $name] \
            "ECHTR model bench: single-tone levels for the third-order fit" tran.sp \
            [expr {[llength $groups] == 1 ? {} : $group}]
        lappend decks $name
    }
    set band_log [lindex [run_spice $folder $decks] 0]
    set gain_ac [printed $band_log gain_high_db model_band.sp]
    set gain_1g2_ac [printed $band_log gain_high_1g2_db model_band.sp]
    set gain_6g3_ac [printed $band_log gain_high_6g3_db model_band.sp]
    foreach name [concat [expected_levels tran.sp] band_high.dat] {
        if {![file isfile [file join $folder $name]]} {
            error "the transistor decks left no $name"
        }
    }

    # single-tone and band fits
    set levels [::echtr::single_tone_levels $folder \
        [dict get $settings freq] [dict get $settings periods]]
    set fit [::echtr::third_order_fit $levels [dict get $settings max-fit-error]]
    set a1_fit [dict get $fit a1]
    set a3_fit [dict get $fit a3]
    if {!($a1_fit > 0)} {
        error [format "the fit gives a1 = %.6g, so the stage does not amplify" $a1_fit]
    }
    if {!($a3_fit < 0)} {
        error [format "the fit gives a3 = %.6g, so the stage expands and no limiter fits it" $a3_fit]
    }
    set band [::echtr::band::fit {*}[read_band [file join $folder band_high.dat]]]

    set channel [open [file join $folder levels.csv] w]
    puts $channel "pin_dbm,vin_v,vout_v"
    foreach level $levels {
        puts $channel [format "%.6g,%.6g,%.6g" [available_dbm [dict get $level emf]] \
            [dict get $level input] [dict get $level output]]
    }
    close $channel

    # parameter file, then the model in Icarus with two tones and with one
    # tone at each edge of the band
    lassign [write_corner [file join $folder $parameter_file] $corner $a1_fit $a3_fit $band] a1 a3
    write_corner $built $corner $a1_fit $a3_fit $band
    set folders [search_folders $folder $corner [dict get $settings include]]
    set amplitude [pin_amplitude [dict get $settings tone-dbm]]
    set start [list +start=$record_start]
    set model [two_tone [simulate $folders $folder $amplitude {} $start] $amplitude]
    set gain_model [dict get $model gain_db]
    set band_gains {}
    foreach tone $band_tones label {1g2 6g3} {
        set samples [simulate $folders $folder $amplitude {} [concat $start +tone1=$tone +tone2=0]]
        file rename -force $samples [file join $folder tone_$label.dat]
        lappend band_gains [tone_gain_db [file join $folder tone_$label.dat] $amplitude $tone]
    }
    lassign $band_gains gain_1g2_model gain_6g3_model
    set band_error [expr {max(abs($gain_1g2_model - $gain_1g2_ac), abs($gain_6g3_model - $gain_6g3_ac))}]

    list \
        iip3_dbm           [dict get $model iip3_dbm] \
        gain_error_db      [expr {abs($gain_model - $gain_ac)}] \
        band_error_db      $band_error \
        gain_model_db      $gain_model \
        gain_ac_db         $gain_ac \
        gain_1g2_model_db  $gain_1g2_model \
        gain_1g2_ac_db     $gain_1g2_ac \
        gain_6g3_model_db  $gain_6g3_model \
        gain_6g3_ac_db     $gain_6g3_ac \
        band_fit_rms_db    [dict get $band rms_db] \
        a1                 $a1 \
        a3                 $a3 \
        levels_fitted      [dict get $fit levels_fitted] \
        fit_error_pct      [dict get $fit error_pct] \
        iip3_fit_dbm       [::echtr::iip3_dbm $a1_fit $a3_fit]
}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

proc ::echtr::model::main {arguments} {
    variable options
    ::echtr::model::bench_main model_bench.tcl $options ::echtr::model::bench $arguments
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [::echtr::model::main $argv]
}
