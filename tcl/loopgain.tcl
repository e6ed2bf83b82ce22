#------------------------------------------------------------------------------
# loopgain.tcl    Holding-loop gain on a broken schematic copy
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set copy [file join $root build loopgain]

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
}

#------------------------------------------------------------------------------
# Copy of the schematic and the bench environment
#------------------------------------------------------------------------------

file delete -force $copy
file mkdir [file join $copy circuits] [file join $copy benches]
foreach path [glob -directory [file join $root circuits] *.spice] {
    file copy $path [file join $copy circuits]
}
file copy [file join $root benches environment.spice] [file join $copy benches]
file copy [file join $root records loopgain.sp] [file join $copy benches]

#------------------------------------------------------------------------------
# Loop broken at the replica's gates
#------------------------------------------------------------------------------

set core [file join $copy circuits lna_core.spice]
set lines {}
set inside 0
set broken 0
foreach line [split [read_file $core] \n] {
    if {[regexp -nocase {^\.subckt\s+lna_core\s} $line]} {
        set inside 1
    }
    if {$inside && [regexp -nocase {^\.ends} $line]} {
        if {$broken == 0} {
            puts stderr "loopgain.tcl: no replica with its gate on VBIAS in lna_core"
            exit 1
        }
        lappend lines "VBREAK RGATE VBIAS dc 0 ac 1"
        set inside 0
    }

    # the replica's gate is its third field
    set fields [regexp -all -inline {\S+} $line]
    if {$inside && [string match -nocase XREPLICA* [lindex $fields 0]]
            && [string equal -nocase [lindex $fields 2] VBIAS]} {
        regexp -indices {^\s*\S+\s+\S+\s+(\S+)} $line -> gate
        set line [string replace $line {*}$gate RGATE]
        incr broken
    }
    lappend lines $line
}
write_file $core [join $lines \n]
puts "loopgain.tcl: $broken replica gates moved from VBIAS to RGATE in [file tail $core]"

#------------------------------------------------------------------------------
# Loop gain at every corner
#------------------------------------------------------------------------------

cd $root
set status [catch {exec signoff sim records/loopgain.toml loopgain {*}$argv >@ stdout 2>@ stderr}]
exit $status
