#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# model.tcl    Model fit and trim at one corner
# ----------------------------------------------------------------------------

# Runs as the command of the model bench, and is sourced by conv.tcl.

source [file join [file dirname [info script]] blocks.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# python of the cocotb install, made by 'make venv'
proc model::python {} {
    variable root
    set python [file join $root build venv bin python]
    if {![file executable $python]} { error "no cocotb install at $python (make venv)" }
    return $python
}

# trim runs the test-program routine on the fitted model and returns its
# results. A failed routine is an error that carries its exit status and the
# results it wrote. With RAKORA_STORE set, the routine also stores its code.
proc model::trim {parameter_file folder} {
    variable root
    global env
    file mkdir $folder
    file delete [file join $folder results.txt]
    set command [list [python] [file join $root trim run.py] $parameter_file $folder]
    if {[info exists env(RAKORA_STORE)]} { lappend command $env(RAKORA_STORE) }
    set status [catch {exec {*}$command 2>@1} log options]
    set file [open [file join $folder trim.log] w]
    puts $file $log
    close $file
    set results [dict create]
    set path [file join $folder results.txt]
    if {[file exists $path]} {
        set channel [open $path r]
        set results [blocks::figures [read $channel]]
        close $channel
    }
    if {$status} {
        set exit 1
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set exit [lindex $code 2] }
        return -code error -errorcode [list TRIM $exit $results] \
            "trim routine failed: [lindex [split [string trim $log] \n] end]"
    }
    return $results
}

# fit and trim at the corner of the environment
proc model::run {} {
    global env
    set dir $env(SIGNOFF_DIR)
    set parameter_file [file join $dir rakora.par]
    set fit [blocks::fit [file join $dir blocks] $parameter_file]
    set results [trim $parameter_file [file join $dir trim]]
    return [list $fit $results]
}

# figures of the model, "model" in each name
proc model::report {results} {
    for {set code 0} {$code < 16} {incr code} {
        puts [format "gain_db_%d = %.4f" $code [blocks::value $results gain_db_$code]]
    }
    foreach name {code gain_db gain300_rel_db offset_mv idd_ma p1db_dbm} {
        puts "$name = [blocks::value $results $name]"
    }
}


# A routine that stopped on its margin check alone (run.py status 3) has still
# measured every gain and the code it found, so the bench prints them and the
# row trim_code judges the code. stopped_on_margin prints them and is true for
# such a stop, and false for every other failure, which stops the bench.
proc model::stopped_on_margin {error_code} {
    lassign $error_code kind exit results
    if {$kind ne "TRIM" || $exit != 3} { return 0 }
    for {set code 0} {$code < 16} {incr code} {
        puts [format "gain_db_%d = %.4f" $code [blocks::value $results gain_db_$code]]
    }
    puts "code = [blocks::value $results code]"
    return 1
}

if {[info script] eq $::argv0} {
    if {[catch {model::run} outcome]} {
        puts stderr $outcome
        exit [expr {[model::stopped_on_margin $::errorCode] ? 0 : 1}]
    }
    lassign $outcome fit results
    model::report $results
    blocks::print_gate_law [dict get $fit gate_zero] [dict get $fit gate_step] [dict get $fit gate_error]
}
