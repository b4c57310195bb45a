#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# whole_fit.tcl    Gain of a whole-circuit run from its waveforms
# ----------------------------------------------------------------------------

# Runs after benches/whole.sp in the run's own folder.

source [file join [file dirname [info script]] blocks.tcl]

if {[catch {dict merge [blocks::whole_figures $env(SIGNOFF_DIR)] \
        [blocks::stage_figures $env(SIGNOFF_DIR)]} figures]} {
    puts stderr "whole_fit.tcl: $figures"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
