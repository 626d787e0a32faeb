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
