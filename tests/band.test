#------------------------------------------------------------------------------
# band.test    Tests of the model's band-pass fit
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]

source [file join $root tcl band.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_band_[pid]]
file mkdir $scratch

proc near {got want tolerance} {
    if {abs($got - $want) <= $tolerance} {
        return 1
    }
    return "got $got, want $want within $tolerance"
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# 40 points a decade from 0.1 to 10 GHz, as band.sp sweeps
proc sweep_frequencies {} {
    lmap index [lrange [lsearch -all [lrepeat 81 x] x] 0 end] {
        expr {1e8 * 10.0 ** ($index / 40.0)}
    }
}

# gains of a known filter, shifted by an absolute level
proc known_sweep {params level {frequencies ""}} {
    if {$frequencies eq ""} {
        set frequencies [sweep_frequencies]
    }
    list $frequencies [lmap freq $frequencies {
        expr {[::echtr::band::gain_db $params $freq] + $level}
    }]
}

proc relative_errors {fitted known {digits 4}} {
    lmap name {hp_freq hp_q lp_freq lp_q} {
        format %.${digits}f [expr {abs([dict get $fitted $name] / [dict get $known $name] - 1.0)}]
    }
}

# the sweep with 2.44 GHz among its points
proc with_reference {} {
    lsort -real [concat [sweep_frequencies] 2.44e9]
}

set butterworth [dict create hp_freq 1e9 hp_q [expr {sqrt(0.5)}] lp_freq 10e9 lp_q [expr {sqrt(0.5)}]]
set high_like   {hp_freq 4.0e8 hp_q 0.135 lp_freq 2.44e9 lp_q 0.90}
set low_like    {hp_freq 1.69e9 hp_q 5.35 lp_freq 7.42e9 lp_q 6.4}

#------------------------------------------------------------------------------
# Response
#------------------------------------------------------------------------------

# Butterworth sections at 1 and 10 GHz, worked by hand from
# |HP|^2 = x^4 / (1 + x^4) and |LP|^2 = 1 / (1 + y^4).
test response-1.1 {the reference frequency reads 0 dB} {
    near [::echtr::band::gain_db $butterworth 2.44e9] 0.0 1e-12
} 1

test response-1.2 {known gains at 1.0, 1.2 and 6.3 GHz} {
    list [near [::echtr::band::gain_db $butterworth 1.0e9] -2.8745 0.001] \
        [near [::echtr::band::gain_db $butterworth 1.2e9] -1.5739 0.001] \
        [near [::echtr::band::gain_db $butterworth 6.3e9] -0.5019 0.001]
} {1 1 1}

test response-1.3 {the gain falls 40 dB a decade far below and far above the band} {
    set low [expr {[::echtr::band::gain_db $butterworth 1e7] - [::echtr::band::gain_db $butterworth 1e8]}]
    set high [expr {[::echtr::band::gain_db $butterworth 1e12] - [::echtr::band::gain_db $butterworth 1e11]}]
    list [near $low -40.0 0.01] [near $high -40.0 0.01]
} {1 1}

test response-1.4 {a Q of 5 peaks by 14 dB at its corner} {
    set peaked {hp_freq 1e9 hp_q 5.0 lp_freq 1e12 lp_q 0.7071}
    near [expr {[::echtr::band::gain_db $peaked 1e9] - [::echtr::band::gain_db $peaked 1e11]}] \
        [expr {20.0 * log10(5.0)}] 0.01
} 1

test response-2.1 {a missing parameter fails} -body {
    ::echtr::band::gain_db {hp_freq 1e9 hp_q 0.7 lp_freq 1e10} 2e9
} -returnCodes error -result {band parameters lack lp_q}

test response-2.2 {a negative Q fails} -body {
    ::echtr::band::gain_db {hp_freq 1e9 hp_q -0.7 lp_freq 1e10 lp_q 0.7} 2e9
} -returnCodes error -match glob -result {band parameter hp_q = "-0.7" must be*}

#------------------------------------------------------------------------------
# Fit
#------------------------------------------------------------------------------

test fit-1.1 {a broad filter like the high-gain mode is fitted back} {
    set fitted [::echtr::band::fit {*}[known_sweep $high_like 15.0 [with_reference]]]
    list [relative_errors $fitted $high_like] [expr {[dict get $fitted rms_db] < 1e-4}]
} {{0.0000 0.0000 0.0000 0.0000} 1}

test fit-1.2 {a peaked filter like the low-gain mode is fitted back} {
    set fitted [::echtr::band::fit {*}[known_sweep $low_like -12.0 [with_reference]]]
    list [relative_errors $fitted $low_like] [expr {[dict get $fitted rms_db] < 1e-4}]
} {{0.0000 0.0000 0.0000 0.0000} 1}

# Off the grid the reference gain is interpolated, which costs the fit a
# few parts in a thousand.
test fit-1.3 {on band.sp's grid both filters come back within 1 %} {
    list [relative_errors [::echtr::band::fit {*}[known_sweep $high_like 15.0]] $high_like 2] \
        [relative_errors [::echtr::band::fit {*}[known_sweep $low_like -12.0]] $low_like 2]
} {{0.00 0.00 0.00 0.00} {0.00 0.00 0.00 0.00}}

test fit-1.4 {the absolute level does not move the fit} {
    set first [::echtr::band::fit {*}[known_sweep $high_like 0.0]]
    set second [::echtr::band::fit {*}[known_sweep $high_like -30.0]]
    relative_errors $first $second
} {0.0000 0.0000 0.0000 0.0000}

test fit-1.5 {a sweep with 1 dB of ripple still fits within 1 dB at 1.2 and 6.3 GHz} {
    lassign [known_sweep $high_like 15.0] frequencies gains
    set index 0
    set rippled [lmap gain $gains {expr {$gain + (([incr index] % 2) ? 1.0 : -1.0)}}]
    set fitted [::echtr::band::fit $frequencies $rippled]
    list [near [::echtr::band::gain_db $fitted 1.2e9] [::echtr::band::gain_db $high_like 1.2e9] 1.0] \
        [near [::echtr::band::gain_db $fitted 6.3e9] [::echtr::band::gain_db $high_like 6.3e9] 1.0]
} {1 1}

test fit-2.1 {a gain that is not a number fails} -body {
    lassign [known_sweep $high_like 15.0] frequencies gains
    lset gains 10 nan
    ::echtr::band::fit $frequencies $gains
} -returnCodes error -match glob -result {sweep gain at *: "nan" is not a number}

test fit-2.2 {falling frequencies fail} -body {
    lassign [known_sweep $high_like 15.0] frequencies gains
    ::echtr::band::fit [lreverse $frequencies] $gains
} -returnCodes error -match glob -result {sweep frequencies must be positive and rise*}

test fit-2.3 {a sweep short of points fails} -body {
    lassign [known_sweep $high_like 15.0] frequencies gains
    ::echtr::band::fit [lrange $frequencies 30 40] [lrange $gains 30 40]
} -returnCodes error -match glob -result {the sweep has 11 points, at least 16 are needed}

test fit-2.4 {a sweep that stops below 2.44 GHz fails} -body {
    lassign [known_sweep $high_like 15.0] frequencies gains
    ::echtr::band::fit [lrange $frequencies 0 30] [lrange $gains 0 30]
} -returnCodes error -match glob -result {*does not span 2.44e9 Hz}

test fit-2.5 {unequal lists fail} -body {
    lassign [known_sweep $high_like 15.0] frequencies gains
    ::echtr::band::fit $frequencies [lrange $gains 1 end]
} -returnCodes error -result {the sweep has 81 frequencies and 80 gains}

test fit-2.6 {a flat sweep is not a band-pass} -body {
    ::echtr::band::fit [sweep_frequencies] [lrepeat 81 10.0]
} -returnCodes error -match glob -result {the fit of * ends at its bound*}

test fit-2.7 {a sweep that no band-pass follows fails} -body {
    set index 0
    set gains [lmap freq [sweep_frequencies] {expr {([incr index] % 2) ? 10.0 : -10.0}}]
    ::echtr::band::fit [sweep_frequencies] $gains
} -returnCodes error -match glob -result {the band-pass misses the sweep by * dB RMS, above 3 dB}

#------------------------------------------------------------------------------
# Parameter lines
#------------------------------------------------------------------------------

test svh-1.1 {lines are aligned and hold five significant digits} {
    ::echtr::band::svh_lines HIGH {hp_freq 3.98957e8 hp_q 0.134789 lp_freq 2.44312e9 lp_q 0.903512 rms_db 0.7}
} {{localparam real HIGH_HP_FREQ = 3.9896e+08;} {localparam real HIGH_HP_Q    = 1.3479e-01;} {localparam real HIGH_LP_FREQ = 2.4431e+09;} {localparam real HIGH_LP_Q    = 9.0351e-01;}}

test svh-1.2 {values that differ past the fifth digit give the same text} {
    string equal [::echtr::band::svh_lines LOW {hp_freq 1.690001e9 hp_q 5.35 lp_freq 7.42e9 lp_q 6.4}] \
        [::echtr::band::svh_lines LOW {hp_freq 1.689999e9 hp_q 5.35 lp_freq 7.42e9 lp_q 6.4}]
} 1

test svh-1.3 {a file of the lines is read back} {
    set path [write_file [file join $scratch back.svh] \
        "// header\n[join [::echtr::band::svh_lines LOW $low_like] \n]\nlocalparam real LOW_A1 = 0.25;\n"]
    relative_errors [::echtr::band::read_svh $path LOW] $low_like
} {0.0000 0.0000 0.0000 0.0000}

test svh-1.4 {the prefix selects the mode} {
    set path [write_file [file join $scratch two.svh] \
        "[join [::echtr::band::svh_lines HIGH $high_like] \n]\n[join [::echtr::band::svh_lines LOW $low_like] \n]\n"]
    list [dict get [::echtr::band::read_svh $path HIGH] hp_q] [dict get [::echtr::band::read_svh $path LOW] hp_q]
} {0.135 5.35}

test svh-2.1 {a lower-case prefix fails} -body {
    ::echtr::band::svh_lines high $high_like
} -returnCodes error -match glob -result {prefix "high" must be*}

test svh-2.2 {a missing file fails} -body {
    ::echtr::band::read_svh [file join $scratch nothing.svh] HIGH
} -returnCodes error -match glob -result {cannot read *nothing.svh}

test svh-2.3 {a line without its semicolon fails} -body {
    set lines [::echtr::band::svh_lines HIGH $high_like]
    lset lines 1 [string trimright [lindex $lines 1] {;}]
    ::echtr::band::read_svh [write_file [file join $scratch semicolon.svh] [join $lines \n]\n] HIGH
} -returnCodes error -match glob -result {*holds 0 well-formed lines of HIGH_HP_Q, where one is expected}

test svh-2.4 {a missing name fails} -body {
    set lines [lrange [::echtr::band::svh_lines HIGH $high_like] 0 2]
    ::echtr::band::read_svh [write_file [file join $scratch short.svh] [join $lines \n]\n] HIGH
} -returnCodes error -match glob -result {*holds 0 well-formed lines of HIGH_LP_Q, where one is expected}

test svh-2.5 {a name given twice fails} -body {
    set lines [::echtr::band::svh_lines HIGH $high_like]
    lappend lines [lindex $lines 0]
    ::echtr::band::read_svh [write_file [file join $scratch twice.svh] [join $lines \n]\n] HIGH
} -returnCodes error -match glob -result {*holds 2 well-formed lines of HIGH_HP_FREQ, where one is expected}

test svh-2.6 {a value that is not a number fails} -body {
    set lines [::echtr::band::svh_lines HIGH $high_like]
    lset lines 2 {localparam real HIGH_LP_FREQ = 2.44e9x;}
    ::echtr::band::read_svh [write_file [file join $scratch word.svh] [join $lines \n]\n] HIGH
} -returnCodes error -match glob -result {HIGH_LP_FREQ in *: "2.44e9x" is not a number}

test svh-2.7 {a stray line of the prefix fails} -body {
    set lines [::echtr::band::svh_lines HIGH $high_like]
    lappend lines {localparam real HIGH_HP_GAIN 3.0}
    ::echtr::band::read_svh [write_file [file join $scratch stray.svh] [join $lines \n]\n] HIGH
} -returnCodes error -match glob -result {*garbled line "localparam real HIGH_HP_GAIN 3.0"}

file delete -force $scratch
cleanupTests
