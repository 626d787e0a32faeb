source [file join [file dirname [info script]] common.tcl]

set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]

# a sweep of the thirteen VTUNE points from capacitances in fF
proc sweep {values} {
    set capacitances [lmap value $values {expr {$value * 1e-15}}]
    set vtune {}
    for {set index 0} {$index < [llength $values]} {incr index} {
        lappend vtune [expr {$index * 0.1}]
    }
    return [dict create vtune $vtune c_ac $capacitances q_ac [lrepeat [llength $values] 100.0] \
        c_tran $capacitances q_tran [lrepeat [llength $values] 100.0]]
}

set falling {80 60 45 40 38 37 36.5 36 35.8 35.6 35.4 35.2 35}

# printed figures as ngspice's log gives them, parsed by the tool's reader
proc printed {values {leave ""} {garble ""}} {
    set text ""
    foreach key {vtune c_ac q_ac c_tran q_tran} {
        for {set index 0} {$index < 13} {incr index} {
            set name ${key}_$index
            if {$name eq $leave} {
                continue
            }
            set value [expr {$key eq "vtune" ? $index * 0.1 : [string match c_* $key] ? [lindex $values $index] * 1e-15 : 100.0}]
            if {$name eq $garble} {
                set value nan
            }
            append text "$name = $value\n"
        }
    }
    return [::margintune::ngspice::parse $text]
}

test varactor-rise-1 {a falling sweep and a flat one have no rise} -body {
    list [::margintune::varactor::rise $falling] [::margintune::varactor::rise {40 40 40 38 38}]
} -result {-1 -1}

test varactor-rise-2 {one sample just above the one before is a rise, at its index} -body {
    set values $falling
    lset values 7 [expr {[lindex $values 6] + 1e-9}]
    set last $falling
    lset last end [expr {[lindex $last end-1] * (1 + 1e-12)}]
    list [::margintune::varactor::rise $values] [::margintune::varactor::rise $last]
} -result {7 12}

test varactor-rises-1 {a rise in one corner's transient disqualifies the form and is named} -body {
    set risen $falling
    lset risen 9 36
    set sweeps [dict create tt [dict create 0.6 [sweep $falling]] ss_hot [dict create 0.6 [sweep $falling] 1.0 [dict replace [sweep $falling] c_tran [lmap value $risen {expr {$value * 1e-15}}]]]]
    ::margintune::varactor::rises $sweeps
} -result {{c_tran ss_hot at swing 1.0 V, 0.9 V: 36.00 fF after 35.80 fF}}

test varactor-least-1 {the least range over corners, in both orders} -body {
    set wide [sweep $falling]
    set narrow [sweep [lreplace $falling 0 0 79.9]]
    list [lindex [::margintune::varactor::least_range [dict create tt $wide ss_hot $narrow]] 0] \
        [lindex [::margintune::varactor::least_range [dict create ss_hot $narrow tt $wide]] 0]
} -result {ss_hot ss_hot}

test varactor-least-2 {no sweep gives no range} -body {
    failure {::margintune::varactor::least_range {}}
} -match glob -result "*no sweep to take a range from"

test varactor-choose-1 {the preferred form when it falls, the next one when it rises} -body {
    set good [dict create tt [dict create 0.6 [sweep $falling]]]
    set risen $falling
    lset risen 3 46
    set bad [dict create tt [dict create 0.6 [sweep $risen]]]
    list [::margintune::varactor::choose [dict create mim_pmos $good inversion_nmos $bad]] \
        [::margintune::varactor::choose [dict create mim_pmos $bad inversion_nmos $good]]
} -result {mim_pmos inversion_nmos}

test varactor-choose-2 {no form that falls everywhere fails, naming each} -body {
    set risen $falling
    lset risen 3 46
    set bad [dict create tt [dict create 0.6 [sweep $risen]]]
    failure {::margintune::varactor::choose [dict create mim_pmos $bad inversion_nmos $bad]}
} -match glob -result "*no form falls with VTUNE at every corner: mim_pmos (*); inversion_nmos (*)*"

test varactor-fingers-1 {a need of exactly whole fingers, and one just past} -body {
    set per [expr {2.6e-15}]
    list [::margintune::varactor::fingers_for [expr {16 * $per}] $per] \
        [::margintune::varactor::fingers_for [expr {16 * $per * 1.0001}] $per]
} -result {16 17}

test varactor-step-1 {the largest step is the bank step's, wherever it lies, at the sizing corner} -body {
    set bank [dict create corner [dict create ss_hot {} tt {}]]
    for {set code 0} {$code < 32} {incr code} {
        dict set bank corner ss_hot $code c [expr {(100 + 10 * $code + ($code >= 16 ? 4 : 0)) * 1e-15}]
        dict set bank corner tt $code c [expr {(100 + 20 * $code) * 1e-15}]
    }
    list [format %.4g [::margintune::varactor::largest_step $bank ss_hot]] [format %.4g [::margintune::varactor::largest_step $bank tt]]
} -result {1.4e-14 2e-14}

test varactor-step-2 {bank predictions without the sizing corner fail} -body {
    failure {::margintune::varactor::largest_step [dict create corner [dict create tt {}]] ss_hot}
} -match glob -result "*no corner ss_hot*"

test varactor-sweep-1 {a complete printed sweep reads back} -body {
    set sweep [::margintune::varactor::sweep_of [printed $falling]]
    list [llength [dict get $sweep c_tran]] [format %.3g [lindex [dict get $sweep c_ac] 0]]
} -result {13 8e-14}

test varactor-sweep-2 {a missing figure, a garbled one and a negative capacitance fail} -body {
    list [failure {::margintune::varactor::sweep_of [printed $falling c_tran_12]}] \
        [failure {::margintune::varactor::sweep_of [dict replace [printed $falling] c_ac_4 abc]}] \
        [failure {::margintune::varactor::sweep_of [printed [lreplace $falling 5 5 -1]]}]
} -match glob -result {{*printed no c_tran_12} {*printed c_ac_4 = abc} {*c_ac reads -1e-15, not a positive capacitance}}

test varactor-sweep-3 {a log without its figures fails in the run's judge} -body {
    set log "c_ac_0 = 1e-14\n"
    failure {::margintune::ngspice::judge /tmp/none $log {exit 0} [::margintune::varactor::expected]}
} -match glob -result "*did not print 'sweep_done'*"

test varactor-sizes-1 {sizes of another form or without a width fail} -body {
    set out [file join $::test_build varactor_sizes]
    file delete -force $out
    ::margintune::util::write_file [file join $out varactor sizes.tcl] "# test\nvaractor {form mim_pmos w 1e-5 l 3e-7 ng 5}\n"
    set first [failure {::margintune::varactor::read_sizes $out}]
    ::margintune::util::write_file [file join $out varactor sizes.tcl] "# test\nvaractor {form inversion_nmos l 3e-7 ng 5}\n"
    list $first [failure {::margintune::varactor::read_sizes $out}]
} -match glob -result {{*name a form the cell is not drawn for} {*have no w}}

test varactor-layout-1 {the layout's parameters from the sizes, and what draw refuses} -body {
    set parameters [::margintune::varactor_layout::check {w 34e-6 l 0.3e-6 ng 17}]
    list [dict get $parameters finger] [dict get $parameters l] \
        [failure {::margintune::varactor_layout::check {w 3e-6 l 0.3e-6 ng 17}}] \
        [failure {::margintune::varactor_layout::check {w 34e-6 l 0.3e-6 ng 16.5}}] \
        [failure {::margintune::varactor_layout::check {w 34e-6 ng 17}}]
} -match glob -result {2000 300 {*give fingers of 0.175 um, under*} {*not a whole number} {*size key varactor.l is missing}}

test varactor-layout-2 {ports in the schematic's order, the rows within the ring} -body {
    set parameters [::margintune::varactor_layout::check {w 34e-6 l 0.3e-6 ng 17}]
    set cell [::margintune::varactor_layout::plan $parameters]
    lassign [dict get $cell box] x0 y0 x1 y1
    set inside 1
    foreach box [dict get $::margintune::magic::shapes ndiff] {
        lassign $box a b c d
        if {$a <= $x0 || $b <= $y0 || $c >= $x1 || $d >= $y1} {
            set inside 0
        }
    }
    list [lmap label [dict get $cell labels] {lindex $label 0}] [llength [dict get $::margintune::magic::shapes ndiff]] \
        [llength [dict get $::margintune::magic::shapes poly]] $inside
} -result {{OUTP OUTN VTUNE VSS} 2 36 1}

test varactor-netlist-1 {the lines LVS expects} -body {
    ::margintune::varactor::expected_lines {form inversion_nmos w 34e-6 l 0.3e-6 ng 17}
} -result {{.subckt varactor OUTP OUTN VTUNE VSS} {XMV1 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=34u l=0.3u ng=17 m=1} {XMV2 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=34u l=0.3u ng=17 m=1} .ends}

# the default build, made by tests/all.tcl
set built [fixture]
set design [::margintune::varactor::load $built]
set checked [::margintune::util::read_dict [file join $built check varactor.tcl] "varactor check"]

# The prediction is the unit's AC figure scaled to the cell. The second
# simulation is the cell's own netlist in a transient at a small swing.
test varactor-independent-1 {the predicted capacitance agrees with the cell's transient within 10 % at every corner} -body {
    set found {}
    foreach name [dict get $spec corners] {
        foreach {label index} {0 0 mid 6 vdd 12} {
            set predicted [dict get $design predictions $name $label c_ac]
            set measured [lindex [dict get $checked measured $name 0.02 c_tran] $index]
            if {![near $predicted $measured 0.10]} {
                lappend found "$name $label $predicted $measured"
            }
        }
    }
    set found
} -result {}

test varactor-independent-2 {a prediction twice too large or half too small misses at every comparison} -body {
    set result {}
    foreach factor {2.0 0.5} {
        set planted $design
        foreach name [dict get $spec corners] {
            foreach label {0 mid vdd} {
                dict set planted predictions $name $label c_ac [expr {$factor * [dict get $design predictions $name $label c_ac]}]
            }
        }
        set rows [::margintune::varactor::compare $spec $planted [dict get $checked measured]]
        lappend result [llength [lsearch -all [lmap row $rows {expr {[dict get $row figure] eq "capacitance" && ![dict get $row pass]}}] 1]]
    }
    set result
} -result {27 27}

# the range row of a corner in the check's rows
proc range_row {rows name} {
    foreach row $rows {
        if {[dict get $row figure] eq "range" && [dict get $row corner] eq $name} {
            return $row
        }
    }
    error "no range row at $name"
}

test varactor-range-1 {the range just under the need misses, at the need it passes, at ss_hot and at ss_cold} -body {
    set measured [dict get $checked measured]
    set result {}
    foreach name {ss_hot ss_cold} {
        set by_swing [dict create]
        foreach swing $::margintune::varactor::swings {
            dict set by_swing $swing [dict get $measured $name $swing]
        }
        set least [lindex [::margintune::varactor::least_range $by_swing] 1]
        foreach need [list [expr {$least * (1 + 1e-9)}] $least] {
            set planted $design
            dict set planted needs $name $need
            set rows [::margintune::varactor::compare $spec $planted $measured]
            lappend result [dict get [range_row $rows $name] pass]
        }
    }
    set result
} -result {0 1 0 1}

test varactor-build-1 {the build chose the inversion-mode nMOS and its range meets 1.35 largest bank steps at every corner} -body {
    set bank [::margintune::bank::read_predictions $built]
    set short {}
    foreach name [dict get $spec corners] {
        set step [::margintune::varactor::largest_step $bank $name]
        if {[dict get $design needs $name] < 1.35 * $step * 0.999999} {
            lappend short $name
        }
    }
    list [dict get $design sizes form] $short [expr {[dict get $design range] >= [dict get $design need]}] \
        [llength [dict keys [::margintune::varactor::misses [dict get $checked rows]]]]
} -result {inversion_nmos {} 1 0}

cleanupTests
