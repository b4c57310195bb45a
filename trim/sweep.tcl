#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sweep.tcl    Gain table and stored code from a conv sweep
# ----------------------------------------------------------------------------

# usage: tclsh trim/sweep.tcl VALUES CORNER [OUTFILE]
# VALUES is the spec/values.csv of a signoff sim run of conv. With OUTFILE
# the sweep must hold all 16 codes, and the best is stored there.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim pick.tcl]

proc report {values corner outfile} {
    set gains [trim::gains_of_values $values gain $corner]
    set codes [lsort -dictionary [dict keys $gains]]
    foreach code $codes {
        puts [format "%-10s code %-7s gain %7.2f dB" $corner $code [dict get $gains $code]]
    }

    if {$outfile ne ""} {
        set best [trim::best_code $gains]
        set channel [open $outfile w]
        puts -nonewline $channel [trim::stored_code_text $best "make trim"]
        close $channel
        puts "stored code $best in $outfile"
        return
    }

    # best of a partial sweep, which is no peak when it sits at an edge
    set swept [lsearch -all -inline -regexp $codes {^\d+$}]
    if {[llength $swept] > 1} {
        set best [lindex $swept 0]
        foreach code $swept {
            if {[dict get $gains $code] > [dict get $gains $best]} { set best $code }
        }
        set edge [expr {$best == [lindex $swept 0] || $best == [lindex $swept end]}]
        puts "$corner best swept code $best[expr {$edge ? ", at the edge of the sweep" : ""}]"
    }
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: sweep.tcl VALUES CORNER \[OUTFILE\]"
    exit 2
}
lassign $argv values corner outfile
report $values $corner $outfile
