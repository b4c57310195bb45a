#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run.tcl    Runner for the project's own tests
# ----------------------------------------------------------------------------

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch_root [file join $root build tests]
set passed {}
set failed {}

# ----------------------------------------------------------------------------
# Harness
# ----------------------------------------------------------------------------

# A case passes when its script returns true. An error or any other result
# is a failure.
proc case {name script} {
    global passed failed
    if {[catch {uplevel #0 $script} result]} {
        puts "FAIL $name: [lindex [split $result \n] 0]"
        lappend failed $name
    } elseif {$result eq "1"} {
        puts "PASS $name"
        lappend passed $name
    } else {
        puts "FAIL $name: got $result"
        lappend failed $name
    }
}

# raises is true when the script stops with an error
proc raises {script} {
    expr {[catch {uplevel 1 $script}] == 1}
}

# run_case copies a deck from tests/cases into a scratch folder whose
# .spiceinit points ngspice at the project's scripts, and returns its output.
proc run_case {name} {
    global root scratch_root
    set scratch [file join $scratch_root $name]
    file delete -force $scratch
    file mkdir $scratch
    set init [open [file join $scratch .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "setcs sourcepath = ( \$sourcepath $root )"
    close $init
    file copy [file join $root tests cases $name.sp] $scratch
    set here [pwd]
    cd $scratch
    catch {exec ngspice -b $name.sp 2>@1} output
    cd $here
    return $output
}

# figure reads "name = number" from an ngspice output, or "" when absent
proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\\s*\$" $output -> value]
            && [string is double -strict $value]} {
        return $value
    }
    return ""
}

proc near {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    source $file
}

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

# A listed miss is a known failure, kept in the suite and printed, that does
# not fail the run.
set listed {}
set list_file [file join $root tests known_misses]
if {[file exists $list_file]} {
    set channel [open $list_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && ![string match #* $line]} {
            lappend listed [lindex $line 0]
        }
    }
    close $channel
}
set unlisted 0
foreach name $failed {
    if {$name in $listed} {
        puts "listed miss: $name"
    } else {
        incr unlisted
    }
}
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unlisted > 0}]
