source [file join [file dirname [info script]] common.tcl]

set spec_path [file join $::test_root specs qvco_2g45.yaml]
set spec [::margintune::spec::read $spec_path]

# a sampled sine of a frequency, 50 samples a period
proc sine {frequency periods} {
    set times {}
    set values {}
    set step [expr {1.0 / $frequency / 50.0}]
    for {set index 0} {$index <= 50 * $periods} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {sin(2.0 * 3.14159265358979 * $frequency * $time + 0.3)}]
    }
    return [list $times $values]
}

# a table of three codes from the frequencies at VTUNE 0, VDD/2 and VDD
proc table {args} {
    set table [dict create]
    set code 0
    foreach {low mid high} $args {
        dict set table $code [dict create 0 $low mid $mid vdd $high]
        incr code
    }
    return $table
}

# Codes 20 MHz apart at VDD/2 with analog ranges of 12 MHz about their middle
# overlap by 4 MHz when each range reaches 12 MHz; the share sets the reach.
proc overlapping {share} {
    set reach [expr {(20.0 + 20.0 * $share / 100.0) / 2.0}]
    set frequencies {}
    foreach middle {2500.0 2480.0 2460.0} {
        lappend frequencies [expr {($middle - $reach) * 1e6}] [expr {$middle * 1e6}] [expr {($middle + $reach) * 1e6}]
    }
    return [table {*}$frequencies]
}

test tune-frequency-1 {a sine's frequency from its rising crossings} -body {
    lassign [sine 2.45e9 20] times values
    format %.6g [::margintune::tune::frequency $times $values 1e-9 8e-9]
} -result 2.45e+09

test tune-frequency-2 {a window with too few crossings fails} -body {
    lassign [sine 2.45e9 20] times values
    failure {::margintune::tune::frequency $times $values 1e-9 2e-9}
} -match glob -result "*rising crossings between*under 8*"

test tune-frequency-3 {a waveform whose values do not match its times fails} -body {
    lassign [sine 2.45e9 20] times values
    failure {::margintune::tune::frequency $times [lrange $values 1 end] 1e-9 8e-9}
} -match glob -result "*a waveform of*"

test tune-windows-1 {each code runs the three VTUNE points, each opened by a settling segment, end to end} -body {
    set windows [::margintune::tune::windows $spec]
    set joined 1
    foreach this [lrange $windows 0 end-1] next [lrange $windows 1 end] {
        if {abs([lindex $this 2] - [lindex $next 1]) > 1e-15} {
            set joined 0
        }
    }
    list [lmap window $windows {list [lindex $window 0] [lindex $window 3]}] [expr {[lindex $windows 0 1] == 0.0}] $joined
} -result {{{0 settle} {0 read} {mid settle} {mid read} {vdd settle} {vdd read}} 1 1}

test tune-windows-2 {the lead, a settling and a read segment hold their cycles at 0.8 of the centre} -body {
    lmap window [lrange [::margintune::tune::windows $spec] 0 3] {format %.1f [expr {([lindex $window 2] - [lindex $window 1]) * 0.8 * 2.45e9}]}
} -result {30.0 16.0 10.0 16.0}

test tune-pwl-1 {VTUNE changes only where the point does, after the edge} -body {
    ::margintune::tune::pwl {{0 0 1e-9 settle} {0 1e-9 2e-9 read} {mid 2e-9 3e-9 settle} {mid 3e-9 4e-9 read} {vdd 4e-9 5e-9 settle}}
} -result {pwl(0 0 2.000000e-09 0 2.050000e-09 {vdd/2} 4.000000e-09 {vdd/2} 4.050000e-09 {vdd})}

test tune-pwl-2 {an unknown VTUNE point fails} -body {
    failure {::margintune::tune::pwl {{0 0 1e-9 settle} {top 1e-9 2e-9 read}}}
} -match glob -result "*unknown VTUNE point 'top'*"

test tune-points-1 {each read segment's frequency, one per VTUNE point} -body {
    set end [lindex [::margintune::tune::windows $spec] end 2]
    lassign [sine 2.45e9 [expr {int(ceil($end * 2.45e9)) + 1}]] times values
    lmap {point value} [::margintune::tune::read_points $spec $times $values] {list $point [format %.5g $value]}
} -result {{0 2.45e+09} {mid 2.45e+09} {vdd 2.45e+09}}

test tune-points-2 {a waveform that stops before the last read segment fails} -body {
    set end [lindex [::margintune::tune::windows $spec] end 1]
    lassign [sine 2.45e9 [expr {int($end * 2.45e9)}]] times values
    failure {::margintune::tune::read_points $spec $times $values}
} -match glob -result "*rising crossings between*under 8*"

test tune-overlap-limit-1 {an overlap of 20.1 % of a step passes the limit} -body {
    set figures [::margintune::tune::figures [overlapping 20.1] 2.45e9]
    list [format %.1f [dict get $figures overlap_min_pct]] [lsearch -index 0 -all -inline [::margintune::tune::judge $figures] overlap_min_pct]
} -result {20.1 {}}

test tune-overlap-limit-2 {an overlap of 19.9 % of a step misses the limit} -body {
    set figures [::margintune::tune::figures [overlapping 19.9] 2.45e9]
    set miss [lindex [lsearch -index 0 -all -inline [::margintune::tune::judge $figures] overlap_min_pct] 0]
    list [lindex $miss 0] [format %.1f [lindex $miss 1]] [lindex $miss 2]
} -result {overlap_min_pct 19.9 {min 20.0}}

test tune-overlap-2 {the least overlap is picked whichever pair holds it} -body {
    set first [table 2490e6 2500e6 2510e6  2475e6 2480e6 2485e6  2455e6 2460e6 2480e6]
    set second [table 2490e6 2500e6 2510e6  2475e6 2480e6 2495e6  2455e6 2460e6 2477e6]
    list [lmap value [::margintune::tune::overlap $first] {format %.4g $value}] [lmap value [::margintune::tune::overlap $second] {format %.4g $value}]
} -result {{-25 0} {10 1}}

test tune-overlap-3 {ranges with a gap read negative} -body {
    format %.1f [lindex [::margintune::tune::overlap [table 2495e6 2500e6 2505e6  2470e6 2480e6 2490e6]] 0]
} -result -25.0

test tune-overlap-4 {two codes at the same frequency fail} -body {
    failure {::margintune::tune::overlap [table 2495e6 2500e6 2505e6  2495e6 2500e6 2505e6]}
} -match glob -result "*same frequency at VDD/2*"

test tune-band-1 {the band edges are the least and greatest over every code at both ends, in both orders} -body {
    set falling [table 2490e6 2500e6 2510e6  2470e6 2480e6 2495e6]
    set rising [table 2470e6 2480e6 2495e6  2490e6 2500e6 2510e6]
    lmap table [list $falling $rising] {lmap value [::margintune::tune::band $table] {format %.0f [expr {$value * 1e-6}]}}
} -result {{2470 2510} {2470 2510}}

test tune-band-2 {the VDD/2 point does not set a band edge} -body {
    lmap value [::margintune::tune::band [table 2490e6 2520e6 2510e6  2470e6 2400e6 2495e6]] {format %.0f [expr {$value * 1e-6}]}
} -result {2470 2510}

test tune-span-1 {codes 0 and the last at VDD/2 as a share of the centre} -body {
    format %.3f [::margintune::tune::span [table 2490e6 2700e6 2510e6  2470e6 2480e6 2495e6  2180e6 2259e6 2300e6] 2.45e9]
} -result 18.000

test tune-monotonic-1 {steps one way read 1, one step back or one that stays read 0} -body {
    list [::margintune::tune::monotonic [table 0 2500e6 0  0 2480e6 0  0 2460e6 0]] \
        [::margintune::tune::monotonic [table 0 2460e6 0  0 2480e6 0  0 2500e6 0]] \
        [::margintune::tune::monotonic [table 0 2500e6 0  0 2480e6 0  0 2490e6 0]] \
        [::margintune::tune::monotonic [table 0 2500e6 0  0 2500e6 0  0 2460e6 0]]
} -result {1 1 0 0}

test tune-input-1 {a missing point fails} -body {
    set table [table 2490e6 2500e6 2510e6  2470e6 2480e6 2495e6]
    dict unset table 1 vdd
    failure {::margintune::tune::band $table}
} -match glob -result "*no frequency of code 1 at VTUNE vdd*"

test tune-input-2 {a garbled frequency fails} -body {
    set table [table 2490e6 2500e6 2510e6  2470e6 2480e6 2495e6]
    dict set table 0 mid 2.5G
    failure {::margintune::tune::monotonic $table}
} -match glob -result "*code 0 at VTUNE mid is '2.5G'*"

test tune-input-3 {codes that do not run from 0 fail} -body {
    set table [dict create 1 {0 1 mid 1 vdd 1} 2 {0 1 mid 1 vdd 1}]
    failure {::margintune::tune::span $table 2.45e9}
} -match glob -result "*codes are not 0 to*"

test tune-judge-1 {a missing figure fails} -body {
    failure {::margintune::tune::judge {span_pct 18.2}}
} -match glob -result "*no figure f_low_ghz*"

test tune-limits-1 {the limits are the locked tune figures of the sign-off} -body {
    set text [::margintune::util::read_file [file join $::test_root signoff qvco.limits.toml]]
    set found {}
    foreach block [lrange [split [string map {{[[spec]]} \x01} $text] \x01] 1 end] {
        if {[regexp {figure = "tune\.(\w+)"} $block -> figure] && ![regexp {stretch = true} $block]} {
            foreach kind {min max} {
                if {[regexp "\n$kind = (\[0-9.\]+)" $block -> bound]} {
                    dict set found $figure $kind $bound
                }
            }
        }
    }
    set same 1
    dict for {figure limit} $::margintune::tune::limits {
        dict for {kind bound} $limit {
            if {![dict exists $found $figure $kind] || [dict get $found $figure $kind] != $bound} {
                set same 0
            }
        }
    }
    list [lsort [dict keys $found]] $same
} -result {{f_high_ghz f_low_ghz monotonic overlap_min_pct span_pct} 1}

test tune-misses-1 {a figure past its limit is a miss under its test's name} -body {
    ::margintune::tune::misses {tt {span_pct 18.2 f_low_ghz 2.39 f_high_ghz 2.49 overlap_min_pct 12.5 overlap_code 15 monotonic 1}}
} -result {tune-overlap-tt {{overlap_min_pct 12.5 against min 20.0}}}

test tune-wave-1 {a missing waveform fails} -body {
    failure {::margintune::ngspice::read_wrdata [file join $::test_build tune absent.dat]}
} -match glob -result "*is missing*"

# The tank bench on the default build: the tune figures, the invariants and
# the size step's frequency per code against ngspice.
set out [fixture]
set reason [::margintune::steps::stale $spec $out tune 1]
if {$reason ne ""} {
    error "the default build's tune step is not current: $reason"
}
set figures [::margintune::util::read_dict [file join $out tune figures.tcl] "tune figures"]
set frequencies [::margintune::util::read_dict [file join $out tune frequencies.tcl] "tune frequencies"]
set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]

proc past {corner figure} {
    set value [dict get $::figures $corner $figure]
    set limit [dict get $::margintune::tune::limits $figure]
    set found {}
    dict for {kind bound} $limit {
        if {($kind eq "min" && $value < $bound) || ($kind eq "max" && $value > $bound)} {
            lappend found [format "%s %.4g against %s %s" $figure $value $kind $bound]
        }
    }
    return $found
}

foreach corner [dict get $spec corners] {
    test tune-monotonic-$corner "coarse codes are monotonic in frequency at $corner" -body {
        past $corner monotonic
    } -result {}
    test tune-overlap-$corner "each code's analog range overlaps the next by 20 % of a step at $corner" -body {
        past $corner overlap_min_pct
    } -result {}
    test tune-span-$corner "codes 0 and 31 lie 18 % of the centre apart at $corner" -body {
        past $corner span_pct
    } -result {}
    test tune-band-low-$corner "the lowest frequency reaches 2.40 GHz at $corner" -body {
        past $corner f_low_ghz
    } -result {}
    test tune-band-high-$corner "the highest frequency reaches 2.4835 GHz at $corner" -body {
        past $corner f_high_ghz
    } -result {}

    # 1 %. The capacitance over the swing moves code 0 by 2.5 % to 5 % at
    # every corner but ss_cold, so a prediction without it, or with it
    # doubled, misses there.
    test tune-predicted-$corner "the size step's oscillation frequency of every code at VDD/2 within 1 % of the tank bench at $corner" -body {
        set found {}
        for {set code 0} {$code < 32} {incr code} {
            set predicted [dict get $predictions corner $corner code $code oscillation]
            set measured [dict get $frequencies $corner $code mid]
            if {![::margintune::core::within $predicted $measured 0.01]} {
                lappend found [format "code %d: predicted %.4f GHz, ngspice %.4f GHz" $code [expr {$predicted * 1e-9}] [expr {$measured * 1e-9}]]
            }
        }
        set found
    } -result {}
}

test tune-predicted-swing {at tt, code 0, the prediction without the swing term or with it doubled misses the bench by more than 1 %} -body {
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    set corner [::margintune::spec::corner $spec tt]
    set entry [dict get $predictions corner tt code 0]
    set node [dict get $predictions corner tt calibrated node]
    set doubled [::margintune::core::tank_frequency [dict get $design spiral] $corner [expr {[dict get $entry bench] + $node + 2.0 * [dict get $entry swing]}]]
    set none [::margintune::core::tank_frequency [dict get $design spiral] $corner [expr {[dict get $entry bench] + $node}]]
    set measured [dict get $frequencies tt 0 mid]
    list [::margintune::core::within [dict get $entry oscillation] $measured 0.01] [::margintune::core::within $none $measured 0.01] \
        [::margintune::core::within $doubled $measured 0.01]
} -result {1 0 0}

# The planted fault on a copy of the tool: the views of the default build made
# again with the MSB halved, and the tank bench at tt.
test tune-fault-bank-msb-halved {a bank with its MSB halved fails the overlap and the monotonic figure} -body {
    set base [file join $::test_build tune_fault]
    set copy [file join $base tool]
    set faulty [file join $base out]
    file delete -force $base
    file mkdir [file join $copy tests] $faulty
    file copy [file join $::test_root margintune] [file join $::test_root bin] $copy
    file copy [file join $::test_root tests misses] [file join $copy tests]
    exec patch -d $copy -p1 -s -i [file join $::test_root tests faults bank_msb_halved.patch]
    foreach step {gmid plan varactor bank size spiral} {
        file copy [file join $out $step] $faulty
    }
    exec [info nameofexecutable] [file join $copy bin margintune] views --spec $spec_path --out $faulty 2>@1
    set script [file join $base tune.tcl]
    ::margintune::util::write_file $script "lappend auto_path [list [file join $copy margintune]]
package require margintune
set spec \[::margintune::spec::read [list $spec_path]\]
set figures \[::margintune::tune::run \$spec [list $faulty] tt\]
puts \"figures \[list \$figures\]\"
"
    set text [exec [info nameofexecutable] $script 2>@1]
    regexp {figures (.*)$} [lindex [split [string trim $text] \n] end] -> figures
    set netlist [::margintune::util::read_file [file join $faulty views netlist bank.spice]]
    set entry [dict get [lindex $figures 0] tt]
    list [regexp -all -line {^XCP4_} $netlist] [expr {[dict get $entry overlap_min_pct] < 20.0}] [dict get $entry monotonic] \
        [dict get [::margintune::tune::misses [lindex $figures 0]] tune-overlap-tt]
} -match glob -result {8 1 0 {{overlap_min_pct * against min 20.0}}}

cleanupTests
