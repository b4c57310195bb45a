# ----------------------------------------------------------------------------
# pick.tcl    Stored code choice from a gain sweep
# ----------------------------------------------------------------------------

namespace eval trim {}

# is_finite
proc trim::is_finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# gain_of_log
# A run that prints no gain, or a gain that is not a finite number, is an
# error here, so a failed code can never read as a low one.
proc trim::gain_of_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^gain_db = (\S+)\s*$} $text -> value]} {
        error "no gain_db line in $path"
    }
    if {![trim::is_finite $value]} {
        error "gain_db in $path is not a number: $value"
    }
    return $value
}

# best_code
# gains holds code and gain pairs. Every code from 0 to 15 must be there, and
# the best must lie inside the range, because an end code has no neighbour.
proc trim::best_code {gains} {
    set codes 16
    if {[dict size $gains] != $codes} {
        error "expected $codes codes, got [dict size $gains]"
    }
    set best ""
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $gains $code]} {
            error "code $code has no gain"
        }
        set gain [dict get $gains $code]
        if {![trim::is_finite $gain]} {
            error "code $code gain is not a number: $gain"
        }
        if {$best eq "" || $gain > [dict get $gains $best]} {
            set best $code
        }
    }
    if {$best == 0 || $best == $codes - 1} {
        error "best code $best lies at the end of the range"
    }
    return $best
}

# stored_code_text
proc trim::stored_code_text {code command} {
    set rule "* [string repeat - 76]"
    return [join [list \
        $rule \
        "* typical_code.sp    Stored gate bias code (generated)" \
        $rule \
        "" \
        "* Written by '$command' from the transistor sweep at tt. Do not edit." \
        ".param code = $code" \
        ""] "\n"]
}
