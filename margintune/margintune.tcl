namespace eval ::margintune {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

foreach module {util steps spec ngspice gmid spiral spiral_layout tank core core_bench swing varactor bank tune quad quadrature xschem magic core_layout varactor_layout bank_layout report cli} {
    set path [file join [file dirname [info script]] $module.tcl]
    if {[file exists $path]} {
        source $path
    }
}

package provide margintune 0.1
