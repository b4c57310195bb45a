# ----------------------------------------------------------------------------
# pick.tcl    Gain sweep reading and stored code choice
# ----------------------------------------------------------------------------

namespace eval trim {}

# is_finite
proc trim::is_finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# ----------------------------------------------------------------------------
# Sweep results
# ----------------------------------------------------------------------------

# gains_of_values reads the row's figures at one corner from the
# spec/values.csv that signoff sim writes, as a dict from code to gain. A
# run at the stored code, with no code in its place, is keyed "stored".
# A line that does not parse, a repeated code or a figure that is not a
# finite number is an error, so a failed run can never read as a low gain.
proc trim::gains_of_values {path row corner} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values.csv header"
    }
    set gains [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ","]
        if {[llength $fields] != 5} {
            error "unparsed line in $path: $line"
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {[regexp {^(\S+) code=(\d+)(?:\.0*)?$} $where -> place code]} {
        } elseif {[regexp {^(\S+)$} $where -> place]} {
            set code stored
        } else {
            error "unparsed place '$where' in $path"
        }
        if {$place ne $corner} {
            continue
        }
        if {![trim::is_finite $value]} {
            error "$row at $where in $path is not a number: $value"
        }
        if {[dict exists $gains $code]} {
            error "$row at $where appears twice in $path"
        }
        dict set gains $code $value
    }
    if {[dict size $gains] == 0} {
        error "no $row figure at $corner in $path"
    }
    return $gains
}

# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

# best_code
# gains holds code and gain pairs. Every code from 0 to 15 must be there, and
# the best must lie at least 3 codes from either end, so that temperature
# and the two neighbours stay inside the range.
proc trim::best_code {gains} {
    set codes  16
    set margin 3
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
    if {$best < $margin || $best > $codes - 1 - $margin} {
        error "best code $best lies within $margin codes of the end of the range"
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
