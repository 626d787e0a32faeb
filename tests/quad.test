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

# a run whose I-to-Q phase moves in steps: one phase for each 10 ns window
proc stepped {phases {frequency 2.4e9} {step 5e-12}} {
    set pi 3.14159265358979
    set times {}
    set in_phase {}
    set quadrature {}
    set length [expr {10e-9 * [llength $phases]}]
    for {set index 0} {$index * $step <= $length} {incr index} {
        set time [expr {$index * $step}]
        set shift [lindex $phases [expr {min(int($time / 10e-9), [llength $phases] - 1)}]]
        lappend times $time
        lappend in_phase [expr {cos(2 * $pi * $frequency * $time)}]
        lappend quadrature [expr {cos(2 * $pi * $frequency * $time - $shift * $pi / 180.0)}]
    }
    return [list $times $in_phase $quadrature]
}

test quad-settle-1 {windows 0.09 degree apart have settled, 0.11 apart have not} -body {
    set inside [::margintune::quad::settle {*}[stepped {80 85 89.00 89.09}] i_leads_q]
    set past [failure {::margintune::quad::settle {*}[stepped {80 85 89.00 89.11}] i_leads_q}]
    list [format %.0f [expr {[dict get $inside settled] * 1e9}]] [format %.2f [dict get $inside drift]] [dict get $inside cycles] $past
} -match glob -result {40 0.09 96 {*has not settled in 40 ns, the last two windows differ by 0.11 degrees}}

test quad-settle-2 {the first settled pair of windows decides, not a later one} -body {
    set result [::margintune::quad::settle {*}[stepped {70 70.05 95 95}] i_leads_q]
    list [format %.0f [expr {[dict get $result settled] * 1e9}]] [format %.2f [dict get $result phase]]
} -result {20 70.05}

test quad-last-1 {the last window reads the phase after the settled pair} -body {
    set last [::margintune::quad::last {*}[stepped {70 70.05 95 95}] i_leads_q]
    list [format %.2f [dict get $last phase]] [format %.2f [dict get $last phase_error]]
} -result {95.00 5.00}

test quad-last-2 {a run shorter than one window fails} -body {
    lassign [stepped {70 70.05}] times in_phase quadrature
    failure {::margintune::quad::last [lrange $times 0 1000] [lrange $in_phase 0 1000] [lrange $quadrature 0 1000] i_leads_q}
} -match glob -result "*shorter than one window of 10 ns"

test quad-settle-3 {a run that never oscillates fails} -body {
    set times {}
    set flat {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend times [expr {$index * 1e-11}]
        lappend flat 0.0
    }
    failure {::margintune::quad::settle $times $flat $flat i_leads_q}
} -match glob -result "*no two successive windows of 10 ns oscillate in 40 ns"

test quad-worst-1 {the worst sample in both orders} -body {
    set low [dict create seed 1 phase_error 0.4 amplitude_error 0.02]
    set high [dict create seed 2 phase_error 2.6 amplitude_error 0.01]
    list [dict get [::margintune::quad::worst [list $low $high] phase_error] seed] \
        [dict get [::margintune::quad::worst [list $high $low] phase_error] seed] \
        [dict get [::margintune::quad::worst [list $low $high] amplitude_error] seed] \
        [dict get [::margintune::quad::worst [list $high $low] amplitude_error] seed]
} -result {2 2 1 1}

test quad-worst-2 {no samples, or a sample without the figure, fails} -body {
    list [failure {::margintune::quad::worst {} phase_error}] \
        [failure {::margintune::quad::worst [list [dict create phase_error 1.0] [dict create seed 3]] phase_error}] \
        [failure {::margintune::quad::rms [list [dict create phase_error x]] phase_error}]
} -match glob -result {*no samples* *has no phase_error* *has no phase_error*}

test quad-rms-1 {rms of 3 and 4 is the square root of 12.5} -body {
    format %.4f [::margintune::quad::rms [list [dict create phase_error 3.0] [dict create phase_error -4.0]] phase_error]
} -result 3.5355

test quad-per-finger-1 {a multi-finger instance becomes one instance per finger, other lines stay} -body {
    set text "XMP1 OUTP OUTN TAIL TAIL sg13_lv_pmos w=12u l=0.13u ng=3 m=1\nXMT VSS TAIL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1\n.ends"
    split [::margintune::quad::per_finger $text] \n
} -result {{XMP1_1 OUTP OUTN TAIL TAIL sg13_lv_pmos w=4u l=0.13u ng=1 m=1} {XMP1_2 OUTP OUTN TAIL TAIL sg13_lv_pmos w=4u l=0.13u ng=1 m=1} {XMP1_3 OUTP OUTN TAIL TAIL sg13_lv_pmos w=4u l=0.13u ng=1 m=1} {XMT VSS TAIL VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1} .ends}

test quad-per-finger-2 {a multiplied instance or one without a width fails} -body {
    list [failure {::margintune::quad::per_finger "XM1 a b c d sg13_lv_nmos w=2u l=1u ng=2 m=2"}] \
        [failure {::margintune::quad::per_finger "XM1 a b c d sg13_lv_nmos l=1u ng=2"}]
} -match glob -result {*has m=2* *no width*}

# equally spaced {time value} pairs of a sum of decays about 90 degrees
proc decays {taus amplitudes {count 20} {spacing 5e-9}} {
    set series {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $spacing}]
        set value 90.0
        foreach tau $taus amplitude $amplitudes {
            set value [expr {$value + $amplitude * exp(-$time / $tau)}]
        }
        lappend series [list $time $value]
    }
    return $series
}

test quad-decay-1 {decays just under and just past 15 ns read as such} -body {
    list [format %.2f [expr {[dict get [::margintune::quad::decay [decays 14.8e-9 5]] tau] * 1e9}]] \
        [format %.2f [expr {[dict get [::margintune::quad::decay [decays 15.2e-9 5]] tau] * 1e9}]]
} -result {14.80 15.20}

test quad-decay-2 {of two decays the slower is fitted, whichever is larger at the start} -body {
    list [format %.1f [expr {[dict get [::margintune::quad::decay [decays {3e-9 40e-9} {10 1}]] tau] * 1e9}]] \
        [format %.1f [expr {[dict get [::margintune::quad::decay [decays {40e-9 3e-9} {1 10}]] tau] * 1e9}]]
} -result {40.0 40.0}

test quad-decay-3 {a fast decay that overshoots into a slow one of the other sign fits the slow one} -body {
    format %.1f [expr {[dict get [::margintune::quad::decay [decays {4e-9 60e-9} {-10 0.5} 40]] tau] * 1e9}]
} -result 60.0

test quad-decay-4 {a series too short, one settled under the floor, a garbled and an uneven one fail} -body {
    list [failure {::margintune::quad::decay [decays 15e-9 5 3]}] \
        [failure {::margintune::quad::decay [decays 2e-9 1e-3]}] \
        [failure {::margintune::quad::decay {{0 90} {5e-9 x} {10e-9 91} {15e-9 92}}}] \
        [failure {::margintune::quad::decay {{0 90} {5e-9 91} {12e-9 91.5} {15e-9 91.7}}}]
} -match glob -result {{*too few to fit*} {*too few to fit*} {*not a pair of a time and a value*} {*not equally spaced*}}

test quad-decay-5 {a series that grows has no decay} -body {
    failure {::margintune::quad::decay [decays -15e-9 1]}
} -match glob -result {*do not fall*}

test quad-slowest-1 {the slowest of two time constants in both orders} -body {
    set fast [dict create tau 8e-9 start stated]
    set slow [dict create tau 16e-9 start reverse]
    list [dict get [::margintune::quad::slowest [list $fast $slow]] start] [dict get [::margintune::quad::slowest [list $slow $fast]] start]
} -result {reverse reverse}

test quad-slowest-2 {no entries, or one without a time constant, fails} -body {
    list [failure {::margintune::quad::slowest {}}] [failure {::margintune::quad::slowest [list [dict create tau 1e-9] [dict create start x]]}]
} -match glob -result {*no fitted time constants* *has no time constant*}

test quad-phases-1 {the window phases of a stepped run, unwrapped across 180 degrees} -body {
    lmap pair [::margintune::quad::phases {*}[stepped {170 179 -178 -175}] i_leads_q] {format %.0f [lindex $pair 1]}
} -result {170 179 182 185}

test quad-decay-rc-1 {the fit of a plain RC's settling reads R times C, 10 kohm on 1 pF} -body {
    set deck {plain RC settling
R1 in out 10k
C1 out 0 1p
V1 in 0 pulse(0 1 0 1p 1p 1 2)
.control
tran 0.1n 100n 0 0.1n
wrdata rc.dat v(out)
echo rc_done = 1
.endc
.end
}
    set rundir [file join $::test_build quad rc]
    ::margintune::ngspice::run $rundir $deck {rc_done}
    set times {}
    set values {}
    foreach row [::margintune::ngspice::read_wrdata [file join $rundir rc.dat]] {
        lappend times [lindex $row 0]
        lappend values [lindex $row 1]
    }
    set series {}
    for {set index 0} {$index < 50} {incr index} {
        set time [expr {$index * 2e-9}]
        lappend series [list $time [::margintune::quad::sample $times $values $time]]
    }
    set tau [dict get [::margintune::quad::decay $series 1e-6] tau]
    list [llength $series] [near $tau 10e-9 0.03]
} -result {50 1}

cleanupTests
