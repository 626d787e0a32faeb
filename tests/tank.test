source [file join [file dirname [info script]] common.tcl]

test tank-frequency-1 {capacitance and frequency are inverse} -body {
    set c [::margintune::tank::capacitance 4e-9 2.45e9]
    list [format %.4g $c] [format %.5g [::margintune::tank::frequency 4e-9 $c]]
} -result {2.11e-12 2.45e+09}

test tank-frequency-2 {a hand value: 4 nH differential with 2 pF on each output} -body {
    format %.4g [::margintune::tank::frequency 4e-9 2e-12]
} -result 2.516e+09

test tank-frequency-3 {no capacitance fails} -body {
    failure {::margintune::tank::frequency 4e-9 0}
} -match glob -result "*positive L and C*"

test tank-parallel-1 {parallel resistances} -body {
    format %.1f [::margintune::tank::parallel 1000 1000 500]
} -result 250.0

test tank-parallel-2 {a negative resistance fails} -body {
    failure {::margintune::tank::parallel 1000 -5}
} -match glob -result "*must be positive*"

test tank-loss-1 {a capacitance of quality q at its frequency} -body {
    format %.1f [::margintune::tank::loss 1e-12 20 2.45e9]
} -result 2598.4

test tank-degenerated-1 {a coupling device at the ratio limit takes a quarter of gm} -body {
    format %.4f [::margintune::tank::degenerated 3e-3 0 10e-3]
} -result 0.0023

test tank-degenerated-2 {the body effect degenerates further} -body {
    expr {[::margintune::tank::degenerated 3e-3 0.5e-3 10e-3] < [::margintune::tank::degenerated 3e-3 0 10e-3]}
} -result 1

test tank-degenerated-3 {a coupling device with no conductance fails} -body {
    failure {::margintune::tank::degenerated 3e-3 0 0}
} -match glob -result "*must be positive*"

test tank-loop-gain-1 {a hand value of the loop gain} -body {
    format %.3f [::margintune::tank::loop_gain 4e-3 0.2e-3 5e-3 0.3e-3 600]
} -result 2.550

test tank-rp-1 {the low end carries the whole bank and is the worse} -body {
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    set plan [::margintune::tank::plan $spec 4e-9]
    expr {[::margintune::tank::rp 1400 $plan low] < [::margintune::tank::rp 1400 $plan high]}
} -result 1

test tank-rp-2 {an unknown end fails} -body {
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    failure {::margintune::tank::rp 1400 [::margintune::tank::plan $spec 4e-9] middle}
} -match glob -result "*must be high or low*"

test tank-plan-1 {the coarse range needs a capacitance ratio of (1.09/0.91)^2} -body {
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    set plan [::margintune::tank::plan $spec 3.3e-9]
    format %.2f [expr {[dict get $plan total_low] / [dict get $plan total_high]}]
} -result 1.43

test tank-budget-1 {an unknown budget figure fails} -body {
    failure {::margintune::tank::budget bank_qq}
} -match glob -result "*no tank budget figure 'bank_qq'*"

test tank-resistor-1 {rppd's sheet at the worst and best res corners against typical, read from the kit} -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    list [format %.3f [::margintune::tank::resistor_factor $kit wcs rppd]] [format %.3f [::margintune::tank::resistor_factor $kit bcs rppd]]
} -result {1.100 0.900}

test tank-resistor-2 {a kit without the corner file, or a resistor it does not name, fails} -body {
    list [failure {::margintune::tank::resistor_factor [file join $::test_build nokit] wcs rppd}] \
        [failure {::margintune::tank::resistor_factor [file join $::env(PDK_ROOT) ihp-sg13g2] wcs rnone}]
} -match glob -result {{*cornerRES.lib cannot be read} {*no rsh_rnone in res_typ}}

cleanupTests
