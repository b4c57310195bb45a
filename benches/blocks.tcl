# ----------------------------------------------------------------------------
# blocks.tcl    Block runs and fit of the real-number model
# ----------------------------------------------------------------------------

package require math::linearalgebra

namespace eval blocks {
    variable root    [file normalize [file join [file dirname [info script]] ..]]
    variable jobs    4
    variable lo_ports {lobip lobin lobqp lobqn}

    # gate bias points of the laws, codes spanning the DAC
    variable point_codes {0 4 8 12 15}

    # small-signal tones, port amplitude a side (V)
    variable small_amplitude 10m

    # compression runs, at a mid-range code that is also a point
    variable compression_code   8
    variable compression_levels {80m 250m}

    # least-squares window of the front runs (s) and its decimation
    variable window_start 1.5e-9
    variable window_stop  7.0e-9
    variable decimation   4

    # least-squares window of the whole-circuit runs (s)
    variable whole_start 1.0e-9
    variable whole_stop  7.0e-9

    # a point whose front gain falls under this is recorded at it, and the
    # model flags the codes that its law puts there
    variable floor_gain 0.01
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

proc blocks::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# solve_normal solves the normal equations of a least-squares fit. A
# singular system is an error.
proc blocks::solve_normal {matrix vector} {
    if {[catch {math::linearalgebra::solvePGauss $matrix $vector} solution]} {
        error "singular system in a least-squares fit"
    }
    foreach value $solution {
        if {![finite $value]} { error "singular system in a least-squares fit" }
    }
    return $solution
}

# least_squares fits coefficients to rows of basis values and their
# targets, through the normal equations
proc blocks::least_squares {rows targets} {
    set transposed [math::linearalgebra::transpose $rows]
    solve_normal [math::linearalgebra::matmul $transposed $rows] \
                 [math::linearalgebra::matmul $transposed $targets]
}

# gate_law fits VG = zero + step * code to the gate bias of some codes. It
# returns {zero step error}, error being the largest distance of a code's
# gate bias from the law.
proc blocks::gate_law {codes values} {
    if {[llength $codes] != [llength $values] || [llength $codes] < 3} {
        error "gate law needs three or more codes with a gate bias each"
    }
    set rows {}
    foreach code $codes { lappend rows [list 1.0 [expr {double($code)}]] }
    lassign [least_squares $rows $values] zero step
    set worst 0.0
    foreach code $codes value $values {
        set worst [expr {max($worst, abs($value - $zero - $step*$code))}]
    }
    return [list $zero $step $worst]
}

# tone_fit fits a mean and a cosine and sine at each frequency to the samples
# whose time lies in [start, stop), by least squares. It returns a dict with
# dc and, for each frequency, a list {re im amplitude}, with the cosine as the
# reference as in benches/tone_phasor.
proc blocks::tone_fit {times values frequencies start stop {decimation 1}} {
    set size [expr {1 + 2*[llength $frequencies]}]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set rhs    [lrepeat $size 0.0]
    set omegas {}
    foreach frequency $frequencies { lappend omegas [expr {2*acos(-1)*$frequency}] }

    set count 0
    set index 0
    foreach time $times value $values {
        if {$time eq "" || $value eq ""} { error "time and value lists differ in length" }
        if {[incr index] % $decimation != 0} continue
        if {$time < $start || $time >= $stop} continue
        set basis [list 1.0]
        foreach omega $omegas {
            lappend basis [expr {cos($omega*$time)}] [expr {sin($omega*$time)}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set bi [lindex $basis $i]
            lset rhs $i [expr {[lindex $rhs $i] + $bi*$value}]
            for {set j $i} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $bi*[lindex $basis $j]}]
            }
        }
        incr count
    }
    if {$count < 2*$size} { error "too few samples in the fit window ($count)" }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset normal $i $j [lindex $normal $j $i]
        }
    }

    set solution [solve_normal $normal $rhs]
    set result [dict create dc [lindex $solution 0]]
    set k 1
    foreach frequency $frequencies {
        set re [lindex $solution $k]
        set im [expr {-[lindex $solution [expr {$k + 1}]]}]
        dict set result $frequency [list $re $im [expr {hypot($re, $im)}]]
        incr k 2
    }
    return $result
}

# pole_of finds the single pole that drops a response from gain100 at 100 MHz
# to gain300 at 300 MHz. A response that does not fall returns 0 (no pole),
# and one that falls faster than a pole can is an error.
proc blocks::pole_of {gain100 gain300} {
    set ratio [expr {double($gain300) / $gain100}]
    if {$ratio >= 1.0} { return 0.0 }
    if {$ratio <= 1.0/3} { error "response falls faster than one pole (ratio $ratio)" }
    set inverse_square [expr {(1 - $ratio**2) / (0.09*$ratio**2 - 0.01)}]
    return [expr {1e9 / sqrt($inverse_square)}]
}

# response of one pole at frequency, 1 for no pole
proc blocks::pole_response {pole frequency} {
    if {$pole == 0.0} { return 1.0 }
    expr {1.0 / sqrt(1 + ($frequency/$pole)**2)}
}

# dc_gate_law fits the gate bias law to the gate bias of every code that the
# DC run (benches/model/dc.sp) printed, and returns {zero step error}
proc blocks::dc_gate_law {figures} {
    set codes {}
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
        lappend values [value $figures vg_$code]
    }
    gate_law $codes $values
}

proc blocks::print_gate_law {zero step error} {
    puts [format "gate_zero_v = %.6f" $zero]
    puts [format "gate_step_mv = %.4f" [expr {1e3*$step}]]
    puts [format "gate_law_error_mv = %.4f" [expr {1e3*$error}]]
}

# ----------------------------------------------------------------------------
# Compression laws
# ----------------------------------------------------------------------------

# Rapp envelope law: gain against its small-signal value at amplitude a
proc blocks::rapp {amplitude saturation order} {
    expr {(1 + ($amplitude/$saturation)**(2*$order))**(-1.0/(2*$order))}
}

# rapp_fit finds saturation and order through two compression points, given
# as {amplitude compression}. Points that show no compression give a law
# that stays out of the way (saturation 10 V, order 1).
proc blocks::rapp_fit {first second} {
    lassign $first  a1 c1
    lassign $second a2 c2
    if {$c1 >= 0.999 || $c2 >= 0.999 || $c2 >= $c1} {
        return {10.0 1.0}
    }
    set low 0.2
    set high 10.0
    for {set step 0} {$step < 60} {incr step} {
        set order [expr {sqrt($low*$high)}]
        set saturation [expr {$a2 / (($c2**(-2*$order) - 1)**(1.0/(2*$order)))}]
        set error [expr {[rapp $a1 $saturation $order] - $c1}]
        # a sharper law compresses less below its knee
        if {$error > 0} { set high $order } else { set low $order }
    }
    return [list $saturation $order]
}

# describing gain of the instantaneous law y = x/(1 + |x/s|^2q)^(1/2q) for a
# sine of amplitude x, as a fraction of x
proc blocks::output_compression {amplitude saturation order} {
    set points 256
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set phase [expr {2*acos(-1)*($k + 0.5)/$points}]
        set x [expr {$amplitude*sin($phase)}]
        set y [expr {$x*(1 + abs($x/$saturation)**(2*$order))**(-1.0/(2*$order))}]
        set sum [expr {$sum + $y*sin($phase)}]
    }
    expr {2*$sum/$points/$amplitude}
}

# output_fit fits saturation and order of the instantaneous law to points
# {amplitude compression}, amplitude before the law. The most compressed
# point sets the saturation for each order, and the order is the one that
# best meets the others.
proc blocks::output_fit {points} {
    set points [lsort -real -index 1 -decreasing $points]
    lassign [lindex $points end] a_last c_last
    if {$c_last >= 0.999} { return {10.0 1.0} }
    set best {}
    for {set tenth 5} {$tenth <= 60} {incr tenth} {
        set order [expr {$tenth/10.0}]
        set low [expr {$a_last*1e-3}]
        set high [expr {$a_last*1e3}]
        for {set step 0} {$step < 60} {incr step} {
            set saturation [expr {sqrt($low*$high)}]
            if {[output_compression $a_last $saturation $order] > $c_last} {
                set high $saturation
            } else {
                set low $saturation
            }
        }
        set error 0.0
        foreach point [lrange $points 0 end-1] {
            lassign $point a c
            set error [expr {$error + ([output_compression $a $saturation $order] - $c)**2}]
        }
        if {$best eq "" || $error < [lindex $best 2]} {
            set best [list $saturation $order $error]
        }
    }
    return [lrange $best 0 1]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# deck writes one run: the corner's header and netlist, the given files
# (paths from the project's root), the parameters and then the body.
proc blocks::deck {folder name body parameters {includes {benches/harness.sp}}} {
    variable root
    global env
    set dir [file join $folder $name]
    file mkdir $dir
    set channel [open [file join $dir run.sp] w]
    puts $channel "* Rakora run, $name"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    foreach include $includes {
        puts $channel ".include \"[file join $root $include]\""
    }
    foreach {key value} $parameters {
        puts $channel ".param $key = $value"
    }
    puts $channel ".include \"[file join $root $body]\""
    puts $channel ".end"
    close $channel
    return $dir
}

# figures reads "name = value ..." lines of a run log into a dict of lists
proc blocks::figures {log} {
    set result [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z][\w.]*(?: [\w.]+)?) = (.*)$} $line -> name values]} {
            dict set result $name [string trim $values]
        }
    }
    return $result
}

# run_all runs the decks in the given folders, at most $jobs at once, and
# returns a dict from folder to its figures. A run that exits non-zero or
# logs an ngspice error stops the whole command.
proc blocks::run_all {dirs} {
    variable jobs
    variable pending $dirs
    variable running [dict create]
    variable done [dict create]
    variable failure ""
    while {([llength $pending] > 0 || [dict size $running] > 0) && $failure eq ""} {
        while {[dict size $running] < $jobs && [llength $pending] > 0} {
            set dir [lindex $pending 0]
            set pending [lrange $pending 1 end]
            set here [pwd]
            cd $dir
            # stderr goes to a file of its own, because the models' warnings
            # written there would otherwise break the figure lines apart
            set channel [open "|ngspice -b run.sp 2>run.err" r]
            cd $here
            fconfigure $channel -blocking 0
            dict set running $channel [list $dir ""]
            fileevent $channel readable [list blocks::collect $channel]
        }
        vwait blocks::tick
    }
    if {$failure ne ""} {
        foreach channel [dict keys $running] {
            catch {exec kill {*}[pid $channel]}
            catch {close $channel}
        }
        error $failure
    }
    return $done
}

proc blocks::collect {channel} {
    variable running
    variable done
    variable failure
    variable tick
    lassign [dict get $running $channel] dir log
    append log [read $channel]
    if {![eof $channel]} {
        dict set running $channel [list $dir $log]
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    dict unset running $channel
    set file [open [file join $dir run.log] w]
    puts -nonewline $file $log
    close $file
    set errors ""
    if {[file exists [file join $dir run.err]]} {
        set file [open [file join $dir run.err] r]
        set errors [read $file]
        close $file
    }
    if {$status} {
        set failure "ngspice failed in $dir: [lindex [split $message \n] 0]"
    } elseif {[regexp -line -nocase {^\s*error\M.*$} "$log\n$errors" line]} {
        set failure "ngspice error in $dir: $line"
    } else {
        dict set done $dir [figures $log]
    }
    set tick 1
}

# figure of a run, which must be there and finite
proc blocks::value {figures name {index 0}} {
    if {![dict exists $figures $name]} { error "run printed no $name" }
    set value [lindex [dict get $figures $name] $index]
    if {![finite $value]} { error "$name is not a finite number: $value" }
    return $value
}

# read_columns reads a wrdata file of vectors that share one time axis. It
# returns {times column1 column2 ...}.
proc blocks::read_columns {path count} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    for {set k 0} {$k < $count} {incr k} { set column($k) {} }
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2*$count} { error "$path: unexpected line '$line'" }
        lappend times [lindex $fields 0]
        for {set k 0} {$k < $count} {incr k} {
            lappend column($k) [lindex $fields [expr {2*$k + 1}]]
        }
    }
    set result [list $times]
    for {set k 0} {$k < $count} {incr k} { lappend result $column($k) }
    return $result
}

# front_phasors reads one front run's waveforms and fits its tones
proc blocks::front_phasors {dir} {
    variable window_start
    variable window_stop
    variable decimation
    lassign [read_columns [file join $dir front.dat] 3] times rf rfc ifm
    set rf_tones {24.1e9 24.3e9 23.9e9 23.7e9 12e9 24e9}
    set port       [tone_fit $times $rf  $rf_tones $window_start $window_stop $decimation]
    set collectors [tone_fit $times $rfc $rf_tones $window_start $window_stop $decimation]
    set output     [tone_fit $times $ifm {100e6 300e6} $window_start $window_stop $decimation]
    set rf100  [lindex [dict get $port 24.1e9] 2]
    set rf300  [lindex [dict get $port 24.3e9] 2]
    set if100  [lindex [dict get $output 100e6] 2]
    set if300  [lindex [dict get $output 300e6] 2]
    set rfc100 [lindex [dict get $collectors 24.1e9] 2]
    return [dict create port $rf100 gain100 [expr {$if100/$rf100}] \
                gain300 [expr {$rf300 > 0 ? $if300/$rf300 : 0.0}] \
                preamp [expr {$rfc100/$rf100}] dc [dict get $output dc]]
}

# whole_figures reads a whole-circuit run's waveforms (benches/whole.sp) and
# fits its tones: gain at 100 MHz, the 300 MHz gain against it, the port
# power and the IF amplitude
proc blocks::whole_figures {dir} {
    variable whole_start
    variable whole_stop
    lassign [read_columns [file join $dir whole.dat] 2] times rf ifo
    set port   [tone_fit $times $rf  {24.1e9 24.3e9 23.9e9 23.7e9 12e9 24e9} $whole_start $whole_stop 2]
    set output [tone_fit $times $ifo {100e6 300e6} $whole_start $whole_stop 2]
    set rf100 [lindex [dict get $port 24.1e9] 2]
    set rf300 [lindex [dict get $port 24.3e9] 2]
    set if100 [lindex [dict get $output 100e6] 2]
    set if300 [lindex [dict get $output 300e6] 2]
    set gain [expr {20*log10($if100/$rf100)}]
    set figures [dict create gain_db $gain \
        rf_dbm [expr {10*log10($rf100**2/(2*100)/1e-3)}] if_amp_v $if100]
    if {$rf300 > 0.01*$rf100} {
        dict set figures gain300_rel_db [expr {20*log10($if300/$rf300) - $gain}]
    }
    return $figures
}

# stage_figures reads the collectors and IF nodes of a whole-circuit run
# (stages.dat beside whole.dat) and returns the gain of each stage at the
# 100 MHz tone: port to collectors, collectors to IF nodes, IF nodes to load.
proc blocks::stage_figures {dir} {
    variable whole_start
    variable whole_stop
    lassign [read_columns [file join $dir whole.dat] 2] times rf ifo
    lassign [read_columns [file join $dir stages.dat] 2] stage_times rfc ifm
    if {[llength $stage_times] != [llength $times]} {
        error "$dir: stages.dat and whole.dat differ in length"
    }
    set rf_tones {24.1e9 24.3e9 23.9e9 23.7e9 12e9 24e9}
    set if_tones {100e6 200e6 300e6}
    set port       [tone_fit $times $rf  $rf_tones $whole_start $whole_stop 2]
    set collectors [tone_fit $times $rfc $rf_tones $whole_start $whole_stop 2]
    set nodes      [tone_fit $times $ifm $if_tones $whole_start $whole_stop 2]
    set output     [tone_fit $times $ifo $if_tones $whole_start $whole_stop 2]
    set amplitudes {}
    foreach fit [list $port $collectors $nodes $output] frequency {24.1e9 24.1e9 100e6 100e6} {
        lappend amplitudes [lindex [dict get $fit $frequency] 2]
    }
    lassign $amplitudes at_port at_collectors at_nodes at_output
    return [dict create \
        preamp_db [expr {20*log10($at_collectors/$at_port)}] \
        mixer_db  [expr {20*log10($at_nodes/$at_collectors)}] \
        buffer_db [expr {20*log10($at_output/$at_nodes)}] \
        collector_v $at_collectors if_node_v $at_nodes]
}

# ----------------------------------------------------------------------------
# Model fit
# ----------------------------------------------------------------------------

# fit runs the blocks at the corner in $folder, fits the model and writes
# its parameter file. It returns a dict of what it measured.
proc blocks::fit {folder parameter_file} {
    variable lo_ports
    variable point_codes
    variable small_amplitude
    variable compression_code
    variable compression_levels
    variable floor_gain
    global env
    file mkdir $folder

    # bias, gate bias and IF buffer
    set dc_dir  [deck $folder dc benches/model/dc.sp {}]
    set ifb_dir [deck $folder if_buffer benches/model/if_buffer.sp {} \
        {benches/harness.sp benches/model/if_bias.sp}]
    set first [run_all [list $dc_dir $ifb_dir]]
    set dc  [dict get $first $dc_dir]
    set ifb [dict get $first $ifb_dir]
    set cin [expr {[value $ifb if_node_ff]*1e-15}]

    # LO drive at the mixer core
    set vg_mid   [value $dc vg_$compression_code]
    set rdac_mid [value $dc rdac_$compression_code]
    set lo_dir [deck $folder lo benches/model/lo.sp [list vg $vg_mid rdac $rdac_mid cin $cin \
        iloi [value $dc iloi_a] iloq [value $dc iloq_a]]]
    set lo [dict get [run_all [list $lo_dir]] $lo_dir]
    set lo_parameters {}
    foreach port $lo_ports {
        lappend lo_parameters ${port}_dc [value $lo "$port dc"]
        foreach harmonic {1 2 3} {
            set re [value $lo "$port $harmonic" 0]
            set im [value $lo "$port $harmonic" 1]
            lappend lo_parameters ${port}_a$harmonic [expr {hypot($re, $im)}]
            lappend lo_parameters ${port}_p$harmonic [expr {90 + atan2($im, $re)*180/acos(-1)}]
        }
    }

    # front at the points, and compression at one of them
    set front_dirs {}
    foreach code $point_codes {
        lappend front_dirs [deck $folder front_$code benches/model/front.sp [concat \
            [list code $code vg [value $dc vg_$code] rdac [value $dc rdac_$code] \
                 ipre [value $dc ipre_a] cin $cin \
                 arf $small_amplitude arf300 $small_amplitude] $lo_parameters]]
    }
    set compression_dirs {}
    foreach level $compression_levels {
        lappend compression_dirs [deck $folder compression_$level benches/model/front.sp [concat \
            [list code $compression_code vg $vg_mid rdac $rdac_mid \
                 ipre [value $dc ipre_a] cin $cin arf $level arf300 0] $lo_parameters]]
    }
    set runs [run_all [concat $front_dirs $compression_dirs]]

    # IF buffer
    set buffer100  [expr {10**([value $ifb if_gain_db]/20.0)}]
    set buffer300  [expr {$buffer100*10**([value $ifb if_gate_gain300_rel_db]/20.0)}]
    set buffer_pole [pole_of $buffer100 $buffer300]
    set buffer_gain [expr {$buffer100 / [pole_response $buffer_pole 100e6]}]
    # output law, each level against the lowest
    set levels {}
    foreach name [dict keys $ifb "level *"] {
        lappend levels [list [value $ifb $name 0] [value $ifb $name 1]]
    }
    if {[llength $levels] < 3} { error "IF buffer run printed [llength $levels] compression levels" }
    set levels [lsort -real -index 0 $levels]
    lassign [lindex $levels 0] small_in small
    set output_points {}
    foreach level $levels {
        lassign $level in out
        lappend output_points [list [expr {$in*$buffer100}] [expr {($out/$in)/($small/$small_in)}]]
    }
    lassign [output_fit $output_points] output_sat output_order

    # points
    set points [dict create]
    set idd_common [expr {[value $dc idd_ma] + [value $lo idd_ma] + [value $ifb if_idd_ma]}]
    foreach code $point_codes dir $front_dirs {
        set front [front_phasors $dir]
        set gain100 [dict get $front gain100]
        set floor 0
        if {![finite $gain100] || $gain100 < $floor_gain} {
            set floor 1
            set front_pole 0.0
            set front_gain $floor_gain
        } else {
            set front_pole [pole_of $gain100 [dict get $front gain300]]
            set front_gain [expr {$gain100 / [pole_response $front_pole 100e6]}]
        }
        set tau [expr {$front_pole == 0.0 ? 0.0 : 1.0/(2*acos(-1)*$front_pole)}]
        set offset [expr {[dict get $front dc]*$buffer_gain + [value $ifb if_offset_mv]*1e-3}]
        set idd [expr {($idd_common + [value [dict get $runs $dir] idd_ma])*1e-3}]
        dict set points $code [dict create front_gain $front_gain front_pole $front_pole \
            tau $tau offset $offset idd $idd floor $floor gain100 $gain100 \
            gain300 [dict get $front gain300] preamp [dict get $front preamp] \
            vg [value $dc vg_$code]]
    }

    # gate bias against code, from the DC run
    lassign [dc_gate_law $dc] gate_zero gate_step gate_error

    # front compression, against the small tone at the same code
    set reference [dict get $points $compression_code gain100]
    set front_points {}
    foreach dir $compression_dirs {
        set front [front_phasors $dir]
        lappend front_points [list [dict get $front port] [expr {[dict get $front gain100]/$reference}]]
    }
    lassign [rapp_fit {*}$front_points] front_sat front_order

    # parameter file, points in rising gate bias
    set channel [open $parameter_file w]
    puts $channel "# Rakora model parameters at $env(SIGNOFF_CORNER)"
    puts $channel "# Generated by benches/blocks.tcl from the block runs in $folder."
    puts $channel [format "%-15s %.6g" front_sat_v    $front_sat]
    puts $channel [format "%-15s %.6g" front_order    $front_order]
    puts $channel [format "%-15s %.6g" buffer_gain    $buffer_gain]
    puts $channel [format "%-15s %.6g" buffer_pole_hz $buffer_pole]
    puts $channel [format "%-15s %.6g" output_sat_v   $output_sat]
    puts $channel [format "%-15s %.6g" output_order   $output_order]
    puts $channel [format "%-15s %.6g" gate_zero_v    $gate_zero]
    puts $channel [format "%-15s %.6g" gate_step_v    $gate_step]
    puts $channel [format "%-15s %.6g" front_floor    $floor_gain]
    puts $channel ""
    foreach code [lsort -command [list blocks::by_vg $points] $point_codes] {
        set entry [dict get $points $code]
        puts $channel [format "point  vg_v %.6g  front_gain %.6g  front_tau_s %.6g  offset_v %.6g  idd_a %.6g" \
            [dict get $entry vg] [dict get $entry front_gain] [dict get $entry tau] \
            [dict get $entry offset] [dict get $entry idd]]
    }
    close $channel

    return [dict create points $points buffer_gain $buffer_gain buffer_pole $buffer_pole \
        front_sat $front_sat front_order $front_order output_sat $output_sat \
        output_order $output_order cin $cin front_points $front_points output_points $output_points \
        gate_zero $gate_zero gate_step $gate_step gate_error $gate_error]
}

proc blocks::by_vg {points first second} {
    expr {[dict get $points $first vg] < [dict get $points $second vg] ? -1 : 1}
}
