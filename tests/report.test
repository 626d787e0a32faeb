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
    set path [file join [fixture] report report.md]
    set text [::margintune::util::read_file $path]
    set found {}
    foreach heading {"## Device sizes" "## nMOS gate bias" "## Slow points" "## Capacitance budget on each output" "## Spiral" "## Operating point at every corner" "## Coupling and quadrature" "## Predicted against ngspice"} {
        lappend found [expr {[string first $heading $text] >= 0}]
    }
    list {*}$found [regexp {0 of \d+ comparisons miss} $text]
} -result {1 1 1 1 1 1 1 1 1}

# the default build, made by tests/all.tcl
set built [fixture]
set spec_path [file join $::test_root specs qvco_2g45.yaml]

proc report_text {} {
    ::margintune::util::read_file [file join $::built report report.md]
}

# text of one section, from its heading to the next
proc report_section {text heading} {
    set start [string first "\n## $heading\n" $text]
    if {$start < 0} {
        return ""
    }
    set end [string first "\n## " $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string range $text $start $end]
}

# cells of the first table row that starts with the given cells
proc report_row {text args} {
    set start "| [join $args { | }] |"
    foreach line [split $text \n] {
        if {[string first $start $line] == 0} {
            return [lmap cell [split [string trim $line |] |] {string trim $cell}]
        }
    }
    return {}
}

test report-sections-1 {the default build's report states the new sections} -body {
    set text [report_text]
    set found {}
    foreach heading {"## Specification" "## Corners" "## Tank equations" "## Loop gain in sizing and in the benches" "## Not built yet"} {
        lappend found [expr {[string first "\n$heading\n" $text] >= 0}]
    }
    foreach phrase {"f  = 1 / (2 pi sqrt(L C / 2))" "Rp = Rp_spiral || 2 Q_bank / (w C_bank) || 2 Q_varactor / (w C_varactor)"
        "Systematic Design of Analog CMOS Circuits (Jespers and Murmann, Cambridge University Press 2017)"} {
        lappend found [expr {[string first $phrase $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

test report-specification-1 {the specification and corner tables hold the specification's figures} -body {
    set targets [report_section [report_text] Specification]
    set corners [report_section [report_text] Corners]
    list [report_row $targets "centre frequency"] [report_row $targets band] [report_row $targets "phase noise"] \
        [report_row $corners ss_mim_bcs] [regexp -all -line {^\| \w+ \| (tt|ss|ff|sf|fs) \| 1\.\d\d \|} $corners]
} -result {{{centre frequency} {2.45 GHz}} {band {2.4 GHz to 2.4835 GHz}} {{phase noise} {-105 dBc/Hz at 1 MHz offset}} {ss_mim_bcs ss 1.14 85 bcs wcs} 9}

test report-units-1 {the invariants table gives each figure in its unit} -body {
    ::margintune::core::invariant_table [list \
        [dict create corner tt code - figure core_current predicted 0.92e-3 measured 0.9e-3 tolerance 0.10 pass 1] \
        [dict create corner tt code 0 figure tank_frequency predicted 2.671e9 measured 2.7e9 tolerance 0.05 pass 1] \
        [dict create corner tt code 0 figure loop_gain predicted 10.3 measured 12.5 tolerance 0.15 pass 0]]
} -result "| corner | code | figure | unit | predicted | ngspice | error | limit | result |
|---|---|---|---|---|---|---|---|---|
| tt | - | core current | mA | 0.920 | 0.900 | +2.2 % | 10 % | pass |
| tt | 0 | tank frequency | GHz | 2.671 | 2.700 | -1.1 % | 5 % | pass |
| tt | 0 | loop gain | - | 10.300 | 12.500 | -17.6 % | 15 % | miss |
"

test report-units-2 {the build's invariants table is in mA and GHz} -body {
    set text [report_text]
    list [regexp {\n\| tt \| - \| core current \| mA \| \d\.\d{3} \| \d\.\d{3} \|} $text] \
        [regexp {\n\| tt \| 15 \| tank frequency \| GHz \| 2\.\d{3} \| 2\.\d{3} \|} $text] \
        [regexp {\n\| tt \| 15 \| loop gain \| - \| \d+\.\d{3} \|} $text]
} -result {1 1 1}

test report-quadrature-1 {the quadrature verdicts and their count follow the settling, sense and cycle-count rule} -body {
    set text [report_text]
    set rows [dict get [::margintune::util::read_dict [file join $::built quad starts.tcl] starts] rows]
    set expected 0
    set verdicts {}
    foreach row $rows {
        set stated [expr {[dict exists $row phase] && [dict get $row sense] == 1 && [dict get $row cycles] <= $::margintune::quadrature::settle_cycles}]
        incr expected [expr {!$stated}]
        lappend verdicts [expr {[lindex [report_row $text [dict get $row corner] [dict get $row code] [dict get $row start]] end] eq ($stated ? "yes" : "no")}]
    }
    regexp {(\d+) of (\d+) starts do not settle in the stated sequence} $text -> unsettled total
    list [expr {$unsettled == $expected}] [expr {$total == [llength $rows]}] [lsort -unique $verdicts]
} -result {1 1 1}

test report-pending-1 {the pending table holds every item of the project's list} -body {
    set text [report_section [report_text] "Not built yet"]
    set items [::margintune::report::pending $::test_root]
    set missing [lmap row $items {
        if {[report_row $text [lindex $row 0]] ne ""} continue
        lindex $row 0
    }]
    list [report_row $text qvco:drc:tail_dac] [expr {[llength $items] > 0}] $missing
} -result {{qvco:drc:tail_dac {the tail DAC cell has no schematic or layout yet}} 1 {}}

test report-pending-2 {a report without the pending list fails} -setup {
    set saved $::margintune::root
    set ::margintune::root [file join $::test_build report_no_pending]
    file delete -force $::margintune::root
    file mkdir [file join $::margintune::root signoff]
} -body {
    set out [file join $::test_build report_no_pending_out]
    file delete -force $out
    set spec [::margintune::spec::read $::spec_path]
    failure {::margintune::report::write $spec $out}
} -cleanup {
    set ::margintune::root $saved
} -match glob -result "*pending list*signoff/pending cannot be read*"

test report-pending-3 {a pending item without a reason fails} -body {
    set root [file join $::test_build report_bare_pending]
    file delete -force $root
    ::margintune::util::write_file [file join $root signoff pending] "# list\nqvco:spec:span   the tune bench is not written yet\nqvco:spec:overlap\n"
    failure {::margintune::report::pending $root}
} -match glob -result "*pending line 3 names an item without a reason"

# The sizing's worse end is the low end of the coarse range, code 31: the
# budget Rp falls with the frequency and the bank's loss grows with its codes.
test report-reconciliation-1 {the reconciliation at ss_hot agrees with a hand calculation} -body {
    set design [::margintune::util::read_dict [file join $::built size design.tcl] design]
    set predictions [::margintune::util::read_dict [file join $::built size predictions.tcl] predictions]
    set measured [::margintune::util::read_dict [file join $::built check measured.tcl] measured]
    set point [dict get $design points ss_hot]
    set g [expr {([dict get $point gm_n_eff] + [dict get $point gm_p]) / 2.0}]
    set gds [expr {([dict get $point gds_n_eff] + [dict get $point gds_p]) / 2.0}]
    set sizing_rp [dict get $point rp]
    set bench_rp [dict get $predictions corner ss_hot code 31 rp]
    set hand [list $sizing_rp [expr {$g / (1.0 / $sizing_rp + $gds)}] $bench_rp [expr {$g / (1.0 / $bench_rp + $gds)}] \
        [expr {($g - $gds) * $bench_rp}] [dict get $measured ss_hot ac31 loop_gain]]
    set row [report_row [report_section [report_text] "Loop gain in sizing and in the benches"] ss_hot 31]
    list [llength $row] [lmap value [lrange $row 2 end] expected $hand {near $value $expected 0.01}]
} -result {8 {1 1 1 1 1 1}}

cleanupTests
