namespace eval ::margintune::cli {
    namespace import ::margintune::util::fail
    variable later {
        pelgrom   {the Pelgrom fit is not written yet}
        calibrate {calibration is not written yet}
        pnoise    {phase noise is not written yet}
    }
}

proc ::margintune::cli::usage {} {
    return "usage: margintune STEP --spec FILE ?--out DIR? ?--reduced?
steps: [join $::margintune::steps::order { }] run"
}

proc ::margintune::cli::options {arguments} {
    set options [dict create spec "" out "" reduced 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --spec - --out {
                if {![llength $arguments]} {
                    fail "$option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 2 end] $value
            }
            --reduced {
                dict set options reduced 1
            }
            default {
                fail "unknown option '$option'\n[usage]"
            }
        }
    }
    if {[dict get $options spec] eq ""} {
        fail "--spec is needed\n[usage]"
    }
    if {[dict get $options out] eq ""} {
        dict set options out [file join build qvco]
    }
    dict set options out [file normalize [dict get $options out]]
    return $options
}

proc ::margintune::cli::step {name spec options} {
    set out [dict get $options out]
    set reduced [dict get $options reduced]
    ::margintune::steps::require $spec $out $name
    ::margintune::steps::begin $out $name
    switch -- $name {
        gmid   { ::margintune::gmid::build $spec $out $reduced }
        plan   { ::margintune::core::plan $spec $out }
        size   { ::margintune::core::size $spec $out }
        varactor { ::margintune::varactor::size $spec $out }
        bank   { ::margintune::bank::size $spec $out }
        spiral { ::margintune::spiral::design $spec $out }
        views  {
            ::margintune::xschem::views $spec $out
            ::margintune::varactor::views $spec $out
            ::margintune::bank::views $out [file join $out views xschem]
            ::margintune::xschem::spiral_cell $out
            ::margintune::core::write_benches $spec $out
            ::margintune::quadrature::write_bench $spec $out
            ::margintune::bank::write_bench $out
            ::margintune::tune::write_bench $spec $out
            ::margintune::core_layout::views $spec $out
            ::margintune::varactor_layout::views $spec $out
            ::margintune::bank_layout::views $spec $out
            ::margintune::spiral_layout::views $spec $out
        }
        check  {
            set result [::margintune::core::check $spec $out $reduced]
            set varactor [::margintune::varactor::check $spec $out]
            ::margintune::bank::measure $spec $out [file join $out check]
        }
        tune   { set result [::margintune::tune::run $spec $out] }
        quad   { set result [::margintune::quadrature::run $spec $out] }
        montecarlo { set result [::margintune::quadrature::montecarlo $spec $out] }
        report { ::margintune::report::write $spec $out }
    }
    ::margintune::steps::record $spec $out $name

    # a miss that is not listed fails the step after its results are kept
    if {$name eq "check"} {
        set unlisted [unlisted [dict merge [::margintune::core::misses $result] [::margintune::varactor::misses $varactor]]]
        if {[llength $unlisted]} {
            fail "check: [llength $unlisted] comparisons miss and are not listed in tests/misses: [join $unlisted {; }]"
        }
    }
    if {$name eq "tune"} {
        set unlisted [unlisted [::margintune::tune::misses $result]]
        if {[llength $unlisted]} {
            fail "tune: [llength $unlisted] tune figures miss and are not listed in tests/misses: [join $unlisted {; }]"
        }
    }
    if {$name eq "quad"} {
        set unlisted [unlisted [dict merge [::margintune::quadrature::misses [dict get $result starts]] \
            [::margintune::quadrature::decay_misses [dict get $result decays]] \
            [::margintune::quadrature::prediction_misses [dict get $result prediction]]]]
        if {[llength $unlisted]} {
            fail "quad: [llength $unlisted] starts or predictions miss and are not listed in tests/misses: [join $unlisted {; }]"
        }
    }
    if {$name eq "montecarlo"} {
        set misses [::margintune::quadrature::sample_misses [dict get $result summary]]
        set unlisted [unlisted $misses]
        if {[llength $unlisted]} {
            fail "montecarlo: [llength $unlisted] corners miss the phase error and are not listed in tests/misses: [join $unlisted {; }]"
        }
        set stale [stale $misses montecarlo-]
        if {[llength $stale]} {
            fail "montecarlo: [llength $stale] corners listed in tests/misses no longer miss the phase error: [join $stale {, }]"
        }
    }
}

proc ::margintune::cli::unlisted {misses {listed ""}} {
    if {$listed eq ""} {
        set listed [::margintune::util::listed [file join $::margintune::root tests misses]]
    }
    set found {}
    dict for {name details} $misses {
        if {![dict exists $listed $name]} {
            lappend found "$name ([join $details {, }])"
        }
    }
    return $found
}

# listed misses under a step's prefix that the step's run no longer finds
proc ::margintune::cli::stale {misses prefix {listed ""}} {
    if {$listed eq ""} {
        set listed [::margintune::util::listed [file join $::margintune::root tests misses]]
    }
    set found {}
    foreach name [dict keys $listed] {
        if {[string match $prefix* $name] && ![dict exists $misses $name]} {
            lappend found $name
        }
    }
    return $found
}

proc ::margintune::cli::main {arguments} {
    variable later
    if {![llength $arguments] || [lindex $arguments 0] in {-h --help help}} {
        puts [usage]
        return [expr {[llength $arguments] ? 0 : 2}]
    }
    set command [lindex $arguments 0]
    set lock ""
    set code [catch {
        if {[dict exists $later $command]} {
            fail "'$command': [dict get $later $command]"
        }
        if {$command ni [concat $::margintune::steps::order run]} {
            fail "unknown step '$command'\n[usage]"
        }
        set options [options [lrange $arguments 1 end]]

        # the whole specification is read before anything is written
        set spec [::margintune::spec::read [dict get $options spec]]
        set lock [::margintune::steps::lock [dict get $options out] "margintune $arguments"]
        if {$command eq "run"} {
            foreach name $::margintune::steps::order {
                if {$name in $::margintune::steps::separate} {
                    continue
                }
                puts "margintune: $name"
                step $name $spec $options
            }
        } else {
            step $command $spec $options
        }
    } message options]
    if {$lock ne ""} {
        ::margintune::steps::unlock $lock
    }
    if {$code} {
        if {[dict get $options -errorcode] eq "MARGINTUNE"} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}
