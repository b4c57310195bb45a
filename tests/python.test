# ----------------------------------------------------------------------------
# python.test    Trim routine and model tests, run by unittest
# ----------------------------------------------------------------------------

# Each Python test prints PASS or FAIL in the form of this runner. A run that
# ends without its summary line counts as one failure.
set python [file join $root build venv bin python]
set status [catch {exec $python [file join $root tests unit.py] 2>@1} output]
set closed 0
foreach line [split $output \n] {
    if {[regexp {^PASS (\S+)$} $line -> name]} {
        puts $line
        lappend passed $name
    } elseif {[regexp {^FAIL ([^:\s]+):} $line -> name]} {
        puts $line
        lappend failed $name
    } elseif {[regexp {^\d+ passed, \d+ failed$} $line]} {
        set closed 1
    }
}
if {!$closed} {
    puts "FAIL python_tests: no summary ([lindex [split $output \n] end])"
    lappend failed python_tests
}
