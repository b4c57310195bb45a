# ----------------------------------------------------------------------------
# blocks.test    Least-squares phasors and model fits
# ----------------------------------------------------------------------------

source [file join $root benches blocks.tcl]

# samples of a sum of cosines {amplitude frequency phase} plus dc, 1 ps apart
proc waveform {dc tones {stop 7e-9}} {
    set times {}
    set values {}
    for {set k 0} {$k < int($stop/1e-12)} {incr k} {
        set time [expr {$k*1e-12}]
        set value $dc
        foreach tone $tones {
            lassign $tone amplitude frequency phase
            set value [expr {$value + $amplitude*cos(2*acos(-1)*$frequency*$time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

# Two IF tones under half a period of the lower one, beside LO ripple that
# the fit does not model.
lassign [waveform 0.3 {{0.02 100e6 0.5} {0.01 300e6 -1.0} {0.004 12e9 0.2}}] times values
set fit [blocks::tone_fit $times $values {100e6 300e6} 1.5e-9 7e-9]

case tone_fit_amplitude_100 { near [lindex [dict get $fit 100e6] 2] 0.02 2e-5 }
case tone_fit_amplitude_300 { near [lindex [dict get $fit 300e6] 2] 0.01 2e-5 }
case tone_fit_dc            { near [dict get $fit dc] 0.3 2e-5 }
case tone_fit_phase_sign {
    lassign [dict get $fit 100e6] re im
    expr {[near $re [expr {0.02*cos(0.5)}] 2e-5] && [near $im [expr {0.02*sin(0.5)}] 2e-5]}
}
case tone_fit_decimated {
    set decimated [blocks::tone_fit $times $values {100e6 300e6} 1.5e-9 7e-9 2]
    near [lindex [dict get $decimated 100e6] 2] 0.02 2e-5
}

# close RF tones, 200 MHz apart in a 5.5 ns window
lassign [waveform 0 {{0.010 24.1e9 0.3} {0.007 24.3e9 1.2} {0.001 23.9e9 0} {0.05 12e9 0}}] times values
case tone_fit_close_tones {
    set fit [blocks::tone_fit $times $values {24.1e9 24.3e9 23.9e9 23.7e9 12e9 24e9} 1.5e-9 7e-9]
    expr {[near [lindex [dict get $fit 24.1e9] 2] 0.010 1e-6]
          && [near [lindex [dict get $fit 24.3e9] 2] 0.007 1e-6]}
}

case tone_fit_empty_window  { raises { blocks::tone_fit $times $values {100e6} 8e-9 9e-9 } }
case tone_fit_short_values  { raises { blocks::tone_fit $times [lrange $values 0 end-1] {100e6} 1e-9 7e-9 } }
case solve_normal_singular  { raises { blocks::solve_normal {{1.0 2.0} {2.0 4.0}} {1.0 2.0} } }
case solve_normal_known {
    lassign [blocks::solve_normal {{2.0 1.0} {1.0 3.0}} {3.0 5.0}] x y
    expr {[near $x 0.8 1e-12] && [near $y 1.4 1e-12]}
}

# a window too short to tell 100 MHz from dc and a slope
case tone_fit_degenerate {
    raises { blocks::tone_fit $times $values {100e6 100e6} 1.5e-9 7e-9 }
}

# ----------------------------------------------------------------------------
# Gate bias law
# ----------------------------------------------------------------------------

proc levels {zero step {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    set values {}
    foreach code $codes { lappend values [expr {$zero + $step*$code}] }
    return $values
}

case gate_law_known {
    lassign [blocks::gate_law {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} [levels 0.37 0.022]] zero step error
    expr {[near $zero 0.37 1e-9] && [near $step 0.022 1e-9] && [near $error 0 1e-9]}
}

# one code 5 mV off the line
case gate_law_error {
    set values [lreplace [levels 0.37 0.022] 9 9 [expr {0.37 + 9*0.022 + 0.005}]]
    lassign [blocks::gate_law {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} $values] zero step error
    expr {$error > 0.004 && $error < 0.005}
}

# codes that reach the taps in bit-reversed order give a shallow law
case gate_law_reversed {
    set taps {0 8 4 12 2 10 6 14 1 9 5 13 3 11 7 15}
    lassign [blocks::gate_law {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} [levels 0.37 0.022 $taps]] zero step error
    expr {[near $step [expr {0.022*8/21.25}] 1e-9] && $error > 0.1}
}

case gate_law_too_few  { raises { blocks::gate_law {0 1} {0.37 0.39} } }

# the DC run's figures, every code
set dc_figures [dict create]
foreach code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} value [levels 0.37 0.022] {
    dict set dc_figures vg_$code $value
}
case dc_gate_law_known {
    lassign [blocks::dc_gate_law $dc_figures] zero step error
    expr {[near $zero 0.37 1e-9] && [near $step 0.022 1e-9]}
}
case dc_gate_law_missing_code { raises { blocks::dc_gate_law [dict remove $dc_figures vg_11] } }
case gate_law_unpaired { raises { blocks::gate_law {0 1 2} {0.37 0.39} } }

# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------

proc one_pole {pole frequency} { expr {1.0/sqrt(1 + ($frequency/$pole)**2)} }

case pole_known       { near [blocks::pole_of [one_pole 1e9 100e6] [one_pole 1e9 300e6]] 1e9 1e5 }
case pole_low         { near [blocks::pole_of [one_pole 2e8 100e6] [one_pole 2e8 300e6]] 2e8 2e4 }
case pole_rising      { expr {[blocks::pole_of 1.0 1.05] == 0.0} }
case pole_too_steep   { raises { blocks::pole_of 1.0 0.3 } }
case pole_order_swapped {
    # gains given the wrong way round read as a rising response
    expr {[blocks::pole_of [one_pole 1e9 300e6] [one_pole 1e9 100e6]] == 0.0}
}

# ----------------------------------------------------------------------------
# Compression laws
# ----------------------------------------------------------------------------

case rapp_fit_known {
    set points [list [list 0.05 [blocks::rapp 0.05 0.1 1.3]] [list 0.2 [blocks::rapp 0.2 0.1 1.3]]]
    lassign [blocks::rapp_fit {*}$points] saturation order
    expr {[near $saturation 0.1 1e-4] && [near $order 1.3 1e-3]}
}
case rapp_fit_no_compression { expr {[blocks::rapp_fit {0.05 1.0} {0.2 1.0}] eq {10.0 1.0}} }
case rapp_half_power         { near [blocks::rapp 0.1 0.1 1.0] [expr {1/sqrt(2)}] 1e-12 }

case output_law_small { near [blocks::output_compression 1e-4 0.17 1.5] 1.0 1e-6 }
case output_fit_known {
    set points {}
    foreach amplitude {0.03 0.2 0.4 0.7} {
        lappend points [list $amplitude [blocks::output_compression $amplitude 0.17 1.5]]
    }
    lassign [blocks::output_fit $points] saturation order
    expr {[near $saturation 0.17 2e-3] && [near $order 1.5 1e-9]}
}

# ----------------------------------------------------------------------------
# Run output
# ----------------------------------------------------------------------------

set log "Warning: something\ngain100 = 1.39\nlevel 20m = 0.019 0.026\nlobip 1 = -0.1 0.4\ncin_ff = nan\n"
set figures [blocks::figures $log]
case figures_single { near [blocks::value $figures gain100] 1.39 1e-12 }
case figures_pair   { near [blocks::value $figures "level 20m" 1] 0.026 1e-12 }
case figures_nan    { raises { blocks::value $figures cin_ff } }
case figures_absent { raises { blocks::value $figures gain300 } }

case read_columns_garbled {
    set path [file join $scratch_root garbled.dat]
    file mkdir $scratch_root
    set channel [open $path w]
    puts $channel " 0.0 1.0 0.0 2.0"
    puts $channel " 1e-12 1.0 1e-12"
    close $channel
    raises { blocks::read_columns $path 2 }
}

# ----------------------------------------------------------------------------
# Whole-circuit gain
# ----------------------------------------------------------------------------

# whole_run writes a whole.dat of RF tones at the port and IF tones at the
# output, 0.5 ps apart, as benches/whole.sp does
proc whole_run {name rf100 rf300 if100 if300} {
    global scratch_root
    set dir [file join $scratch_root $name]
    file mkdir $dir
    set channel [open [file join $dir whole.dat] w]
    for {set k 0} {$k < 15000} {incr k} {
        set time [expr {$k*0.5e-12}]
        set rf [expr {$rf100*cos(2*acos(-1)*24.1e9*$time) + $rf300*cos(2*acos(-1)*24.3e9*$time + 0.4)
                      + 0.05*cos(2*acos(-1)*12e9*$time)}]
        set out [expr {0.001 + $if100*cos(2*acos(-1)*100e6*$time + 1.0) + $if300*cos(2*acos(-1)*300e6*$time)}]
        puts $channel " $time $rf $time $out"
    }
    close $channel
    return $dir
}

set known [blocks::whole_figures [whole_run whole_known 0.02 0.02 0.06 0.03]]
case whole_gain_known     { near [dict get $known gain_db] [expr {20*log10(3.0)}] 0.01 }
case whole_gain300_known  { near [dict get $known gain300_rel_db] [expr {20*log10(0.5)}] 0.01 }
case whole_port_power     { near [dict get $known rf_dbm] [expr {10*log10(0.02**2/200/1e-3)}] 0.01 }
case whole_no_second_tone {
    expr {![dict exists [blocks::whole_figures [whole_run whole_single 0.02 0 0.06 0]] gain300_rel_db]}
}
case whole_missing_file   { raises { blocks::whole_figures [file join $scratch_root no_such_run] } }

# stages.dat beside a whole_run: collectors at 24.1 GHz and IF nodes at
# 100 MHz, with a third harmonic on the IF nodes as a compressed stage has
proc stage_run {name collectors nodes {count 15000}} {
    set dir [whole_run $name 0.02 0 0.06 0]
    set channel [open [file join $dir stages.dat] w]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k*0.5e-12}]
        set rfc [expr {$collectors*cos(2*acos(-1)*24.1e9*$time + 0.3) + 0.04*cos(2*acos(-1)*12e9*$time)}]
        set ifm [expr {$nodes*sin(2*acos(-1)*100e6*$time) + 0.2*$nodes*cos(2*acos(-1)*300e6*$time)}]
        puts $channel " $time $rfc $time $ifm"
    }
    close $channel
    return $dir
}

set stages [blocks::stage_figures [stage_run stages_known 0.08 0.03]]
case stage_preamp_known { near [dict get $stages preamp_db] [expr {20*log10(4.0)}] 0.01 }
case stage_mixer_known  { near [dict get $stages mixer_db] [expr {20*log10(0.03/0.08)}] 0.01 }
case stage_buffer_known { near [dict get $stages buffer_db] [expr {20*log10(2.0)}] 0.01 }
case stage_order        {
    set swapped [blocks::stage_figures [stage_run stages_swapped 0.03 0.08]]
    expr {[dict get $swapped preamp_db] < [dict get $stages preamp_db]}
}
case stage_short_file   { raises { blocks::stage_figures [stage_run stages_short 0.08 0.03 9000] } }
case stage_missing_file { raises { blocks::stage_figures [whole_run stages_none 0.02 0 0.06 0] } }

# ----------------------------------------------------------------------------
# Stored code
# ----------------------------------------------------------------------------

source [file join $root benches conv.tcl]

proc stored_file {name text} {
    global scratch_root
    file mkdir $scratch_root
    set path [file join $scratch_root $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

case stored_code_read     { expr {[conv::stored_code [file join $root tests cases stored_code.sp]] == 7} }
case stored_code_missing  { raises { conv::stored_code [stored_file none.sp "* no code\n"] } }
case stored_code_twice    { raises { conv::stored_code [stored_file twice.sp ".param code = 7\n.param code = 8\n"] } }
case stored_code_fraction { raises { conv::stored_code [stored_file fraction.sp ".param code = 7.5\n"] } }
case stored_code_range    { raises { conv::stored_code [stored_file range.sp ".param code = 16\n"] } }

# ----------------------------------------------------------------------------
# Trim stopped on its margin
# ----------------------------------------------------------------------------

set stopped_results [dict create code 14]
for {set code 0} {$code < 16} {incr code} { dict set stopped_results gain_db_$code [expr {$code/2.0}] }
case margin_stop_reported { model::stopped_on_margin [list TRIM 3 $stopped_results] }
case margin_stop_other    { expr {![model::stopped_on_margin [list TRIM 1 $stopped_results]]} }
case margin_stop_not_trim { expr {![model::stopped_on_margin {CHILDSTATUS 123 1}]} }
case margin_stop_no_code  { raises { model::stopped_on_margin [list TRIM 3 [dict remove $stopped_results code]] } }
