#------------------------------------------------------------------------------
# datasheet.test    Tests of the datasheet's readers and sums
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases]
source [file join $root tcl datasheet.tcl]

#------------------------------------------------------------------------------
# Support procedures
#------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    echtr_datasheet_[pid]]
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

proc write_text {name text} {
    set path [file join $::scratch $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set build [file join $cases datasheet_build]
set gain_spec {name gain figure ac.gain_db min 8 unit dB}
set noise_spec {name nf figure noise.nf_db max 4.5 unit dB}
set corners {tt_1v8_27 ss_1v62_m40 ff_1v98_85}

#------------------------------------------------------------------------------
# Configuration
#------------------------------------------------------------------------------

test config-1.1 {corners and rows, with the included file's first} -body {
    set config [::echtr::datasheet::read_config [file join $cases datasheet_config.toml] $root]
    list [lmap entry [dict get $config corner] {dict get $entry name}] \
        [lmap entry [dict get $config spec] {dict get $entry name}]
} -result {{tt_1v8_27 ss_1v62_m40} {gain gain_supply}}

test config-1.2 {strings, numbers, booleans, arrays and inline tables} -body {
    set config [::echtr::datasheet::read_config [file join $cases datasheet_config.toml] $root]
    set gain [lindex [dict get $config spec] 0]
    set supply [lindex [dict get $config spec] 1]
    set slow [lindex [dict get $config corner] 1]
    list [dict get $gain figure] [dict get $gain about] [dict get $gain min] \
        [dict get $supply corners] [dict get $supply stretch] [dict get $slow temp] \
        [dict get $slow params]
} -result {ac.gain_db {Gain at 2.44 GHz "quoted"} 8.0 {tt_1v8_27 ss_1v62_m40} 0 -40.0 {winding_q 10.8 label {a, b}}}

test config-1.3 {the project's own configuration gives three corners and every row} -body {
    set config [::echtr::datasheet::read_config [file join $root signoff echtr.toml] $root]
    list [lmap entry [dict get $config corner] {dict get $entry name}] \
        [expr {[llength [dict get $config spec]] >= 26}]
} -result {{tt_1v8_27 ss_1v62_m40 ff_1v98_85} 1}

test config-2.1 {missing file fails} -body {
    ::echtr::datasheet::read_config [file join $scratch absent.toml] $root
} -returnCodes error -match glob -result {cannot read*absent.toml}

test config-2.2 {garbled line fails} -body {
    ::echtr::datasheet::read_config [write_text garbled.toml "\[\[spec\]\]\nname = \"gain\nmin = 8\n"] $root
} -returnCodes error -match glob -result {*garbled.toml:2: cannot read the value*}

test config-2.3 {key given twice in one entry fails} -body {
    ::echtr::datasheet::read_config [write_text twice.toml "\[\[spec\]\]\nmin = 8\nmin = 9\n"] $root
} -returnCodes error -match glob -result {*min is given twice*}

test config-2.4 {unbalanced array fails} -body {
    ::echtr::datasheet::read_config [write_text array.toml "\[\[spec\]\]\ncorners = \[\"a\", \[\"b\"\]\n"] $root
} -returnCodes error -match glob -result {*unbalanced*}

test config-2.5 {file that includes itself fails} -body {
    set path [write_text self.toml "include = \"[file join $scratch self.toml]\"\n"]
    ::echtr::datasheet::read_config $path /
} -returnCodes error -match glob -result {*includes itself}

#------------------------------------------------------------------------------
# Values and rows
#------------------------------------------------------------------------------

test values-1.1 {rows, corners and samples are read} -body {
    set values [::echtr::datasheet::read_values [file join $cases datasheet_values.csv]]
    list [llength $values] [dict get [lindex $values 1] where] [dict get [lindex $values 1] value] \
        [dict get [lindex $values 4] where]
} -result {6 ss_1v62_m40 14.396 {tt_1v8_27 sample 2}}

test values-2.1 {missing file fails} -body {
    ::echtr::datasheet::read_values [file join $scratch absent.csv]
} -returnCodes error -match glob -result {cannot read*}

test values-2.2 {wrong header fails} -body {
    ::echtr::datasheet::read_values [write_text header.csv "row,value,unit\ngain,15,dB\n"]
} -returnCodes error -match glob -result {*header must be "row,where,value,unit,netlist"*}

test values-2.3 {blank value fails} -body {
    ::echtr::datasheet::read_values [write_text blank.csv "row,where,value,unit,netlist\ngain,tt_1v8_27,,dB,schematic\n"]
} -returnCodes error -match glob -result {*blank.csv:2: "" is not a number}

test values-2.4 {header alone fails} -body {
    ::echtr::datasheet::read_values [write_text bare.csv "row,where,value,unit,netlist\n"]
} -returnCodes error -match glob -result {*no data rows}

test values-2.5 {short line fails} -body {
    ::echtr::datasheet::read_values [write_text short.csv "row,where,value,unit,netlist\ngain,tt_1v8_27,15\n"]
} -returnCodes error -match glob -result {*3 fields where the header has 5}

test values-2.6 {garbled corner fails} -body {
    ::echtr::datasheet::read_values [write_text corner.csv "row,where,value,unit,netlist\ngain,tt 1v8,15,dB,schematic\n"]
} -returnCodes error -match glob -result {*names no corner}

test summary-1.1 {least value is the worst under a lower bound, in both orders} -body {
    set first [::echtr::datasheet::summarize $gain_spec {{tt_1v8_27 15.1} {ss_1v62_m40 14.4} {ff_1v98_85 15.7}} $corners tt_1v8_27]
    set second [::echtr::datasheet::summarize $gain_spec {{ff_1v98_85 15.7} {ss_1v62_m40 14.4} {tt_1v8_27 15.1}} $corners tt_1v8_27]
    list [dict get $first worst] [dict get $second worst] [dict get $first typical] [dict get $first met]
} -result {{ss_1v62_m40 14.4} {ss_1v62_m40 14.4} {tt_1v8_27 15.1} 1}

test summary-1.2 {greatest value is the worst under an upper bound, in both orders} -body {
    set first [::echtr::datasheet::summarize $noise_spec {{tt_1v8_27 1.79} {ff_1v98_85 1.93} {ss_1v62_m40 1.57}} $corners tt_1v8_27]
    set second [::echtr::datasheet::summarize $noise_spec {{ss_1v62_m40 1.57} {ff_1v98_85 1.93} {tt_1v8_27 1.79}} $corners tt_1v8_27]
    list [dict get $first worst] [dict get $second worst]
} -result {{ff_1v98_85 1.93} {ff_1v98_85 1.93}}

test summary-1.3 {typical of mismatch samples is their worst} -body {
    set spec {name gain_supply figure supply.gain_delta_db max 1 corners {tt_1v8_27}}
    set summary [::echtr::datasheet::summarize $spec \
        {{{tt_1v8_27 sample 1} 0.25} {{tt_1v8_27 sample 2} 0.31} {{tt_1v8_27 sample 3} 0.28}} $corners tt_1v8_27]
    list [dict get $summary typical] [dict get $summary samples]
} -result {{{tt_1v8_27 sample 2} 0.31} 1}

test summary-1.4 {a value beyond the limit is a miss} -body {
    dict get [::echtr::datasheet::summarize $gain_spec {{tt_1v8_27 15.1} {ss_1v62_m40 7.9} {ff_1v98_85 15.7}} $corners tt_1v8_27] met
} -result 0

test summary-1.5 {a row run at other corners alone has no typical figure} -body {
    set spec {name startup_mismatch figure startup_late.settle_us max 2 corners {ss_1v62_m40}}
    dict get [::echtr::datasheet::summarize $spec {{{ss_1v62_m40 sample 1} 0.33}} $corners tt_1v8_27] typical
} -result {}

test summary-2.1 {row without a figure fails} -body {
    ::echtr::datasheet::summarize $gain_spec {} $corners tt_1v8_27
} -returnCodes error -result {row gain has no figure in values.csv, so bench ac gave none}

test summary-2.2 {row without a figure at one corner fails} -body {
    ::echtr::datasheet::summarize $gain_spec {{tt_1v8_27 15.1} {ss_1v62_m40 14.4}} $corners tt_1v8_27
} -returnCodes error -result {row gain has no figure at ff_1v98_85}

test limit-1.1 {limits in words} {
    list [::echtr::datasheet::limit_text $gain_spec] [::echtr::datasheet::limit_text {name band min 1 max 2}]
} {{at least 8} {at least 1 and at most 2}}

test limit-1.2 {row without a limit fails} -body {
    ::echtr::datasheet::limit_text {name free}
} -returnCodes error -result {row free has no limit}

test number-1.1 {four significant figures, no negative zero} {
    lmap value {14.396 0.011932 27.0 -0.0 -16.067} {::echtr::datasheet::number $value}
} {14.4 0.01193 27 0 -16.07}

test mode-1.1 {rows are filed by their bench's mode} {
    lmap bench {ac strong states model_lowgain model_settle} {::echtr::datasheet::mode_of $bench}
} {high low change low change}

test mode-2.1 {a bench in no mode's section fails} -body {
    ::echtr::datasheet::mode_of im3_new
} -returnCodes error -result {bench im3_new is in no mode's section of the datasheet}

test kind-1.1 {figures of the model benches are the model's, except their transistor runs} {
    lmap figure {model.iip3_dbm model.iip3_fit_dbm model.gain_6g3_ac_db model.band_error_db
                 model_lowgain.iip3_lowgain_dbm model_lowgain.gain_off_ac_db
                 model_settle.settle_error_pct model_settle.en_rise_transistor_us ac.gain_db} {
        ::echtr::datasheet::is_model_figure $figure
    }
} {1 0 0 1 1 0 1 0 0}

set mode_rows {
    {name gain about Gain min 8 unit dB mode high netlist extracted met 1
     worst {ss_1v62_m40 14.3} typical {tt_1v8_27 15.0} pairs {{tt_1v8_27 15.0} {ss_1v62_m40 14.3}}}
    {name gain_lowgain about {Low gain} min -18 unit dB mode low netlist extracted met 0
     worst {ss_1v62_m40 -18.5} typical {tt_1v8_27 -12.2} pairs {{tt_1v8_27 -12.2} {ss_1v62_m40 -18.5}}}
}

test characteristics-1.1 {each mode's table holds its own rows alone} -body {
    set high [split [::echtr::datasheet::characteristics_table $mode_rows R1 high] \n]
    set low [split [::echtr::datasheet::characteristics_table $mode_rows R1 low] \n]
    list [llength $high] [lindex $high 2] [lindex $low 2]
} -result {3 {| Gain | at least 8 | 15 | 14.3 | dB | ss_1v62_m40 | extracted | R1 | met |} {| Low gain | at least -18 | -12.2 | -18.5 | dB | ss_1v62_m40 | extracted | R1 | missed |}}

test characteristics-2.1 {a mode without rows fails} -body {
    ::echtr::datasheet::characteristics_table $mode_rows R1 change
} -returnCodes error -result {run R1 has no row of mode change}

test pairs-1.1 {a row's figures by name, and a missing row fails} -body {
    list [::echtr::datasheet::row_pairs $mode_rows gain_lowgain] \
        [catch {::echtr::datasheet::row_pairs $mode_rows nf} message] $message
} -result {{{tt_1v8_27 -12.2} {ss_1v62_m40 -18.5}} 1 {there is no row nf}}

#------------------------------------------------------------------------------
# Run folders
#------------------------------------------------------------------------------

test folder-1.1 {folder of a corner and of a sample} {
    list [::echtr::datasheet::run_folder build echtr ac tt_1v8_27] \
        [::echtr::datasheet::run_folder build echtr supply {ff_1v98_85 sample 5}]
} {build/echtr/spec/ac/tt_1v8_27 build/echtr/spec/supply/ff_1v98_85_sample_5}

test netlist-1.1 {extracted and schematic cores are told apart} {
    list [::echtr::datasheet::netlist_kind [file join $build echtr spec ac tt_1v8_27]] \
        [::echtr::datasheet::netlist_kind [file join $build echtr spec ac ss_1v62_m40]]
} {extracted schematic}

test netlist-1.2 {core extracted behind the kit's buffer} {
    ::echtr::datasheet::netlist_kind [file join $build lna_core spec startup tt_1v8_27]
} extracted

test netlist-2.1 {missing cells.spice fails} -body {
    ::echtr::datasheet::netlist_kind [file join $build echtr spec ac absent]
} -returnCodes error -match glob -result {cannot read*cells.spice}

test netlist-2.3 {extracted title without its subcircuit fails} -body {
    ::echtr::datasheet::netlist_kind [file dirname [write_text cut/cells.spice \
        "* The cells of bench ac\n* lna_core, extracted by Magic\n"]]
} -returnCodes error -match glob -result {*cells.spice:3: the extracted lna_core has no .subckt line*}

test netlist-2.2 {cells.spice not written by signoff fails} -body {
    ::echtr::datasheet::netlist_kind [file dirname [write_text odd/cells.spice "* lna_core, extracted by Magic\n"]]
} -returnCodes error -match glob -result {*does not begin as signoff writes it}

#------------------------------------------------------------------------------
# Printed figures
#------------------------------------------------------------------------------

test printed-1.1 {figures printed as name = number} -body {
    set printed [::echtr::datasheet::read_printed \
        [file join $build echtr spec model tt_1v8_27 command.log] {iip3_fit_dbm iip3_dbm}]
    list [dict get $printed iip3_fit_dbm] [dict get $printed iip3_dbm]
} -result {2.7875 2.7}

test printed-2.1 {missing figure fails} -body {
    ::echtr::datasheet::read_printed [file join $build echtr spec model tt_1v8_27 command.log] {a1 a5}
} -returnCodes error -match glob -result {*no line "a1 = ..."}

test printed-2.2 {garbled figure fails} -body {
    ::echtr::datasheet::read_printed [write_text command.log "a1 = 5.7\na3 = -4O\n"] {a1 a3}
} -returnCodes error -match glob -result {*command.log:2: "-4O" is not a number}

test printed-2.3 {figure printed twice with two values fails} -body {
    ::echtr::datasheet::read_printed [write_text twice.log "a1 = 5.7\na1 = 5.8\n"] {a1}
} -returnCodes error -match glob -result {*a1 is printed twice with different values}

test bench-1.1 {a command bench's and a post step's figures are both read} -body {
    write_text command_only/command.log "settle_error_pct = 4.5\n"
    write_text post_only/post.log "settle_error_pct = 6.5\n"
    list [::echtr::datasheet::read_bench [file join $scratch command_only] settle_error_pct] \
        [::echtr::datasheet::read_bench [file join $scratch post_only] settle_error_pct]
} -result {{settle_error_pct 4.5} {settle_error_pct 6.5}}

test bench-2.1 {a folder with both logs, or with neither, fails} -body {
    write_text both_logs/command.log "x = 1\n"
    write_text both_logs/post.log "x = 2\n"
    file mkdir [file join $scratch no_logs]
    list [catch {::echtr::datasheet::read_bench [file join $scratch both_logs] x} first] $first \
        [catch {::echtr::datasheet::read_bench [file join $scratch no_logs] x} second] $second
} -match glob -result {1 {*both_logs holds 2 of command.log and post.log*} 1 {*no_logs holds 0 of command.log and post.log*}}

#------------------------------------------------------------------------------
# Curves
#------------------------------------------------------------------------------

test envelope-1.1 {peak magnitude in each bin} {
    ::echtr::datasheet::envelope {0.0 0.5 1.0 1.5 2.0 2.5} {0.1 -0.4 0.2 0.3 -0.1 0.0} 1.0
} {{0.5 0.4} {1.5 0.3}}

test envelope-2.1 {descending times fail} -body {
    ::echtr::datasheet::envelope {0.0 2.0 1.0} {0.1 0.2 0.3} 1.0
} -returnCodes error -match glob -result {*not in ascending order*}

test curve-1.1 {noise figure of a source's own noise at 290 K is 0 dB} -body {
    set density [expr {sqrt(4.0 * 1.380649e-23 * 290.0 * 50.0)}]
    set path [write_text noise.dat " frequency inoise_spectrum\n 2.44e9 $density\n"]
    set curve [::echtr::datasheet::nf_curve [::echtr::read_table $path] [expr {290.0 - 273.15}]]
    list [lindex $curve 0 0] [near [lindex $curve 0 1] 0.0 1e-9]
} -result {2.44 1}

test curve-1.2 {mu of a matched 6 dB attenuator is 1 over the square of S21} -body {
    set path [write_text sp.dat " frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n 1e9 0 0 0.5 0 0.5 0 0 0\n"]
    set curve [::echtr::datasheet::mu_curve [::echtr::read_table $path]]
    list [lindex $curve 0 0] [near [lindex $curve 0 1] 4.0 1e-9]
} -result {1.0 1}

test plotted-1.1 {curve that gives its row's figure passes} -body {
    ::echtr::datasheet::check_plotted gain {tt_1v8_27 15.146 ss_1v62_m40 14.397} \
        {{name gain pairs {{tt_1v8_27 15.147} {ss_1v62_m40 14.396}}}} 0.01
} -result {}

test plotted-2.1 {curve of another run fails} -body {
    ::echtr::datasheet::check_plotted gain {tt_1v8_27 15.146 ss_1v62_m40 14.5} \
        {{name gain pairs {{tt_1v8_27 15.147} {ss_1v62_m40 14.396}}}} 0.01
} -returnCodes error -match glob -result {the plotted gain at ss_1v62_m40 is 14.5, not the 14.396 of row gain*}

test plotted-2.2 {corner without a row figure fails} -body {
    ::echtr::datasheet::check_plotted gain {ff_1v98_85 15.7} {{name gain pairs {{tt_1v8_27 15.147}}}} 0.01
} -returnCodes error -result {row gain has no figure at ff_1v98_85 to check the plot against}

#------------------------------------------------------------------------------
# Markdown and pictures
#------------------------------------------------------------------------------

test table-1.1 {table with a heading rule and escaped bars} {
    ::echtr::datasheet::markdown_table {a b} {{1 x|y}}
} "| a | b |\n|---|---|\n| 1 | x\\|y |"

test table-2.1 {blank cell fails} -body {
    ::echtr::datasheet::markdown_table {a b} {{1 { }}}
} -returnCodes error -match glob -result {blank cell*}

test table-2.2 {short row fails} -body {
    ::echtr::datasheet::markdown_table {a b} {{1}}
} -returnCodes error -match glob -result {table row of 1 cells under 2 headings*}

test template-1.1 {every placeholder is filled} {
    ::echtr::datasheet::fill_template "at @@COMMIT@@, @@VERDICT@@ and @@COMMIT@@" {COMMIT abc1234 VERDICT PASS}
} "at abc1234, PASS and abc1234"

test template-2.1 {placeholder without a value fails} -body {
    ::echtr::datasheet::fill_template "at @@COMMIT@@" {}
} -returnCodes error -result {the template asks for @@COMMIT@@, which was not made}

test template-2.2 {value without a placeholder fails} -body {
    ::echtr::datasheet::fill_template "plain" {COMMIT abc1234}
} -returnCodes error -result {@@COMMIT@@ was made, but the template has no place for it}

test template-2.3 {blank value fails} -body {
    ::echtr::datasheet::fill_template "at @@COMMIT@@" {COMMIT {}}
} -returnCodes error -result {@@COMMIT@@ is blank}

test png-1.1 {size of a PNG from its header} -body {
    set path [file join $scratch tiny.png]
    set channel [open $path wb]
    puts -nonewline $channel "\x89PNG\r\n\x1a\n[binary format I 13]IHDR[binary format II 640 400]"
    close $channel
    ::echtr::datasheet::check_png $path
} -result {640 400}

test png-2.1 {missing picture fails} -body {
    ::echtr::datasheet::check_png [file join $scratch absent.png]
} -returnCodes error -match glob -result {no picture at*}

test png-2.2 {text in place of a picture fails} -body {
    ::echtr::datasheet::check_png [write_text fake.png "not a picture at all, but text"]
} -returnCodes error -match glob -result {*is not a PNG file}

#------------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------------

set report_text {{
 "version": "1", "name": "echtr", "verdict": "OPEN", "not_run": [],
 "figures": {},
 "checks": {
  "lock": {"status": "pass", "items": [{"name": "copy", "status": "pass", "text": ""}]},
  "spec": {"status": "open", "items": [
   {"name": "gain", "status": "pass", "text": "14.4 dB"},
   {"name": "iip3", "status": "fail", "text": "no figure", "pending": "no model yet"},
   {"name": "mu", "status": "fail", "text": "0.98 at ss_1v62_m40"}]}
 },
 "inputs": {"benches/ac.sp": "00"}
}}

test report-1.1 {verdict and inputs are read} -body {
    set report [::echtr::datasheet::read_report [write_text report.json $report_text]]
    list [dict get $report verdict] [dict get $report inputs]
} -result {OPEN {benches/ac.sp 00}}

test report-1.2 {items that did not pass, open or failed} -body {
    set report [::echtr::datasheet::read_report [write_text report.json $report_text]]
    ::echtr::datasheet::open_items $report signoff/echtr.toml
} -result {{- Item iip3 of check spec in `signoff run signoff/echtr.toml` is open (no figure). It stands in signoff/pending: no model yet.} {- Item mu of check spec in `signoff run signoff/echtr.toml` failed (0.98 at ss_1v62_m40).}}

test report-2.1 {garbled JSON fails} -body {
    ::echtr::datasheet::read_report [write_text report.json "\{\"verdict\": "]
} -returnCodes error -match glob -result {*report.json is not JSON*}

test report-2.2 {report without a verdict fails} -body {
    ::echtr::datasheet::read_report [write_text report.json {{"name": "echtr", "checks": {}, "inputs": {}}}]
} -returnCodes error -match glob -result {*report.json holds no verdict}

set tracked_case tests/cases/datasheet_im3.csv
set tracked_digest [lindex [exec sha256sum [file join $root $tracked_case]] 0]

test inputs-1.1 {inputs equal to the committed files pass, and absent built files are skipped} -body {
    ::echtr::datasheet::check_inputs report.json \
        [dict create $tracked_case $tracked_digest build/absent/lna_core.gds 00]
} -result {}

test inputs-1.2 {a path through another folder is the same file} -body {
    ::echtr::datasheet::check_inputs report.json [dict create tests/../$tracked_case $tracked_digest]
} -result {}

test inputs-2.1 {input changed since the run fails} -body {
    ::echtr::datasheet::check_inputs report.json [dict create $tracked_case 00]
} -returnCodes error -match glob -result {*not of the files of HEAD: tests/cases/datasheet_im3.csv changed since*}

#------------------------------------------------------------------------------
# Entry point
#------------------------------------------------------------------------------

test main-1.1 {a build without a sign-off run fails and names the report} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tcl datasheet.tcl] \
        --build [file join $scratch empty] --out [file join $scratch datasheet.md] \
        --plots [file join $scratch plots] --scratch [file join $scratch work] 2>@1} output]
    list $status [string match "datasheet: cannot read *empty/echtr/report.json*" $output] \
        [file exists [file join $scratch datasheet.md]]
} -result {1 1 0}

test pending-1.1 {own rows are read and signoff's rows are left out} {
    set path [write_text pending_rows "# open rows\nechtr:spec:gain    3 dB short\n\nfault_x   planted fault not built\ntool_y    tool: wrong label\n"]
    ::echtr::datasheet::pending_rows $path
} {fault_x {planted fault not built} tool_y {tool: wrong label}}

test pending-1.2 {a row without a reason fails} -body {
    ::echtr::datasheet::pending_rows [write_text pending_bare "fault_x\n"]
} -returnCodes error -match glob -result {*has no reason}

test pending-1.3 {a missing pending list fails} -body {
    ::echtr::datasheet::pending_rows [file join $scratch no_such_pending]
} -returnCodes error -match glob -result {*no_such_pending*}

test main-1.2 {unknown option fails} -body {
    catch {exec [info nameofexecutable] [file join $root tcl datasheet.tcl] --colour red 2>@1} output
    set output
} -match glob -result {datasheet: unknown option --colour*}

test plot-1.1 {a plot is drawn with no locale in the environment, where gnuplot warns on utf8} -setup {
    set saved [array get ::env]
    foreach name [array names ::env] {
        if {$name eq "LANG" || $name eq "LANGUAGE" || [string match LC_* $name]} {
            unset ::env($name)
        }
    }
} -body {
    set output [file join $scratch plot_locale.png]
    set script [::echtr::datasheet::plot_header $output "No locale" {{run: none}}]
    append script "plot x title 'x'\n"
    ::echtr::datasheet::gnuplot [file join $scratch plot_locale.gp] $script $output
} -cleanup {
    foreach {name value} $saved {
        set ::env($name) $value
    }
} -match regexp -result {^[0-9]+ [0-9]+$}

file delete -force $scratch
cleanupTests
