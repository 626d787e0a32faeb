source [file join [file dirname [info script]] common.tcl]

set spec_path [file join $::test_root specs qvco_2g45.yaml]
set spec [::margintune::spec::read $spec_path]
set kit [dict get $spec kit]

test quadrature-mim-1 {a coupling MIM is square at the kit's area capacitance} -body {
    array set size [::margintune::quadrature::mim $kit 3e-12]
    list $size(w) [expr {$size(w) eq $size(l)}] [::margintune::tank::mim_density $kit typ] [::margintune::tank::mim_density $kit wcs]
} -result {44.72u 1 1.5e-15 1.65e-15}

test quadrature-rhigh-1 {a bias resistor's length follows the kit's rhigh value expression} -body {
    array set size [::margintune::quadrature::rhigh 20e3]
    set width [::margintune::util::si $size(w)]
    set length [::margintune::util::si $size(l)]
    set value [expr {1.6e-4 / $width + 1360.0 * $length / ($width - 0.04e-6)}]
    list $size(model) [expr {abs($value - 20e3) < 20.0}]
} -result {rhigh 1}

test quadrature-rhigh-2 {a resistance under the contact heads fails} -body {
    failure {::margintune::quadrature::rhigh 100}
} -match glob -result "*no rhigh of width*"

test quadrature-include-1 {a Monte Carlo include takes the mismatch sections of every library} -body {
    set prediction [dict create current 1e-3 mim 1.0 vout 0.42 vtail 0.87 code [dict create 15 [dict create frequency 2.4e9]]]
    set plan [dict create bank_off 1e-13 bank_on 8e-13 varactor 1e-13]
    set text [::margintune::quadrature::include $spec /nowhere ss_hot $prediction $plan 0 1e-13 15 reverse 240 1]
    list [regexp -all -line {^\.lib \S+ \S+_mismatch$} $text] [regexp {kphase=90\.0} $text] [regexp {stop=1\.0000e-07} $text]
} -result {3 1 1}

test quadrature-include-2 {a start kicks in the stated, the reverse or no sequence} -body {
    set prediction [dict create current 1e-3 mim 1.0 vout 0.42 vtail 0.87 code [dict create 15 [dict create frequency 2.4e9]]]
    set plan [dict create bank_off 1e-13 bank_on 8e-13 varactor 1e-13]
    lmap start {stated reverse neutral} {
        regexp {kphase=(\S+)} [::margintune::quadrature::include $spec /nowhere tt $prediction $plan 0 1e-13 15 $start 240 0] -> phase
        set phase
    }
} -result {-90.0 90.0 0.0}

test quadrature-misses-1 {a start in the other sequence and one that has not settled are misses} -body {
    set rows [list [dict create corner tt code 0 start stated sense 1 phase 90.0] \
        [dict create corner tt code 0 start reverse sense -1 phase -90.4] \
        [dict create corner tt code 0 start neutral settled 0 sense 0 reason "has not settled in 115 ns"]]
    ::margintune::quadrature::misses $rows
} -result {quadrature-tt-0-reverse {{sense -1 at -90.4 degrees}} quadrature-tt-0-neutral {{has not settled in 115 ns}}}

test quadrature-deck-1 {a missing bench names the views step} -body {
    failure {::margintune::quadrature::deck [file join $::test_build quadrature_nothing]}
} -match glob -result "*tb_quadrature.spice is missing, run 'margintune views'"

test quadrature-solver-1 {the solver check just inside and just past its limits} -body {
    set reference [dict create seed 1 phase 90.000 frequency 2.400e9]
    set sample [dict create seed 1 phase 90.009 frequency 2.4023e9]
    list [expr {[dict get [::margintune::quadrature::solver_check $sample $reference] phase] < 0.01}] \
        [failure {::margintune::quadrature::solver_check [dict replace $sample phase 90.011] $reference}] \
        [failure {::margintune::quadrature::solver_check [dict replace $sample frequency 2.4025e9] $reference}] \
        [failure {::margintune::quadrature::solver_check [dict replace $sample phase 89.989] $reference}]
} -match glob -result {1 {*differ by 0.0110 degree*} {*differ by * and 0.1042 %*} {*differ by 0.0110 degree*}}

# the default build's quad step
set out [fixture]
set starts [::margintune::util::read_dict [file join $out quad starts.tcl] starts]

test quadrature-count-1 {every start at every corner and code} -body {
    llength [dict get $starts rows]
} -result [expr {[llength [dict get $spec corners]] * 9}]

foreach row [dict get $starts rows] {
    set name quadrature-[dict get $row corner]-[dict get $row code]-[dict get $row start]
    test $name "two cores at [dict get $row corner], code [dict get $row code], [dict get $row start] start, settle in the stated sequence" -body [list \
        list [dict exists $row phase] [expr {[dict exists $row sense] ? [dict get $row sense] : 0}]] -result {1 1}
}

cleanupTests
