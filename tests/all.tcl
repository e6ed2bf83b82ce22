#------------------------------------------------------------------------------
# all.tcl    Runs every ECHTR Tcl test file
#------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]

set passed 0
set failed 0
foreach path $files {
    set name [file tail $path]

    # Each file runs in its own tclsh, so one that dies counts as a failure
    # and leaves the others running.
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output]
    puts $output
    if {[regexp -line "^$name:\tTotal\t(\[0-9\]+)\tPassed\t(\[0-9\]+)\tSkipped\t(\[0-9\]+)\tFailed\t(\[0-9\]+)" \
            $output -> total file_passed skipped file_failed]} {
        incr passed $file_passed
        incr failed $file_failed
    } else {
        puts "$name: no test summary (exit status $status)"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
