package require tcltest
namespace import ::tcltest::*
set ::test_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::test_root margintune]
package require margintune
set ::test_build [file join $::test_root build tests]
file mkdir $::test_build

# the error message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The default specification's build, which tests/all.tcl makes once before
# the files that read it start. A missing or stale build fails the caller.
proc fixture {} {
    set out [file join $::test_root build qvco]
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    set reason [::margintune::steps::stale $spec $out report 1]
    if {$reason ne ""} {
        error "the default build is not current: $reason; tests/all.tcl makes it"
    }
    return $out
}
