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

case pick_peak_low  { expr {[trim::best_code [sweep 4]] == 4} }
case pick_peak_high { expr {[trim::best_code [sweep 11]] == 11} }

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
case pick_rejects_code_15 { raises { trim::best_code [sweep 15] } }

# run logs
case gain_from_log {
    near [trim::gain_of_log [file join $root tests cases conv_log_good.txt]] 6.19431 1e-9
}
case gain_log_without_figure {
    raises { trim::gain_of_log [file join $root tests cases conv_log_failed.txt] }
}
case gain_log_with_nan {
    raises { trim::gain_of_log [file join $root tests cases conv_log_nan.txt] }
}

# stored file
case stored_code_text {
    set text [trim::stored_code_text 9 "make trim"]
    expr {[regexp -line {^\.param code = 9$} $text] && [string match "*generated*" $text]}
}
