# ----------------------------------------------------------------------------
# trim_pick.test    Stored code choice
# ----------------------------------------------------------------------------

source [file join $root trim pick.tcl]

# gain sweeps
proc sweep {peak} {
    set gains [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set gains $code [expr {6.0 - abs($code - $peak)}]
    }
    return $gains
}

case pick_peak_low  { expr {[trim::best_code [sweep 3]] == 3} }
case pick_peak_high { expr {[trim::best_code [sweep 12]] == 12} }

# two close maxima, in both orders
case pick_first_of_two {
    set gains [sweep 8]
    dict set gains 6 6.2
    dict set gains 10 6.1
    expr {[trim::best_code $gains] == 6}
}
case pick_second_of_two {
    set gains [sweep 8]
    dict set gains 6 6.1
    dict set gains 10 6.2
    expr {[trim::best_code $gains] == 10}
}
case pick_negative_gains {
    set gains [dict create]
    for {set code 0} {$code < 16} {incr code} {
        dict set gains $code [expr {-20.0 + $code}]
    }
    dict set gains 9 -1.5
    expr {[trim::best_code $gains] == 9}
}

# bad sweeps
case pick_rejects_nan {
    set gains [sweep 8]
    dict set gains 0 NaN
    raises { trim::best_code $gains }
}
case pick_rejects_missing_code {
    set gains [sweep 8]
    dict unset gains 3
    raises { trim::best_code $gains }
}
case pick_rejects_text {
    set gains [sweep 8]
    dict set gains 5 "gain"
    raises { trim::best_code $gains }
}
case pick_rejects_code_0  { raises { trim::best_code [sweep 0] } }
case pick_rejects_code_2  { raises { trim::best_code [sweep 2] } }
case pick_rejects_code_13 { raises { trim::best_code [sweep 13] } }
case pick_rejects_code_15 { raises { trim::best_code [sweep 15] } }

# sweep results from signoff's values.csv
set cases [file join $root tests cases]
case values_best_of_gain_row {
    expr {[trim::best_code [trim::gains_of_values [file join $cases values_sweep.csv] gain tt]] == 9}
}
case values_other_row {
    expr {[trim::best_code [trim::gains_of_values [file join $cases values_sweep.csv] gain_typical tt]] == 5}
}
case values_corner_only {
    set gains [trim::gains_of_values [file join $cases values_sweep.csv] gain slow_cold]
    expr {[lsort -integer [dict keys $gains]] eq {7 8 9 10 11} && [dict get $gains 10] == 8.0}
}
case values_stored_code {
    set gains [trim::gains_of_values [file join $cases values_stored.csv] gain tt]
    expr {[dict keys $gains] eq {stored} && [near [dict get $gains stored] 6.1078 1e-9]}
}
case values_rejects_nan {
    raises { trim::gains_of_values [file join $cases values_nan.csv] gain tt }
}
case values_rejects_garbled_line {
    raises { trim::gains_of_values [file join $cases values_garbled.csv] gain tt }
}
case values_rejects_no_gain {
    raises { trim::gains_of_values [file join $cases values_no_gain.csv] gain tt }
}
case values_rejects_fraction {
    raises { trim::gains_of_values [file join $cases values_fraction.csv] gain tt }
}
case values_rejects_repeat {
    raises { trim::gains_of_values [file join $cases values_repeat.csv] gain tt }
}
case values_rejects_no_header {
    raises { trim::gains_of_values [file join $cases values_no_header.csv] gain tt }
}
case values_rejects_missing_file {
    raises { trim::gains_of_values [file join $cases values_absent.csv] gain tt }
}
case values_rejects_absent_corner {
    raises { trim::gains_of_values [file join $cases values_sweep.csv] gain fast_hot }
}

# stored file
case stored_code_text {
    set text [trim::stored_code_text 9 "make trim"]
    expr {[regexp -line {^\.param code = 9$} $text] && [string match "*generated*" $text]}
}
