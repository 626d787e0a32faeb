source [file join [file dirname [info script]] common.tcl]

# The invariants of the specification on the default specification's build.
set out [fixture]
set spec_path [file join $::test_root specs qvco_2g45.yaml]
set path [file join $out check invariants.tcl]
set spec [::margintune::spec::read $spec_path]
set rows [dict get [::margintune::util::read_dict $path invariants] rows]

proc misses {corner figure} {
    set found {}
    foreach row $::rows {
        if {[dict get $row corner] eq $corner && [dict get $row figure] eq $figure && ![dict get $row pass]} {
            lappend found [format "code %s: predicted %.4g, ngspice %.4g" [dict get $row code] [dict get $row predicted] [dict get $row measured]]
        }
    }
    return $found
}

proc count {corner figure} {
    set total 0
    foreach row $::rows {
        if {[dict get $row corner] eq $corner && [dict get $row figure] eq $figure} {
            incr total
        }
    }
    return $total
}

foreach corner [dict get $spec corners] {
    test invariant-frequency-$corner "tank frequency within 5 % at $corner, codes 0, 15, 16 and 31" -body {
        list [count $corner tank_frequency] [misses $corner tank_frequency]
    } -result {4 {}}
    test invariant-current-$corner "core current within 10 % at $corner" -body {
        list [count $corner core_current] [misses $corner core_current]
    } -result {1 {}}
    test invariant-loop-gain-$corner "small-signal loop gain within 15 % at $corner, codes 0, 15, 16 and 31" -body {
        list [count $corner loop_gain] [misses $corner loop_gain]
    } -result {4 {}}
}

# G/C and the tail voltage are reported figures that no row judges; each is
# held here against the other calculation, the tables' prediction.
set measured [::margintune::util::read_dict [file join $out check measured.tcl] measured]
set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]

foreach corner [dict get $spec corners] {
    test figure-g-over-c-$corner "bench G/C at $corner within 25 % of the tables, code 15" -body {
        set bench [dict get $measured $corner ac15 g_over_c]
        set table [dict get $predictions corner $corner g_over_c]
        list [expr {$bench > 0}] [::margintune::core::within $table $bench 0.25]
    } -result {1 1}
    test figure-tail-$corner "tail voltage at $corner within 10 mV of the tables" -body {
        set bench [dict get $measured $corner tb_core_op v_tail]
        set table [dict get $predictions corner $corner vtail]
        expr {abs($bench - $table) <= 0.010}
    } -result 1
}

cleanupTests
