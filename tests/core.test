source [file join [file dirname [info script]] common.tcl]

set spec_path [file join $::test_root tests cases core three_corners.yaml]
set out [file join $::test_build core]
if {![info exists ::env(MARGINTUNE_WORKERS)]} {
    set ::env(MARGINTUNE_WORKERS) 2
}

# reduced tables and the spiral for the sizing cases
proc prepared {} {
    global spec_path out
    set spec [::margintune::spec::read $spec_path]
    ::margintune::gmid::build $spec $out 1
    return $spec
}

# a design dict with the figures that budgets reads, each point at a safe value
proc synthetic {args} {
    set point [dict create g_over_c 15e9 node 0.8e-12 ratio 0.28 dac_margin 0.2]
    set design [dict create plan [dict create device_limit 1.0e-12] \
        points [dict create ss_hot $point ss_cold [dict replace $point dac_margin 0.06]]]
    foreach {path value} $args {
        dict set design {*}$path $value
    }
    return $design
}

test core-coupling-loss-1 {the bias divider alone loads a tank with 2 R ((Cm + Cg) / Cm)^2, a hand figure} -body {
    set point [dict create coupling_gate 0.7e-12 delayed_gate 0]
    set ratio [::margintune::tank::budget coupling_ratio]
    set hand [expr {2.0 * [::margintune::tank::budget coupling_resistor] * (($ratio + 1.0) / $ratio) ** 2}]
    near [::margintune::core::coupling_loss $point 2.45e9] $hand 0.01
} -result 1

test core-coupling-loss-2 {the delayed share behind its lag resistor adds loss, more the larger its gate} -body {
    set alone [::margintune::core::coupling_loss [dict create coupling_gate 0.7e-12 delayed_gate 0] 2.45e9]
    set small [::margintune::core::coupling_loss [dict create coupling_gate 0.7e-12 delayed_gate 0.05e-12] 2.45e9]
    set large [::margintune::core::coupling_loss [dict create coupling_gate 0.7e-12 delayed_gate 0.15e-12] 2.45e9]
    expr {$large < $small && $small < $alone}
} -result 1

test core-budgets-1 {a design inside every budget has no problem} -body {
    ::margintune::core::budgets [synthetic]
} -result {}

test core-budgets-2 {G/C just under 10 mS/pF at ss_hot fails} -body {
    ::margintune::core::budgets [synthetic {points ss_hot g_over_c} 9.99e9]
} -match glob -result "*G/C at ss_hot is 9.99 mS/pF, under 10*"

test core-budgets-3 {G/C just under 10 mS/pF at ss_cold fails, the other order} -body {
    ::margintune::core::budgets [synthetic {points ss_cold g_over_c} 9.99e9 {points ss_hot g_over_c} 30e9]
} -match glob -result "*G/C at ss_cold is 9.99 mS/pF, under 10*"

test core-budgets-4 {G/C just over 10 mS/pF passes} -body {
    ::margintune::core::budgets [synthetic {points ss_hot g_over_c} 10.01e9 {points ss_cold g_over_c} 10.01e9]
} -result {}

test core-budgets-5 {devices just over half of the top-code capacitance fail} -body {
    ::margintune::core::budgets [synthetic {points ss_cold node} 1.001e-12]
} -match glob -result "*devices put 1001 fF on each output at ss_cold*"

test core-budgets-6 {a coupling ratio past 0.3 fails} -body {
    ::margintune::core::budgets [synthetic {points ss_hot ratio} 0.32]
} -match glob -result "*gm_n/gds_c at ss_hot is 0.32, over 0.3*"

test core-budgets-7 {a DAC margin just under the allowance at ss_hot fails} -body {
    ::margintune::core::budgets [synthetic {points ss_hot dac_margin} 0.149]
} -match glob -result "*the DAC keeps 0.149 V at ss_hot*"

test core-budgets-8 {a DAC margin under the triode floor at ss_cold fails} -body {
    ::margintune::core::budgets [synthetic {points ss_cold dac_margin} 0.04]
} -match glob -result "*the DAC keeps 0.040 V at ss_cold*"

test core-within-1 {just inside and just past a tolerance, in both senses} -body {
    list [::margintune::core::within 1.049 1.0 0.05] [::margintune::core::within 1.051 1.0 0.05] \
        [::margintune::core::within 0.951 1.0 0.05] [::margintune::core::within 0.949 1.0 0.05]
} -result {1 0 1 0}

test core-within-2 {a zero ngspice figure never passes} -body {
    ::margintune::core::within 0 0 0.15
} -result 0

test core-compare-1 {a loop gain 16 % off is a miss, 14 % is not} -body {
    set spec [dict create corners {tt}]
    set code [dict create frequency 2.4e9 loop_gain 3.0]
    set predictions [dict create current 1e-3 corner [dict create tt [dict create code [dict create 0 $code 15 $code 16 $code 31 $code]]]]
    set bench [dict create tank_frequency 2.4e9 loop_gain 3.0]
    set measured [dict create tt [dict create tb_core_vtail [dict create core_current 1e-3] \
        ac0 [dict replace $bench loop_gain [expr {3.0 / 1.16}]] ac15 [dict replace $bench loop_gain [expr {3.0 / 1.14}]] ac16 $bench ac31 $bench]]
    set rows [::margintune::core::compare $spec $predictions $measured]
    lmap row $rows {if {[dict get $row figure] ne "loop_gain"} continue; dict get $row pass}
} -result {0 1 1 1}

test core-compare-2 {a core current 11 % off is a miss} -body {
    set spec [dict create corners {tt}]
    set code [dict create frequency 2.4e9 loop_gain 3.0]
    set predictions [dict create current 1.11e-3 corner [dict create tt [dict create code [dict create 0 $code 15 $code 16 $code 31 $code]]]]
    set bench [dict create tank_frequency 2.4e9 loop_gain 3.0]
    set measured [dict create tt [dict create tb_core_vtail [dict create core_current 1e-3] ac0 $bench ac15 $bench ac16 $bench ac31 $bench]]
    dict get [lindex [::margintune::core::compare $spec $predictions $measured] 0] pass
} -result 0

test core-compare-3 {a missing bench figure fails} -body {
    set spec [dict create corners {tt}]
    set predictions [dict create current 1e-3 corner [dict create tt [dict create code {}]]]
    failure {::margintune::core::compare $spec $predictions [dict create tt {}]}
} -match glob -result "*key*not known*"

test core-sizes-1 {sizes without a key fail naming it} -body {
    set folder [file join $::test_build core_sizes]
    ::margintune::util::write_file [file join $folder size sizes.tcl] "# test\ncore {pmos {w 1e-5 l 1.3e-7 ng 2} nmos {w 1e-5 l 1.3e-7} coupling {w 1e-5 l 1.3e-7 ng 2} tailcap {w 1e-5 l 1e-6 ng 2}}\n"
    failure {::margintune::core::read_sizes $folder}
} -match glob -result "*have no nmos ng*"

test core-sizes-2 {garbled sizes fail} -body {
    set folder [file join $::test_build core_sizes]
    ::margintune::util::write_file [file join $folder size sizes.tcl] "core \{pmos \{\n"
    failure {::margintune::core::read_sizes $folder}
} -match glob -result "*garbled*"

test core-fingers-1 {fingers are even and the width stays on the grid} -body {
    lassign [::margintune::core::fingers 37.3e-6] width count
    list $count [format %.3f [expr {$width * 1e6}]]
} -result {8 37.320}

# The reduced tables hold only the two shortest lengths, whose capacitance does
# not fit the device share at the default 25 % margin, nor at 5 % once the
# plan counts the devices' capacitance over the swing; this case asks 2 %.
test core-size-1 {sizing from reduced tables closes with the loop-gain target at both slow points} -body {
    set spec [prepared]
    set design [::margintune::core::plan $spec $out]
    set gains [lmap name {ss_hot ss_cold} {expr {[dict get $design points $name loop_gain] >= [dict get $design target] * 0.999}}]
    list {*}$gains [file exists [file join $out plan sizes.tcl]] [file exists [file join $out plan predictions.tcl]]
} -result {1 1 1 1}

test core-size-2 {a loop-gain target that needs too much capacitance stops with a clear message} -body {
    set text [::margintune::util::read_file $spec_path]
    set path [file join $::test_build core_margin.yaml]
    ::margintune::util::write_file $path [string map {"loop_gain_margin: 2%" "loop_gain_margin: 150%"} $text]
    set spec [::margintune::spec::read $path]
    failure {::margintune::core::plan $spec $out}
} -match glob -result "*plan: a budget does not close: *devices put*"

# The tables' operating point against ngspice's for the same sizes, current
# and corner. Swapping the pair widths moves V(OUT) by about 30 mV, and half
# the current or half the coupling width moves every figure past its limit.
proc core_deck {sizes corner current {guess ""}} {
    set deck "* core operating point\n[::margintune::spec::libraries $corner]\n.temp [dict get $corner temp]\n"
    append deck [join [::margintune::xschem::core_expected [dict create core $sizes]] \n] \n
    append deck "X1 tail outp outn cb cb cb cb 0 core\n"
    append deck "Vsupply vdd 0 [dict get $corner vdd]\nItail vdd tail $current\n"
    append deck "Vcoupling cb 0 [::margintune::core::coupling_bias [dict get $corner vdd]]\n"

    # the spiral's DC path, which makes each pair a diode as the tables assume
    append deck "Rtank outp outn 1\n"

    # A first guess from the tables: on some sizes the operating point
    # otherwise starts from a singular matrix at node outp.
    if {$guess ne ""} {
        append deck [format ".nodeset v(outp)=%.4f v(outn)=%.4f v(tail)=%.4f\n" [dict get $guess vout] [dict get $guess vout] [dict get $guess vtail]]
    }
    append deck ".control\nop\nlet v_tail = v(tail)\nlet v_out = v(outp)\nlet v_source = v(x1.sp)\n"
    append deck "print v_tail v_out v_source\n.endc\n.end\n"
    return $deck
}

proc operate_misses {name} {
    global spec_path out
    set spec [::margintune::spec::read $spec_path]
    set corner [::margintune::spec::corner $spec $name]
    set design [::margintune::util::read_dict [file join $out plan design.tcl] design]
    set sizes [dict get $design sizes]
    set current [dict get $design current]
    set point [::margintune::core::operate $sizes [::margintune::core::tables $out $corner] $current [dict get $corner vdd]]
    set deck [core_deck $sizes $corner $current $point]
    set spice [::margintune::ngspice::run [file join $::test_build core_operate $name] $deck {v_tail v_out v_source}]

    # 10 mV on the stack's voltages, 10 % on the coupling device's few millivolts
    set misses {}
    foreach {figure key printed limit scale} {V(TAIL) vtail v_tail 0.010 0 V(OUT) vout v_out 0.010 0 VDS(MC1) vs v_source 0.10 1} {
        set table [dict get $point $key]
        set found [dict get $spice $printed]
        set error [expr {abs($table - $found) / ($scale ? abs($found) : 1.0)}]
        if {$error > $limit} {
            lappend misses [format "%s tables %.5f V, ngspice %.5f V" $figure $table $found]
        }
    }
    return $misses
}

foreach name {ss_hot tt} {
    test core-operate-$name "the tables' operating point at $name agrees with ngspice's" -body {
        prepared
        operate_misses $name
    } -result {}
}

test core-size-3 {a loop-gain target past what the pairs' output conductance allows stops with a clear message} -body {
    set text [::margintune::util::read_file $spec_path]
    set path [file join $::test_build core_unreachable.yaml]
    ::margintune::util::write_file $path [string map {"loop_gain_margin: 2%" "loop_gain_margin: 400%"} $text]
    set spec [::margintune::spec::read $path]
    failure {::margintune::core::plan $spec $out}
} -match glob -result "*the loop gain budget does not close: * against 10.0 at the slow points*"

test core-diode-1 {a current density beyond the table fails} -body {
    set spec [prepared]
    set table [::margintune::gmid::table $out nmos [::margintune::spec::corner $spec tt]]
    failure {::margintune::core::diode $table 1.3e-7 0 1e6}
} -match glob -result "*needs more than*"

# the band, span and current budget: targets on synthetic predictions
proc predicted {current args} {
    set corners [dict create]
    foreach {name top bottom} $args {
        dict set corners $name [dict create code [dict create 0 [dict create frequency $top] 31 [dict create frequency $bottom]]]
    }
    return [dict create current $current corner $corners]
}

set target_spec [::margintune::spec::read $spec_path]

test core-targets-1 {predictions that meet the band, span and budget raise nothing} -body {
    ::margintune::core::targets $target_spec [predicted 2.9e-3 a 2.70e9 2.20e9 b 2.69e9 2.21e9]
} -result {}

test core-targets-2 {each band edge just past, in either order of the corners} -body {
    set one [::margintune::core::targets $target_spec [predicted 0.9e-3 a 2.4834e9 2.0e9 b 2.9e9 2.4001e9]]
    set two [::margintune::core::targets $target_spec [predicted 0.9e-3 b 2.9e9 2.4001e9 a 2.4834e9 2.0e9]]
    list [llength $one] [lsort $one] eq [lsort $two]
} -match glob -result {2 {{*line 2: key 'band': code 0 at a reaches up to 2.4834 GHz only, under the upper edge 2.4835 GHz} {*line 2: key 'band': code 31 at b reaches down to 2.4001 GHz only, above the lower edge 2.4000 GHz}} eq *}

test core-targets-3 {a span just under the specification's fails naming coarse_span} -body {
    ::margintune::core::targets $target_spec [predicted 0.9e-3 a 2.6700e9 2.2295e9 b 2.6700e9 2.2285e9]
} -match glob -result {{*line 3: key 'coarse_span': codes 0 and 31 at a lie 17.98 % of the centre apart, under 18.00 %}}

test core-targets-4 {the current budget just past and just inside} -body {
    list [::margintune::core::targets $target_spec [predicted 3.0001e-3 a 2.7e9 2.2e9]] \
        [::margintune::core::targets $target_spec [predicted 2.9999e-3 a 2.7e9 2.2e9]]
} -match glob -result {{{*line 4: key 'core_current_max': both cores draw 6.000 mA at every corner for the loop-gain target, over 6.000 mA}} {}}

test core-least-span {the least span over the corners, in either order} -body {
    list [format %.3f [::margintune::core::least_span $target_spec [predicted 1e-3 a 2.70e9 2.25e9 b 2.70e9 2.20e9]]] \
        [format %.3f [::margintune::core::least_span $target_spec [predicted 1e-3 b 2.70e9 2.20e9 a 2.70e9 2.25e9]]]
} -result {18.367 18.367}

test core-targets-5 {a corner whose DAC codes all miss the loop-gain target fails naming the current budget} -body {
    set predictions [predicted 1e-3 a 2.70e9 2.20e9 b 2.70e9 2.20e9]
    dict set predictions corner b calibrated [dict create code 31 current 3e-3 reached 0]
    dict set predictions corner a calibrated [dict create code 12 current 1.16e-3 reached 1]
    ::margintune::core::targets $target_spec $predictions
} -match glob -result {{*line 4: key 'core_current_max': no DAC code up to 3.000 mA reaches the loop-gain target at b}}

test core-running-1 {span and band take the oscillation's frequency where the prediction holds it} -body {
    set predictions [predicted 1e-3 a 2.70e9 2.20e9]
    dict set predictions corner a code 0 oscillation 2.65e9
    list [::margintune::core::running [dict get $predictions corner a code 0]] [::margintune::core::running [dict get $predictions corner a code 31]] \
        [format %.3f [::margintune::core::least_span $target_spec $predictions]]
} -result {2.65e9 2.20e9 18.367}

test core-targets-garbled {predictions without a code end fail} -body {
    failure {::margintune::core::targets $target_spec [dict create current 1e-3 corner {a {code {0 {frequency 2.7e9}}}}]}
} -match glob -result "*key \"31\" not known*"

# the same limits through the sizing: the budget and the upper band edge at the
# design's own figures, just past and just inside
proc sized_variant {name from to} {
    set text [::margintune::util::read_file $::spec_path]
    set path [file join $::test_build core_$name.yaml]
    ::margintune::util::write_file $path [string map [list $from $to] $text]
    return [::margintune::spec::read $path]
}

# The DAC's step is the current budget over its codes, and the calibrated
# currents, the swing and so the design current follow it, so the plan's
# cases stand 1 % past and 5 % inside; core-targets-4 holds the edge itself.
test core-size-current {the current budget stops the plan past the design's current and not inside} -body {
    set spec [prepared]
    set both [expr {2.0 * [dict get [::margintune::core::plan $spec $out] current]}]
    set past [sized_variant current_past "core_current_max: 6m" [format "core_current_max: %.6fm" [expr {0.99e3 * $both}]]]
    set inside [sized_variant current_inside "core_current_max: 6m" [format "core_current_max: %.6fm" [expr {1.05e3 * $both}]]]
    set tiny [sized_variant current_tiny "core_current_max: 6m" "core_current_max: 0.1m"]
    list [failure {::margintune::core::plan $past $out}] [string is double [dict get [::margintune::core::plan $inside $out] current]] \
        [failure {::margintune::core::plan $tiny $out}]
} -match glob -result {{*plan: the specification cannot be met: *core_current_past.yaml line 4: key 'core_current_max': no DAC code up to * mA reaches the loop-gain target at ss_hot*} 1 {*line 4: key 'core_current_max': * over 0.100 mA*}}

test core-size-band {the band's upper edge stops the plan just past the least code-0 frequency and not just inside} -body {
    set spec [prepared]
    ::margintune::core::plan $spec $out
    set predictions [::margintune::util::read_dict [file join $out plan predictions.tcl] predictions]
    set least [tcl::mathfunc::min {*}[lmap {name point} [dict get $predictions corner] {::margintune::core::running [dict get $point code 0]}]]
    set past [sized_variant band_past {band: [2.40G, 2.4835G]} [format {band: [2.40G, %.6fG]} [expr {1.001e-9 * $least}]]]
    set inside [sized_variant band_inside {band: [2.40G, 2.4835G]} [format {band: [2.40G, %.6fG]} [expr {0.999e-9 * $least}]]]
    set written [file join $out plan predictions.tcl]
    set before [file mtime $written]
    set message [failure {::margintune::core::plan $past $out}]
    list [string match "*line 2: key 'band': code 0 at * reaches up to * GHz only, under the upper edge*" $message] \
        [expr {[file mtime $written] == $before}] [string is double [dict get [::margintune::core::plan $inside $out] current]]
} -result {1 1 1}

cleanupTests
