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
    blocks::print_gate_law {*}[blocks::dc_gate_law $figures]
}

if {[catch {gate_law} message]} {
    puts stderr "gate_law.tcl: $message"
    exit 1
}
