source [file join [file dirname [info script]] common.tcl]

# a synthetic pair of waves: I = a cos(w t), Q = b cos(w t - shift)
proc waves {shift {a 1.0} {b 1.0} {frequency 2.4e9} {length 10e-9} {step 3.7e-12}} {
    set pi 3.14159265358979
    set times {}
    set in_phase {}
    set quadrature {}
    for {set time 0.0} {$time <= $length} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend in_phase [expr {$a * cos(2 * $pi * $frequency * $time)}]
        lappend quadrature [expr {$b * cos(2 * $pi * $frequency * $time - $shift * $pi / 180.0)}]
    }
    return [list $times $in_phase $quadrature]
}

proc measured {shift args} {
    lassign [waves $shift {*}$args] times in_phase quadrature
    ::margintune::quad::measure $times $in_phase $quadrature 2e-9 10e-9 i_leads_q
}

test quad-phase-1 {I leading Q by 90 degrees reads 90 and sense +1} -body {
    set result [measured 90]
    list [format %.2f [dict get $result phase]] [dict get $result sense] [format %.2f [dict get $result phase_error]]
} -result {90.00 1 0.00}

test quad-phase-2 {Q leading I reads -90 and sense -1} -body {
    set result [measured -90]
    list [format %.2f [dict get $result phase]] [dict get $result sense]
} -result {-90.00 -1}

test quad-phase-3 {cores locked in phase or in antiphase have no sequence} -body {
    list [dict get [measured 0] sense] [dict get [measured 180] sense]
} -result {0 0}

test quad-phase-4 {a phase of 93 degrees reads an error of 3 degrees} -body {
    format %.2f [dict get [measured 93] phase_error]
} -result 3.00

test quad-phase-5 {the error is the same on both sides of 90 degrees} -body {
    list [format %.2f [dict get [measured 87.5] phase_error]] [format %.2f [dict get [measured 92.5] phase_error]]
} -result {2.50 2.50}

test quad-sense-1 {just inside and just past 45 degrees from the stated sequence} -body {
    list [::margintune::quad::sense 134.9 i_leads_q] [::margintune::quad::sense 135.1 i_leads_q] \
        [::margintune::quad::sense 45.1 i_leads_q] [::margintune::quad::sense 44.9 i_leads_q]
} -result {1 0 1 0}

test quad-sense-2 {just inside and just past 45 degrees from the opposite sequence} -body {
    list [::margintune::quad::sense -134.9 i_leads_q] [::margintune::quad::sense -135.1 i_leads_q] \
        [::margintune::quad::sense -45.1 i_leads_q] [::margintune::quad::sense 270 i_leads_q]
} -result {-1 0 -1 -1}

test quad-sense-3 {the stated sequence q_leads_i turns the sense} -body {
    list [::margintune::quad::sense -90 q_leads_i] [::margintune::quad::sense 90 q_leads_i]
} -result {1 -1}

test quad-sense-4 {an unknown sequence fails} -body {
    failure {::margintune::quad::sense 90 i_lags_q}
} -match glob -result "*unknown sequence*"

test quad-amplitude-1 {unequal amplitudes read the same error in both orders} -body {
    list [format %.3f [dict get [measured 90 1.0 1.122] amplitude_error]] [format %.3f [dict get [measured 90 1.122 1.0] amplitude_error]]
} -result {1.000 1.000}

test quad-frequency-1 {the period comes from the rising crossings} -body {
    format %.4g [dict get [measured 90] frequency]
} -result 2.4e+09

test quad-short-1 {a window with too few periods fails} -body {
    lassign [waves 90] times in_phase quadrature
    failure {::margintune::quad::measure $times $in_phase $quadrature 9.5e-9 10e-9 i_leads_q}
} -match glob -result "*too few for a period*"

test quad-garbled-1 {a waveform file with a wrong row fails} -body {
    set path [file join $::test_build quad garbled.dat]
    ::margintune::util::write_file $path "0 1 0 0\n1e-12 0.9 1e-12\n"
    failure {::margintune::quad::read_waves $path}
} -match glob -result "*expected 4*"

test quad-missing-1 {a missing waveform file fails} -body {
    failure {::margintune::quad::read_waves [file join $::test_build quad absent.dat]}
} -match glob -result "*is missing"

cleanupTests
