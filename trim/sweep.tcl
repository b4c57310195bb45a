#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# sweep.tcl    Whole-circuit gain sweep over the gate bias code
# ----------------------------------------------------------------------------

# usage: tclsh trim/sweep.tcl deck CODE RUNDIR
#        tclsh trim/sweep.tcl pick RUNDIR OUTFILE

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim pick.tcl]

set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set cells {preamp mixer_core lo_buffer if_buffer bias_dac bias}

# ----------------------------------------------------------------------------
# Deck for one code at tt
# ----------------------------------------------------------------------------

proc write_deck {code rundir} {
    global root pdk cells
    file mkdir $rundir
    set models [file join $pdk models]

    set init [open [file join $rundir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        puts $init "osdi [file join $pdk osdi $osdi.osdi]"
    }
    puts $init "setcs sourcepath = ( \$sourcepath $root )"
    close $init

    set deck [open [file join $rundir run.sp] w]
    puts $deck "* code $code at tt, 1.2 V, 27 C"
    foreach {file section} {
        cornerMOSlv.lib mos_tt  cornerMOShv.lib mos_tt  cornerRES.lib res_typ
        cornerCAP.lib cap_typ  cornerHBT.lib hbt_typ  cornerDIO.lib dio_tt
    } {
        puts $deck ".lib [file join $models $file] $section"
    }
    puts $deck ".temp 27"
    puts $deck ".param vdd=1.2"
    puts $deck ".include [file join $root models coil.sp]"
    foreach cell $cells {
        puts $deck ".include [file join $root spice $cell.sp]"
    }

    # The bench is read after the kit, with its title line dropped, and the
    # code is set last so that it overrides the stored one.
    set channel [open [file join $root benches conv.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel
    puts $deck [join [lrange $lines 1 end] "\n"]
    puts $deck ".param code=$code"
    close $deck
}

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

switch -- [lindex $argv 0] {
    deck    { write_deck [lindex $argv 1] [lindex $argv 2] }
    pick    { pick [lindex $argv 1] [lindex $argv 2] }
    default { puts stderr "usage: sweep.tcl deck CODE RUNDIR | pick RUNDIR OUTFILE"; exit 2 }
}
