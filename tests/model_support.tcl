#------------------------------------------------------------------------------
# model_support.tcl    Shared procedures of the model tests
#------------------------------------------------------------------------------

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]

source [file join $root tcl model_settle.tcl]
source [file join $root tcl phasor.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_[file rootname [file tail [info script]]]_[pid]]
file mkdir $scratch

#------------------------------------------------------------------------------
# Files
#------------------------------------------------------------------------------

proc near {got want tolerance} {
    if {abs($got - $want) <= $tolerance} {
        return 1
    }
    return "got $got, want $want within $tolerance"
}

proc new_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

#------------------------------------------------------------------------------
# Parameter folders
#------------------------------------------------------------------------------

# Bands like the extracted core's at tt_1v8_27, and a flat one for the
# intercept tests, whose products then see the gain of the tones.
set high_band {hp_freq 4.0e8 hp_q 0.135 lp_freq 2.44e9 lp_q 0.90}
set low_band  {hp_freq 1.69e9 hp_q 5.35 lp_freq 7.42e9 lp_q 6.4}
set flat_band {hp_freq 1.0e7 hp_q 0.7071 lp_freq 1.0e11 lp_q 0.7071}
set taus      {en_rise 6.4e-8 lowgain_rise 4.3e-9 lowgain_fall 6.9e-8}

proc write_low {path corner a1 a3 angle band} {
    set lines [concat \
        [list [::echtr::model::corner_line LOW_CORNER $corner] \
            "localparam real LOW_A1 = $a1;" \
            "localparam real LOW_A3 = $a3;" \
            "localparam real LOW_A3_PHASE_DEG = $angle;"] \
        [::echtr::band::svh_lines LOW $band]]
    ::echtr::model::write_parameters $path "Low-gain parameters of a test" "Written by a test." $lines
}

# A folder of all three files. Options override the defaults below, and a
# corner of its own may be given to any of the files.
proc corner_folder {name args} {
    set settings [dict merge [dict create \
        corner tt_1v8_27 high_a1 6.5 high_a3 -27.0 high_band $::high_band \
        low_a1 0.25 low_a3 0.05 angle -105.5 low_band $::low_band taus $::taus \
        high_corner {} low_corner {} settle_corner {}] $args]
    dict with settings {}
    foreach part {high_corner low_corner settle_corner} {
        if {[set $part] eq ""} {
            set $part $corner
        }
    }
    set folder [new_folder $name]
    ::echtr::model::write_corner [file join $folder echtr_high.svh] $high_corner $high_a1 $high_a3 $high_band
    write_low [file join $folder echtr_low.svh] $low_corner $low_a1 $low_a3 $angle $low_band
    ::echtr::settle::write_settle [file join $folder echtr_settle.svh] $settle_corner $taus
    return $folder
}

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

# Compiles the model with a testbench and runs it. Returns the log.
proc run_bench {folders name testbench plusargs {model ""}} {
    if {$model eq ""} {
        set model [file join $::root model echtr.sv]
    }
    set work [new_folder ${name}_run]
    set image [file join $work bench.vvp]
    ::echtr::model::compile $folders $image [list $model $testbench]
    ::echtr::model::run_image $image $plusargs
    read_file [file rootname $image].log
}

# The tone testbench's record, as a path.
proc tone_record {folders name args} {
    set work [new_folder ${name}_tones]
    ::echtr::model::simulate $folders $work [dict get [dict merge {amplitude 0.01} $args] amplitude] {} \
        [lmap {key value} [dict remove $args amplitude] {format +%s=%s $key $value}]
}

proc record_columns {path} {
    set table [::echtr::read_table $path]
    list [::echtr::column $table time] [::echtr::column $table mix_diff]
}

# Gain in dB of a single tone through the model.
proc tone_gain {folders name freq args} {
    set amplitude [dict get [dict merge {amplitude 0.001} $args] amplitude]
    set samples [tone_record $folders $name tone1 $freq tone2 0 start 50e-9 {*}$args amplitude $amplitude]
    ::echtr::model::tone_gain_db $samples $amplitude $freq
}

# Phasor of the output at the tone, over the record, for a tone of
# amplitude A sin(w t), divided by the input's phasor -j A.
proc tone_phasor {folders name freq amplitude args} {
    set samples [tone_record $folders $name tone1 $freq tone2 0 start 50e-9 amplitude $amplitude {*}$args]
    lassign [record_columns $samples] times values
    lassign [::echtr::phasor::fundamentals $times [list $values] $freq \
        [lindex $times 0] [lindex $times end]] output
    ::echtr::phasor::cdiv $output [list 0.0 [expr {-$amplitude}]]
}

# Third-order term of the low-gain mode and its angle to a1 in degrees,
# from a small and a large tone.
proc third_order_angle {folders name small large} {
    set linear [tone_phasor $folders ${name}_small 2.44e9 $small lowgain 1]
    set strong [tone_phasor $folders ${name}_large 2.44e9 $large lowgain 1]
    set term [::echtr::phasor::cscale [::echtr::csub $strong $linear] [expr {4.0 / (3.0 * $large**2)}]]
    list [::echtr::cabs $linear] [::echtr::cabs $term] \
        [::echtr::phasor::cangle [::echtr::phasor::cdiv $term $linear]]
}
