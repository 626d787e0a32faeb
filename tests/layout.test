source [file join [file dirname [info script]] common.tcl]

set core {pmos {w 24e-6 l 0.18e-6 ng 12} nmos {w 12e-6 l 0.18e-6 ng 6} coupling {w 48e-6 l 0.13e-6 ng 24} delayed {w 12e-6 l 0.13e-6 ng 6} tailcap {w 40e-6 l 5e-6 ng 4}}
set varactor {w 34e-6 l 0.3e-6 ng 17}
set bank {unit {w 4.82e-6 l 4.82e-6} switch {w 7.41e-6 l 1.3e-7 ng 2} pulldown {w 1.5e-7 l 1.3e-7} pullup {w 1.5e-7 l 4.73e-6}}
set spiral {w 16e-6 s 2e-6 d 126.32e-6 nr_r 4}

# sizes with one key replaced, or left out when the value is empty
proc with {sizes path value} {
    if {$value eq ""} {
        dict unset sizes {*}$path
    } else {
        dict set sizes {*}$path $value
    }
    return $sizes
}

proc core_check {path value} {
    ::margintune::core_layout::check [with $::core $path $value]
}

proc varactor_check {path value} {
    ::margintune::varactor_layout::check [with $::varactor $path $value]
}

proc bank_check {path value} {
    ::margintune::bank_layout::check [with $::bank $path $value]
}

proc spiral_check {path value} {
    ::margintune::spiral_layout::check [with $::spiral $path $value]
}

# defaults

test layout-defaults {each generator's default sizes pass its check and draw the cell} -body {
    set result {}
    foreach cell {core varactor bank spiral} {
        set namespace ::margintune::${cell}_layout
        set text [${namespace}::draw [${namespace}::check [${namespace}::defaults]]]
        lappend result [regexp -line "^gds write $cell.gds\$" $text]
    }
    set result
} -result {1 1 1 1}

# core

test layout-core-missing {a missing size key or device fails naming the key} -body {
    list [failure {core_check {nmos ng} ""}] [failure {core_check tailcap ""}]
} -match glob -result {{*size key core.nmos.ng is missing} {*size key core.tailcap.w is missing}}

test layout-core-positive {a width of zero or one that is not a number fails naming the key} -body {
    list [failure {core_check {nmos w} 0}] [failure {core_check {nmos w} 12u}]
} -match glob -result {{*core.nmos.w is '0', not a positive number} {*core.nmos.w is '12u', not a positive number}}

test layout-core-whole {a fractional finger count fails naming the key} -body {
    failure {core_check {nmos ng} 6.5}
} -match glob -result {*core.nmos.ng is '6.5', not a whole number}

test layout-core-even {an odd finger count fails on each pair and passes on the tail capacitor} -body {
    list [failure {core_check {pmos ng} 11}] [failure {core_check {coupling ng} 23}] \
        [dict get [core_check {tailcap ng} 3] tailcap ng]
} -match glob -result {{*core.pmos.ng is 11, which must be even} {*core.coupling.ng is 23, which must be even} 3}

test layout-core-finger {fingers of 0.52 um pass and of 0.515 um fail naming the keys} -body {
    list [dict get [core_check {nmos w} 3.12e-6] nmos finger] [failure {core_check {nmos w} 3.09e-6}]
} -match glob -result {520 {*core.nmos.w and core.nmos.ng give fingers of 0.515 um, under the 0.520 um*}}

test layout-core-length {a length of 0.13 um passes, one under it or off the grid fails naming the key} -body {
    list [dict get [core_check {pmos l} 0.13e-6] pmos l] [failure {core_check {pmos l} 0.125e-6}] \
        [failure {core_check {coupling l} 0.132e-6}]
} -match glob -result {130 {*core.pmos.l is 0.125e-6, under the 0.13 um minimum} {*core.coupling.l is 0.132e-6, which is off the 5 nm grid}}

# varactor

test layout-varactor-missing {each missing size key fails naming it} -body {
    lmap key {w l ng} {failure {varactor_check $key ""}}
} -match glob -result {{*size key varactor.w is missing} {*size key varactor.l is missing} {*size key varactor.ng is missing}}

test layout-varactor-positive {a width of zero fails naming the key} -body {
    failure {varactor_check w 0}
} -match glob -result {*varactor.w is '0', not a positive number}

test layout-varactor-whole {a fractional finger count fails naming the key} -body {
    failure {varactor_check ng 16.5}
} -match glob -result {*varactor.ng is '16.5', not a whole number}

test layout-varactor-finger {fingers of 0.52 um pass and of 0.515 um fail naming the keys} -body {
    list [dict get [varactor_check w 8.84e-6] finger] [failure {varactor_check w 8.75e-6}]
} -match glob -result {520 {*varactor.w and varactor.ng give fingers of 0.515 um*}}

test layout-varactor-length {a length of 0.13 um passes, one under it or off the grid fails naming the key} -body {
    list [dict get [varactor_check l 0.13e-6] l] [failure {varactor_check l 0.125e-6}] [failure {varactor_check l 0.302e-6}]
} -match glob -result {130 {*varactor.l is 0.125e-6, under the 0.13 um minimum} {*varactor.l is 0.302e-6, which is off the 5 nm grid}}

# bank

test layout-bank-missing {a missing size key fails naming it} -body {
    list [failure {bank_check {unit w} ""}] [failure {bank_check {switch ng} ""}]
} -match glob -result {{*bank sizes have no unit w} {*bank sizes have no switch ng}}

test layout-bank-square {a unit one grid step off square fails naming both keys} -body {
    failure {bank_check {unit w} 4.825e-6}
} -match glob -result {*bank size keys unit.w and unit.l are 4.825e-6 and 4.82e-6, not a square MIM unit}

test layout-bank-unit {a unit of 1.14 um passes and of 1.135 um fails naming the key} -body {
    set small [with $bank {unit} {w 1.14e-6 l 1.14e-6}]
    set smaller [with $bank {unit} {w 1.135e-6 l 1.135e-6}]
    list [dict get [::margintune::bank_layout::check $small] side] [failure {::margintune::bank_layout::check $smaller}]
} -match glob -result {1140 {*bank size key unit.w is 1.135e-6, under the 1.14 um MIM width}}

test layout-bank-even {an odd switch finger count fails naming the key} -body {
    list [dict get [bank_check {switch ng} 4] switch ng] [failure {bank_check {switch ng} 3}]
} -match glob -result {4 {*bank size key switch.ng is 3, which must be even}}

test layout-bank-kit {a switch length and a pull-down width just under the kit's least fail naming the key} -body {
    list [failure {bank_check {switch l} 0.125e-6}] [failure {bank_check {pulldown w} 0.145e-6}]
} -match glob -result {{*bank size switch l is 0.125e-6, under the kit's 0.13 um} {*bank size pulldown w is 0.145e-6, under the kit's 0.15 um}}

# spiral; its width, spacing, flat and off-grid diameter limits are in
# spiral_layout.test

test layout-spiral-missing {each missing size key fails naming it} -body {
    lmap key {w s d nr_r} {failure {spiral_check $key ""}}
} -match glob -result {{*needs a number for 'w'*} {*needs a number for 's'*} {*needs a number for 'd'*} {*needs a number for 'nr_r'*}}

test layout-spiral-turns {one turn passes and none fails naming the key} -body {
    list [dict get [spiral_check nr_r 1] nr_r] [failure {spiral_check nr_r 0}]
} -match glob -result {1 {*nr_r must be a whole number of at least 1, got 0}}

test layout-spiral-grid {a width or spacing off the 10 nm grid or off whole nm fails naming the key} -body {
    list [failure {spiral_check w 16.005e-6}] [failure {spiral_check s 2.005e-6}] [failure {spiral_check w 16.0005e-6}]
} -match glob -result {{*w 16.005 um is not a multiple of 10 nm} {*s 2.005 um is not a multiple of 10 nm} {*w 16.0005e-6 is not a whole number of nm}}

cleanupTests
