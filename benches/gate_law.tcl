#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# gate_law.tcl    Model gate bias law from the DAC's levels
# ----------------------------------------------------------------------------

# Runs after benches/dac_block.sp and reads the gate bias of every code from
# its log. The model's law VG = zero + step * code is fitted to them.

source [file join [file dirname [info script]] blocks.tcl]

proc gate_law {} {
    global env
    set channel [open [file join $env(SIGNOFF_DIR) run.log] r]
    set figures [blocks::figures [read $channel]]
    close $channel

    set codes {}
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
        lappend values [blocks::value $figures vg_$code]
    }
    lassign [blocks::gate_law $codes $values] zero step error

    puts [format "gate_zero_v = %.6f" $zero]
    puts [format "gate_step_mv = %.4f" [expr {1e3*$step}]]
    puts [format "gate_law_error_mv = %.4f" [expr {1e3*$error}]]
}

if {[catch {gate_law} message]} {
    puts stderr "gate_law.tcl: $message"
    exit 1
}
