#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# run_bench.tcl    One bench at one corner in plain ngspice
# ----------------------------------------------------------------------------

# usage: tclsh benches/run_bench.tcl BENCH CORNER RUNDIR [NAME=VALUE ...]
# The parameters are set after the bench, so they override its own.

set root  [file normalize [file join [file dirname [info script]] ..]]
set pdk   [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set cells {preamp mixer_core lo_buffer if_buffer bias_dac bias}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

# corner returns the keys of one [[corner]] table of the locked limits
proc corner {name} {
    global root
    set tables {}
    set inside 0
    foreach line [split [read_file [file join $root signoff rakora.limits.toml]] "\n"] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            if {$inside} { lappend tables {} }
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            set table [lindex $tables end]
            dict set table $key $value
            lset tables end $table
        }
    }
    foreach table $tables {
        if {[dict get $table name] eq $name} { return $table }
    }
    error "no corner $name in signoff/rakora.limits.toml"
}

# spice_options returns the simulator options of signoff/rakora.toml, so
# these runs and the sign-off runs solve alike
proc spice_options {} {
    global root
    set text [read_file [file join $root signoff rakora.toml]]
    if {![regexp -line {^options\s*=\s*"([^"]*)"} $text -> options]} {
        error "no \[spice\] options in signoff/rakora.toml"
    }
    return $options
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

proc write_deck {bench corner_name rundir overrides} {
    global root pdk cells
    set corner [corner $corner_name]
    set process [dict get $corner process]
    set passive {res res_typ cap cap_typ hbt hbt_typ}
    foreach kind {res cap hbt} {
        if {[dict exists $corner $kind]} {
            dict set passive $kind ${kind}_[dict get $corner $kind]
        }
    }
    file mkdir $rundir

    set init [open [file join $rundir .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ng_nomodcheck"
    foreach osdi {psp103 psp103_nqs r3_cmc mosvar} {
        puts $init "osdi [file join $pdk osdi $osdi.osdi]"
    }
    puts $init "setcs sourcepath = ( \$sourcepath $root )"
    close $init

    set models [file join $pdk models]
    set deck [open [file join $rundir run.sp] w]
    puts $deck "* $bench at $corner_name, [dict get $corner vdd] V, [dict get $corner temp] C"
    foreach {file section} [list \
            cornerMOSlv.lib mos_$process  cornerMOShv.lib mos_$process \
            cornerRES.lib [dict get $passive res]  cornerCAP.lib [dict get $passive cap] \
            cornerHBT.lib [dict get $passive hbt]  cornerDIO.lib dio_$process] {
        puts $deck ".lib [file join $models $file] $section"
    }
    puts $deck ".options [spice_options]"
    puts $deck ".temp [dict get $corner temp]"
    puts $deck ".param vdd=[dict get $corner vdd]"
    puts $deck ".include [file join $root models coil.sp]"
    foreach cell $cells {
        puts $deck ".include [file join $root spice $cell.sp]"
    }

    # bench, without its title line
    set lines [split [read_file [file join $root benches $bench.sp]] "\n"]
    puts $deck [join [lrange $lines 1 end] "\n"]
    foreach override $overrides {
        puts $deck ".param $override"
    }
    close $deck
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

lassign $argv bench corner_name rundir
if {$rundir eq ""} {
    puts stderr "usage: run_bench.tcl BENCH CORNER RUNDIR \[NAME=VALUE ...\]"
    exit 2
}
write_deck $bench $corner_name $rundir [lrange $argv 3 end]

# A run that ngspice stops, or that prints an error, fails here.
cd $rundir
set failed [catch {exec ngspice -b run.sp > run.log 2>@1}]
set log [read_file run.log]
foreach line [split $log "\n"] {
    if {[regexp {^\w+\s+=\s+\S} $line]} { puts $line }
}
if {$failed || [regexp -line {^Error} $log]} {
    puts stderr "$bench at $corner_name failed, see [file join $rundir run.log]"
    exit 1
}
