#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sweep.tcl    Stored code from the whole-circuit gain sweep
# ----------------------------------------------------------------------------

# usage: tclsh trim/sweep.tcl RUNDIR OUTFILE
# Each code's run is made by benches/run_bench.tcl (make -j8 trim).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim pick.tcl]

# ----------------------------------------------------------------------------
# Pick
# ----------------------------------------------------------------------------

proc pick {rundir outfile} {
    set gains [dict create]
    for {set code 0} {$code < 16} {incr code} {
        set log [file join $rundir code_$code run.log]
        if {![file exists $log]} {
            error "missing run log $log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^code\s+=\s+(\S+)} $text -> used] || round($used) != $code} {
            error "run $log did not simulate code $code"
        }
        dict set gains $code [trim::gain_of_log $log]
        puts [format "code %2d  gain %7.2f dB" $code [dict get $gains $code]]
    }
    set best [trim::best_code $gains]
    set channel [open $outfile w]
    puts -nonewline $channel [trim::stored_code_text $best "make trim"]
    close $channel
    puts "stored code $best in $outfile"
}

if {[llength $argv] != 2} {
    puts stderr "usage: sweep.tcl RUNDIR OUTFILE"
    exit 2
}
pick {*}$argv
