source [file join [file dirname [info script]] common.tcl]

set spec_path [file join $::test_root specs qvco_2g45.yaml]
set spec [::margintune::spec::read $spec_path]

# swing figures of two corners, in farads
proc figures {args} {
    set swing [dict create]
    foreach {name low high} $args {
        dict set swing $name [dict create 0 $low 31 $high amplitude_0 0.8 amplitude_31 0.7]
    }
    return $swing
}

test swing-at-1 {the added capacitance is linear in the code between codes 0 and 31} -body {
    set swing [figures tt 140e-15 50e-15]
    lmap code {0 31 15.5} {format %.1f [expr {[::margintune::swing::at $swing tt $code] * 1e15}]}
} -result {140.0 50.0 95.0}

test swing-at-2 {a corner without code 31 fails} -body {
    failure {::margintune::swing::at [dict create tt [dict create 0 140e-15]] tt 3}
} -match glob -result "*no codes 0 and 31 at tt*"

test swing-at-3 {a corner that was not measured fails} -body {
    failure {::margintune::swing::at [figures tt 140e-15 50e-15] ss_hot 3}
} -match glob -result "*no codes 0 and 31 at ss_hot*"

test swing-moved-1 {the largest move over corners and codes, whichever pass comes first} -body {
    set one [figures tt 140e-15 50e-15 ss_hot 100e-15 20e-15]
    set two [figures tt 141e-15 50e-15 ss_hot 100e-15 24e-15]
    list [format %.1f [expr {[::margintune::swing::moved $one $two] * 1e15}]] \
        [format %.1f [expr {[::margintune::swing::moved $two $one] * 1e15}]]
} -result {4.0 4.0}

test swing-moved-2 {a first pass, or a corner missing from the pass before, has not settled} -body {
    set one [figures tt 140e-15 50e-15]
    set two [figures tt 140e-15 50e-15 ss_hot 100e-15 20e-15]
    list [::margintune::swing::moved "" $one] [::margintune::swing::moved $one $two]
} -result {Inf Inf}

test swing-deck-1 {the deck holds the core with its sizes, the ideal tank and the period between fixed crossings} -body {
    set sizes {pmos {w 100e-6 l 0.13e-6 ng 20} nmos {w 60e-6 l 0.26e-6 ng 12} coupling {w 200e-6 l 0.18e-6 ng 40}
        delayed {w 60e-6 l 0.18e-6 ng 12} tailcap {w 100e-6 l 1e-6 ng 20}}
    set deck [::margintune::swing::deck $sizes]
    list [regexp -all -line {^XM} $deck] [regexp -line {^XMC1 SP CP VSS VSS sg13_lv_nmos w=200u l=0.18u ng=40 m=1$} $deck] \
        [regexp -line {^L1 outp middle \{ltank\}$} $deck] [regexp -line {^R1 outp outn \{rtank\}$} $deck] \
        [regexp -line {^meas tran period trig vd val=0 rise=40 targ vd val=0 rise=120$} $deck] \
        [regexp -line {^let frequency = 80 / period$} $deck]
} -result {9 1 1 1 1 1}

# The default build's sizing: swing figures at every corner from the last
# pass, which moved by no more than the settling figure, and the calibrated
# current at every corner the lowest DAC code from the quadrature current up
# that reaches the loop-gain target.
set out [fixture]
set design [::margintune::util::read_dict [file join $out size design.tcl] design]
set tank [dict get $design plan tank]

test swing-parts-1 {the plan alone gives its bank budget at the corner's MIM factor, the built tank its own figures} -body {
    set plan_only [dict replace $design plan [dict remove [dict get $design plan] tank]]
    set plan [dict get $design plan]
    set corner [::margintune::spec::corner $spec ss_mim_bcs]
    set mim [::margintune::tank::mim_factor [dict get $spec kit] [dict get $corner cap]]
    set budget [lindex [::margintune::swing::tank_parts $spec $plan_only ss_mim_bcs 31] 0]
    set built [lindex [::margintune::swing::tank_parts $spec $design ss_mim_bcs 31] 0]
    list [expr {abs($budget / ($mim * ([dict get $plan bank_off] + [dict get $plan bank_on])) - 1.0) < 1e-9}] \
        [expr {$built == [dict get $tank bank ss_mim_bcs 31 c]}] [expr {$mim != 1.0}]
} -result {1 1 1}

test swing-parts-2 {a code the tank does not hold fails} -body {
    failure {::margintune::swing::tank_parts $spec $design tt 40}
} -match glob -result "*no figures at tt, code 40*"

test swing-size-1 {the size step's swing figures cover every corner and settled} -body {
    set missing {}
    foreach name [dict get $spec corners] {
        if {![dict exists $design swing $name 0] || ![dict exists $design swing $name 31]} {
            lappend missing $name
        }
    }
    list $missing [expr {[lindex [dict get $design swing_passes] end 1] <= $::margintune::swing::settled}]
} -result {{} 1}

foreach name [dict get $spec corners] {
    test swing-calibrated-$name "the calibrated code at $name reaches the target, and is the quadrature current's code or the code under it does not" -body {
        set entry [dict get $design calibrated $name]
        set step [expr {[dict get $spec core_current_max] / 62.0}]
        set corner [::margintune::spec::corner $spec $name]
        set ends [dict create]
        foreach code {0 31} {
            dict set ends $code [dict get $tank bank $name $code]
        }
        set partial [dict create bank [dict create $name $ends] varactor [dict create $name [dict get $tank varactor $name]]]
        set gains {}
        foreach code [list [dict get $entry code] [expr {[dict get $entry code] - 1}]] {
            set point [::margintune::core::operate [dict get $design sizes] [::margintune::core::tables $out $corner] [expr {$code * $step}] [dict get $corner vdd]]
            lappend gains [lindex [lindex [::margintune::core::code_gains $spec $design $partial $name $point [dict get $design fixed]] 0] 1]
        }
        set floor [::margintune::core::floor_code $spec]
        list [expr {[lindex $gains 0] >= [dict get $design target]}] \
            [expr {[dict get $entry code] == $floor || [lindex $gains 1] < [dict get $design target]}] \
            [expr {abs([dict get $entry current] - [dict get $entry code] * $step) < 1e-12}]
    } -result {1 1 1}
}

test swing-calibrated-high {a target that no DAC code reaches keeps code 31, marked} -body {
    set entry [::margintune::core::calibrated_current $spec $out [dict replace $design target 100.0] $tank ss_hot]
    list [dict get $entry code] [dict get $entry reached]
} -result {31 0}

test swing-calibrated-low {a target that every code reaches takes the quadrature current's code, not a lower one} -body {
    set entry [::margintune::core::calibrated_current $spec $out [dict replace $design target 0.1] $tank tt]
    set step [expr {[dict get $spec core_current_max] / 62.0}]
    set floor [::margintune::tank::budget quadrature_current]
    list [dict get $entry code] [expr {[dict get $entry current] >= $floor}] [expr {([dict get $entry code] - 1) * $step < $floor}]
} -result {10 1 1}

test swing-calibrated-floor {the default build runs no corner under the quadrature current} -body {
    lmap name [dict get $spec corners] {expr {[dict get $design calibrated $name current] >= [::margintune::tank::budget quadrature_current]}}
} -result {1 1 1 1 1 1 1 1 1}

test swing-floor-code {a current rounds up to a DAC code, an exact step stays, and the code keeps within 1 and 31} -body {
    set step [expr {6e-3 / 62.0}]
    list [::margintune::core::floor_code $spec [expr {10.3 * $step}]] [::margintune::core::floor_code $spec [expr {12.0 * $step}]] \
        [::margintune::core::floor_code $spec 1e-6] [::margintune::core::floor_code $spec 1.0] [::margintune::core::floor_code $spec]
} -result {11 12 1 31 10}

test swing-floor-garbled {a missing, garbled or negative current has no DAC code} -body {
    list [failure {::margintune::core::floor_code $spec abc}] [failure {::margintune::core::floor_code $spec -1e-3}] \
        [failure {::margintune::core::floor_code [dict create] 1e-3}]
} -match glob -result {{*no DAC code for a current of 'abc'} {*no DAC code for a current of '-1e-3'} *core_current_max*}

cleanupTests
