#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# conv.tcl    Model trim, then the whole circuit at the trimmed code
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] model.tcl]

namespace eval conv {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# stored code, from the .param line that 'make trim' writes
proc conv::stored_code {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -all -line {^\.param code = } $text] != 1
            || ![regexp -line {^\.param code = (\d+)\s*$} $text -> code]
            || $code > 15} {
        error "$path holds no single stored code"
    }
    return $code
}

proc conv::run {} {
    variable root
    global env
    lassign [model::run] fit results
    set code [blocks::value $results code]
    set stored [stored_code [file join $root trim typical_code.sp]]

    # trimmed code and its neighbours, and the stored code when it is neither
    set codes [list $code [expr {$code - 1}] [expr {$code + 1}]]
    if {$stored ni $codes} { lappend codes $stored }
    set folder [file join $env(SIGNOFF_DIR) whole]
    set dirs {}
    foreach each $codes {
        lappend dirs [blocks::deck $folder whole_$each benches/whole.sp [list code $each] \
            {spice/rakora_top.sp benches/harness.sp}]
    }
    set runs [blocks::run_all $dirs]
    set gains [dict create]
    foreach each $codes dir $dirs {
        dict set gains $each [dict merge [dict get $runs $dir] [blocks::whole_figures $dir]]
    }
    set trimmed [dict get $gains $code]

    # transistors at the trimmed code
    set gain [blocks::value $trimmed gain_db]
    puts "gain_db = $gain"
    puts "gain300_rel_db = [blocks::value $trimmed gain300_rel_db]"
    puts "gain_below_db = [blocks::value [dict get $gains [expr {$code - 1}]] gain_db]"
    puts "gain_above_db = [blocks::value [dict get $gains [expr {$code + 1}]] gain_db]"
    puts "gain_stored_db = [blocks::value [dict get $gains $stored] gain_db]"
    foreach name {lo_gate_v lo_vds_peak_v lo_vdg_peak_v vg_v} {
        puts "$name = [blocks::value $trimmed $name]"
    }

    # model
    set model_gain [blocks::value $results gain_db]
    puts "model_gain_db = $model_gain"
    puts "model_error_db = [format %.4f [expr {abs($model_gain - $gain)}]]"
    puts "model_p1db_dbm = [blocks::value $results p1db_dbm]"
    foreach level {20 15} {
        puts "model_compression_${level}_db = [blocks::value $results compression_${level}_db]"
    }
    for {set each 0} {$each < 16} {incr each} {
        puts [format "model_gain_db_%d = %.4f" $each [blocks::value $results gain_db_$each]]
    }
    puts [format "gate_step_mv = %.4f" [expr {1e3*[dict get $fit gate_step]}]]
    puts "code = $code"
    puts "stored_code = $stored"

    if {$env(SIGNOFF_CORNER) eq "tt" && $stored != $code} {
        error "stored code $stored is stale: the trim at tt keeps $code (make trim)"
    }
}

# A trim stopped on its margin check leaves no code to simulate the whole
# circuit at, so conv prints the trimmed code for its row and no gain.
if {[info script] eq $::argv0} {
    if {[catch {conv::run} message]} {
        puts stderr $message
        exit [expr {[model::stopped_on_margin $::errorCode] ? 0 : 1}]
    }
}
