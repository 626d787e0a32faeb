source [file join [file dirname [info script]] common.tcl]

# a hand-made table of one corner with binary steps of 30 fF over 180 fF
proc binary_table {{lsb 30e-15} {base 180e-15} {q 40}} {
    set table [dict create]
    for {set code 0} {$code < 32} {incr code} {
        dict set table $code [dict create c [expr {$base + $code * $lsb}] q $q]
    }
    return $table
}

proc plan_of {span} {
    return [dict create total_high 1e-12 total_low [expr {1e-12 + $span}]]
}

proc default_spec {} {
    return [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
}

proc tables_of {table} {
    set tables [dict create]
    foreach name [dict get [default_spec] corners] {
        dict set tables $name $table
    }
    return $tables
}

test bank-margins-1 {binary steps leave one LSB of margin at each bit} -body {
    lmap row [::margintune::bank::margins [binary_table]] {format %.1f [expr {[dict get $row margin] * 1e15}]}
} -result {30.0 30.0 30.0 30.0 30.0}

test bank-margins-2 {a missing code fails} -body {
    set table [binary_table]
    dict unset table 8
    failure {::margintune::bank::margins $table}
} -match glob -result "*no capacitance at code 8*"

test bank-span-1 {31 steps just over the span pass} -body {
    ::margintune::bank::problems [default_spec] [plan_of 929e-15] [tables_of [binary_table]]
} -result {}

test bank-span-2 {31 steps just under the span fail, naming the figure} -body {
    ::margintune::bank::problems [default_spec] [plan_of 931e-15] [tables_of [binary_table]]
} -match glob -result "*31 steps cover 930.0 fF at tt, under the span's 931.0 fF*"

test bank-span-3 {the least range is taken, in either order of the corners} -body {
    set low [binary_table 29e-15]
    set high [binary_table 31e-15]
    list [::margintune::bank::least_range [dict create a $low b $high]] [::margintune::bank::least_range [dict create a $high b $low]]
} -match glob -result {{a 8.99*e-13} {b 8.99*e-13}}

test bank-monotonic-1 {an MSB step just under the lower steps fails at its corner} -body {
    set table [binary_table]
    foreach code {16 31} {
        dict set table $code c [expr {[dict get $table $code c] - 30.1e-15}]
    }
    set tables [tables_of [binary_table]]
    dict set tables ss_cold $table
    ::margintune::bank::problems [default_spec] [plan_of 800e-15] $tables
} -result {{bit 4 steps 449.90 fF at ss_cold, not over the lower bits' 450.00 fF}}

test bank-monotonic-2 {an MSB step just over the lower steps passes} -body {
    set table [binary_table]
    foreach code {16 31} {
        dict set table $code c [expr {[dict get $table $code c] - 29.9e-15}]
    }
    set tables [tables_of [binary_table]]
    dict set tables ss_cold $table
    ::margintune::bank::problems [default_spec] [plan_of 800e-15] $tables
} -result {}

test bank-q-1 {Q just under the target fails, just over passes} -body {
    set spec [default_spec]
    list [::margintune::bank::problems $spec [plan_of 800e-15] [tables_of [binary_table 30e-15 180e-15 29.9]]] \
        [::margintune::bank::problems $spec [plan_of 800e-15] [tables_of [binary_table 30e-15 180e-15 30.1]]]
} -result {{{Q of 29.9 at tt code 0, under 30}} {}}

test bank-largest-step-1 {the largest step between neighbouring codes, wherever it lies} -body {
    set first [binary_table]
    dict set first 1 c [expr {[dict get $first 1 c] + 5e-15}]
    set last [binary_table]
    dict set last 31 c [expr {[dict get $last 31 c] + 5e-15}]
    list [format %.1f [expr {[::margintune::bank::largest_step $first] * 1e15}]] [format %.1f [expr {[::margintune::bank::largest_step $last] * 1e15}]]
} -result {35.0 35.0}

test bank-series-1 {two equal capacitances in series give half} -body {
    lmap value [::margintune::bank::series {0 2e-3} {0 2e-3}] {format %.4g $value}
} -result {0 0.001}

test bank-figure-1 {an admittance that is not a lossy capacitance fails} -body {
    failure {::margintune::bank::figure {0 1e-3}}
} -match glob -result "*not a lossy capacitance*"

test bank-unit-1 {a unit under the kit's smallest MIM fails} -body {
    set coefficients [::margintune::bank::mim_coefficients [dict get [default_spec] kit] typ]
    failure {::margintune::bank::unit_side $coefficients 1e-15}
} -match glob -result "*under the kit's smallest MIM*"

test bank-unit-2 {the unit's side is on the 5 nm grid and gives at least the capacitance} -body {
    set coefficients [::margintune::bank::mim_coefficients [dict get [default_spec] kit] typ]
    set side [::margintune::bank::unit_side $coefficients 33e-15]
    list [expr {abs($side / 5e-9 - round($side / 5e-9)) < 1e-6}] \
        [expr {[::margintune::bank::mim_unit $coefficients $side $side] >= 33e-15}]
} -result {1 1}

test bank-sizes-1 {garbled and missing sizes fail} -body {
    list [failure {::margintune::bank::check_sizes {unit}}] \
        [failure {::margintune::bank::check_sizes {unit {w 5e-6 l 5e-6}}}] \
        [failure {::margintune::bank::check_sizes {unit {w 5e-6 l 5e-6} switch {w 7e-6 l 0.1e-6 ng 2} pulldown {w 0.15e-6 l 0.13e-6} pullup {w 0.15e-6 l 4e-6}}}]
} -match glob -result {*garbled* *no switch w* *under the kit's 0.13 um*}

test bank-compare-1 {a bench value just past the tolerance misses, just inside passes} -body {
    set predictions [dict create corner [dict create tt [dict create 0 [dict create c 100e-15 q 40]]]]
    set inside [dict create tt [dict create p [dict create 0 {c 102.9e-15 q 40}] n [dict create 0 {c 97.1e-15 q 40}]]]
    set outside [dict create tt [dict create p [dict create 0 {c 103.2e-15 q 40}] n [dict create 0 {c 100e-15 q 40}]]]
    list [lmap row [::margintune::bank::compare $predictions $inside] {dict get $row pass}] \
        [lmap row [::margintune::bank::compare $predictions $outside] {dict get $row pass}]
} -result {{1 1 1 1} {0 1 1 1}}

test bank-compare-2 {a missing or garbled bench figure fails} -body {
    set predictions [dict create corner [dict create tt [dict create 0 [dict create c 100e-15 q 40]]]]
    list [failure {::margintune::bank::compare $predictions [dict create tt [dict create p [dict create 0 {c 1e-13 q 40}]]]}] \
        [failure {::margintune::bank::compare $predictions [dict create tt [dict create p [dict create 0 {c x q 40}] n [dict create 0 {c 1e-13 q 40}]]]}]
} -match glob -result {*no figure of output n at code 0 at tt* *is 'x'*}

test bank-falls-1 {a code that does not rise is named, in either output} -body {
    set table [binary_table]
    dict set table 16 c [dict get $table 15 c]
    ::margintune::bank::falls [dict create tt [dict create p [binary_table] n $table]]
} -result {{tt output n code 16}}

# the default build's sizing and bench
proc built {} {
    set out [fixture]
    list [::margintune::bank::read_predictions $out] \
        [::margintune::util::read_dict [file join $out check bank.tcl] "bank bench"]
}

test bank-bench-1 {capacitance within 3 % and Q within 10 % of the sizing at every code, output and corner} -body {
    lassign [built] predictions measured
    set misses {}
    foreach row [::margintune::bank::compare $predictions $measured] {
        if {![dict get $row pass]} {
            dict with row {}
            lappend misses [format "%s code %s output %s %s: %.4g against %.4g" $corner $code $output $figure $predicted $measured]
        }
    }
    lrange $misses 0 9
} -result {}

test bank-bench-2 {the bench's capacitance rises at every code, every output and corner} -body {
    lassign [built] predictions measured
    ::margintune::bank::falls $measured
} -result {}

test bank-bench-3 {a factor of 2 and a swapped bit would miss the tolerance} -body {
    lassign [built] predictions measured
    set doubled $measured
    set swapped $measured
    dict for {name outputs} $measured {
        foreach output {p n} {
            dict set doubled $name $output 16 c [expr {2.0 * [dict get $measured $name $output 16 c]}]
            dict set swapped $name $output 1 c [dict get $measured $name $output 2 c]
            dict set swapped $name $output 2 c [dict get $measured $name $output 1 c]
        }
    }
    set failing {}
    foreach table [list $doubled $swapped] {
        lappend failing [llength [lsearch -all -exact [lmap row [::margintune::bank::compare $predictions $table] {dict get $row pass}] 0]]
    }
    set failing
} -result {18 36}

test bank-sizing-1 {the default build's sizing closes every check} -body {
    lassign [built] predictions measured
    set spec [default_spec]
    set design [::margintune::util::read_dict [file join [fixture] plan design.tcl] design]
    ::margintune::bank::problems $spec [dict get $design plan] [dict get $predictions corner]
} -result {}

cleanupTests
