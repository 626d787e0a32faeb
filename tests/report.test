source [file join [file dirname [info script]] common.tcl]

test report-si-1 {SI prefixes} -body {
    list [::margintune::report::si 1.16e-3 A] [::margintune::report::si 3.3e-9 H] [::margintune::report::si 2.45e9 Hz 4]
} -result {{1.16 mA} {3.3 nH} {2.45 GHz}}

test report-table-1 {a markdown table} -body {
    ::margintune::report::table {a b} {{1 2} {3 4}}
} -result "| a | b |\n|---|---|\n| 1 | 2 |\n| 3 | 4 |\n"

test report-missing-1 {a report without the check step's results fails} -body {
    set out [file join $::test_build report_missing]
    file delete -force $out
    ::margintune::util::write_file [file join $out size design.tcl] "# test\nsizes {}\n"
    ::margintune::util::write_file [file join $out size predictions.tcl] "# test\ncurrent 1\n"
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    failure {::margintune::report::write $spec $out}
} -match glob -result "*invariants.tcl is missing, run 'margintune check' first"

test report-garbled-1 {garbled predictions fail} -body {
    set out [file join $::test_build report_garbled]
    file delete -force $out
    ::margintune::util::write_file [file join $out size design.tcl] "# test\nsizes {}\n"
    ::margintune::util::write_file [file join $out size predictions.tcl] "current \{1\n"
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    failure {::margintune::report::write $spec $out}
} -match glob -result "*predictions*garbled*"

test report-build-1 {the default build's report states every section and no miss} -body {
    set path [file join $::test_root build qvco report report.md]
    if {![file exists $path]} {
        exec [info nameofexecutable] [file join $::test_root bin margintune] run --spec [file join $::test_root specs qvco_2g45.yaml] \
            --out [file join $::test_root build qvco] >@ stdout 2>@ stderr
    }
    set text [::margintune::util::read_file $path]
    set found {}
    foreach heading {"## Device sizes" "## nMOS gate bias" "## Slow points" "## Capacitance budget on each output" "## Spiral" "## Operating point at every corner" "## Coupling and quadrature" "## Predicted against ngspice"} {
        lappend found [expr {[string first $heading $text] >= 0}]
    }
    list {*}$found [regexp {0 of \d+ comparisons miss} $text]
} -result {1 1 1 1 1 1 1 1 1}

cleanupTests
