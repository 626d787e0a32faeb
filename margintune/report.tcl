namespace eval ::margintune::report {
    namespace import ::margintune::util::fail
}

proc ::margintune::report::si {value unit {digits 3}} {
    set prefixes {1e-15 f 1e-12 p 1e-9 n 1e-6 u 1e-3 m 1 "" 1e3 k 1e6 M 1e9 G}
    set chosen {1 ""}
    foreach {scale prefix} $prefixes {
        if {abs($value) >= $scale * 0.999} {
            set chosen [list $scale $prefix]
        }
    }
    lassign $chosen scale prefix
    return "[format %.${digits}g [expr {$value / $scale}]] $prefix$unit"
}

proc ::margintune::report::table {header rows} {
    set text "| [join $header { | }] |\n|[string repeat ---| [llength $header]]\n"
    foreach row $rows {
        append text "| [join $row { | }] |\n"
    }
    return $text
}

proc ::margintune::report::specification_table {spec} {
    lassign [dict get $spec band] low high
    set noise [dict get $spec phase_noise]
    set sequence [dict get {i_leads_q "I leads Q" q_leads_i "Q leads I"} [dict get $spec sequence]]
    set rows [list \
        [list "centre frequency" [si [dict get $spec centre_frequency] Hz 5]] \
        [list band "[si $low Hz 5] to [si $high Hz 5]"] \
        [list "coarse span, share of the centre frequency" "[format %g [dict get $spec coarse_span]] %"] \
        [list "core current budget, both cores" [si [dict get $spec core_current_max] A]] \
        [list "loop gain, least" [format %g [dict get $spec loop_gain_min]]] \
        [list "loop gain margin" "[format %g [dict get $spec loop_gain_margin]] %"] \
        [list "phase noise" "[format %g [dict get $noise dbc]] dBc/Hz at [si [dict get $noise offset] Hz] offset"] \
        [list sequence $sequence] \
        [list supply [si [dict get $spec supply] V]]]
    return [table {target value} $rows]
}

proc ::margintune::report::corner_table {spec} {
    set rows {}
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        lappend rows [list $name [dict get $corner process] [format %.2f [dict get $corner vdd]] [format %g [dict get $corner temp]] \
            [dict get $corner cap] [dict get $corner res]]
    }
    return [table {corner process supply/V "temperature/C" "MIM corner" "resistor corner"} $rows]
}

# The pending list is the project's record of what is not built, so a report
# without it would read as complete. It is read from the tool's own root.
proc ::margintune::report::pending {root} {
    set path [file join $root signoff pending]
    if {![file isfile $path] || ![file readable $path]} {
        fail "report: the pending list $path cannot be read, and the report states from it what is not built yet"
    }
    set rows {}
    set number 0
    foreach line [split [::margintune::util::read_file $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S.*?)\s*$} $line -> item reason]} {
            fail "report: $path line $number names an item without a reason"
        }
        lappend rows [list $item $reason]
    }
    return $rows
}

# Loop gain of every corner four ways at the code of the sizing's worse end:
# the sizing's form at its tank and at the bench's tank, the prediction in the
# benches' form and the bench's reading.
proc ::margintune::report::reconciliation {spec design predictions measured} {
    set codes $::margintune::core::codes
    set rows {}
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        set point [dict get $predictions corner $name]
        if {[dict exists $design plan tank]} {
            set built [dict get $design plan tank]
            set rps [lindex [::margintune::core::code_gains $spec $design $built $name $point [dict get $design fixed]] 2]
            set tank [dict create rp_high [lindex $rps 0] rp_low [lindex $rps end]]
            dict set tank rp [expr {min([lindex $rps 0], [lindex $rps end])}]
        } else {
            set tank [::margintune::core::worst_rp [dict get $design spiral] [dict get $design plan] $corner]
        }

        # the high end of the coarse range is code 0, the low end the top code
        set code [lindex $codes end]
        if {[dict get $tank rp_high] < [dict get $tank rp_low]} {
            set code [lindex $codes 0]
        }
        set sizing_rp [dict get $tank rp]
        set bench_rp [dict get $point code $code rp]
        lappend rows [dict create corner $name code $code sizing_rp $sizing_rp bench_rp $bench_rp \
            sizing [::margintune::core::sizing_loop_gain $point $sizing_rp] \
            method [::margintune::core::sizing_loop_gain $point $bench_rp] \
            predicted [dict get $point code $code loop_gain] \
            measured [dict get $measured $name ac$code loop_gain]]
    }
    return $rows
}

proc ::margintune::report::write {spec out} {
    set pending [pending $::margintune::root]
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set invariants_path [file join $out check invariants.tcl]
    if {![file readable $invariants_path]} {
        fail "report: $invariants_path is missing, run 'margintune check' first"
    }
    set invariants [dict get [::margintune::util::read_dict $invariants_path invariants] rows]
    set measured [::margintune::util::read_dict [file join $out check measured.tcl] measured]
    set spiral_result [::margintune::spiral::load $out]
    set starts [::margintune::util::read_dict [file join $out quad starts.tcl] starts]
    set quadrature [dict create starts [dict get $starts rows] decays [dict get $starts decays] \
        prediction [::margintune::util::read_dict [file join $out quad prediction.tcl] "quadrature prediction"] \
        montecarlo_missing [::margintune::steps::stale $spec $out montecarlo]]
    if {[dict get $quadrature montecarlo_missing] eq ""} {
        dict set quadrature montecarlo [::margintune::util::read_dict [file join $out montecarlo montecarlo.tcl] "Monte Carlo"]
    }
    set text [body $spec $design $predictions $invariants $measured $spiral_result $quadrature $pending]
    set varactor [varactor_section $spec [::margintune::varactor::load $out] \
        [::margintune::util::read_dict [file join $out check varactor.tcl] "varactor check"]]
    set index [string first "## Not built yet" $text]
    if {$index < 0} {
        fail "report: the report has no section 'Not built yet' to put the varactor before"
    }
    set tank [tank_section $spec $design $predictions \
        [::margintune::util::read_dict [file join $out tune figures.tcl] "tune figures"] \
        [::margintune::util::read_dict [file join $out tune frequencies.tcl] "tune frequencies"]]
    set text "[string range $text 0 [expr {$index - 1}]]$varactor$tank[string range $text $index end]"
    set path [file join $out report report.md]
    ::margintune::util::write_file $path $text
    return $path
}

proc ::margintune::report::body {spec design predictions invariants measured spiral_result quadrature pending} {
    set sizes [dict get $design sizes]
    set plan [dict get $design plan]
    set fixed [dict get $design fixed]
    set spiral [dict get $design spiral]
    set geometry [dict get $spiral geometry]
    set choice [dict get $design choice]
    set text "<!-- generated by margintune report from [file tail [dict get $spec file]], do not edit -->\n"
    append text "# Core sizing report\n\n"
    append text "This report is written by `margintune report` from the outputs of the gmid, spiral, size and check steps of one run. Every figure below is that run's.\n\n"

    # sizes
    append text "## Device sizes\n\n"
    set rows {}
    foreach {device role} {pmos "pMOS cross-coupled pair, each" nmos "nMOS cross-coupled pair, each" coupling "coupling device, each" tailcap "MOS tail capacitor"} {
        set entry [dict get $sizes $device]
        lappend rows [list $role [format %.2f [expr {[dict get $entry w] * 1e6}]] [format %.2f [expr {[dict get $entry l] * 1e6}]] [dict get $entry ng] \
            [format %.2f [expr {[dict get $entry w] / [dict get $entry ng] * 1e6}]]]
    }
    append text [table {device W/um L/um fingers "finger W/um"} $rows] \n
    append text [format "The design current is %s per core, %s for both cores. The loop-gain target of %.2f is the specification's least loop gain with its margin.\n\n" \
        [si [dict get $design current] A] [si [expr {2 * [dict get $design current]}] A] [dict get $design target]]

    # specification
    append text "## Specification\n\n"
    append text "These are the specification's targets for the whole QVCO. The core sizing works from the centre frequency, the coarse span and the loop gain, and the two-core check from the sequence. The band, the current budget and the phase noise are judged by the QVCO benches, which are not built yet. Each corner below sets its own supply.\n\n"
    append text [specification_table $spec] \n
    append text "## Corners\n\n"
    append text "Every corner of the specification's list, in its order. The process names the MOS model corner, and the MIM and resistor columns name the kit's capacitor and resistor corners.\n\n"
    append text [corner_table $spec] \n

    # method
    append text "## Method\n\n"
    append text "The sizing follows the gm/ID design methodology of Systematic Design of Analog CMOS Circuits (Jespers and Murmann, Cambridge University Press 2017). Its tables are operating-point sweeps of the kit's PSP models [join [dict keys $::margintune::gmid::models] { and }] at every corner of the list, over length, VGS, VDS and VSB, and give current density, gm/ID, gds/ID, gmb/ID and capacitance per width.\n\n"
    append text "The pair lengths and the split of the headroom between the pMOS and the nMOS pair are chosen at ss, -40 C and the corner's supply, with the DAC's triode floor of [format %.2f [::margintune::tank::budget dac_triode]] V and [format %.2f [::margintune::tank::budget headroom_margin]] V of margin taken off the supply, for the highest negative conductance per farad of the pairs' own capacitance. The coupling device's gate sits at the coupling bias. Its least width gives gm_n/gds_c = $::margintune::core::coupling_ratio at that bias, its length is the one with the least gate capacitance, and its width is at least [::margintune::tank::budget coupling_width] times the switch's. The widths follow from the current densities at that bias, and the current from the loop-gain target at the worse slow point, with the nMOS switch's transconductance degenerated by the coupling device as gm_eff = gm_n / (1 + (gm_n + gmb_n) / gds_c) (A Low Phase Noise Wide Tuning Range CMOS Quadrature VCO using Cascade Topology, section II, for the tank condition -gm = 4/Rp).\n\n"
    append text [format "Chosen at the headroom-limited bias: pMOS L %.2f um at VSG %.3f V, nMOS L %.2f um at VGS %.3f V, G/C %.1f mS/pF from the tables.\n\n" \
        [expr {[dict get $choice lp] * 1e6}] [dict get $choice vsg] [expr {[dict get $choice ln] * 1e6}] [dict get $choice vgs] [expr {[dict get $choice g_over_c] * 1e-9}]]

    # tank equations
    append text "## Tank equations\n\n"
    append text "```\nf  = 1 / (2 pi sqrt(L C / 2))\nRp = Rp_spiral || 2 Q_bank / (w C_bank) || 2 Q_varactor / (w C_varactor)\n```\n\n"
    append text "L is the spiral's differential inductance and C the whole capacitance on each output, so each output resonates L/2 against C, and w = 2 pi f. Each loss term is the differential parallel resistance of a capacitance on each output with its quality factor. C_bank is the bank's capacitance at the code, C_varactor the varactor's at VDD/2.\n\n"
    append text [format "The bank and varactor are not built yet, so Q_bank = %s and Q_varactor = %s are budget figures. The sizing takes Rp_spiral as the lower of the spiral model's Rp and Q_spiral w L with the plan's budget Q_spiral = %s. The benches take the model's Rp and hold the bank and varactor as ideal capacitors.\n\n" \
        [::margintune::tank::budget bank_q] [::margintune::tank::budget varactor_q] [::margintune::tank::budget spiral_q]]

    # gate bias decision
    set cold [dict get $design points ss_cold]
    set bench_gc ""
    if {[dict exists $measured ss_cold ac15 g_over_c]} {
        set bench_gc [format "%.1f" [expr {[dict get $measured ss_cold ac15 g_over_c] * 1e-9}]]
    }
    append text "## nMOS gate bias\n\n"
    append text [format "The plan's rule couples the nMOS gates through cap_cmim with a level shift only if G/C at ss, -40 C stays under 10 mS/pF. The tables give %.1f mS/pF there and the core AC bench at ss_cold, code 15, reads %s mS/pF, so the nMOS gates stay DC cross-coupled. The DAC keeps %.3f V at ss_cold, inside the triode region that the plan allows there, and %.3f V at ss_hot against its %.2f V allowance.\n\n" \
        [expr {[dict get $cold g_over_c] * 1e-9}] $bench_gc [dict get $cold dac_margin] [dict get $design points ss_hot dac_margin] [::margintune::tank::budget dac_allowance]]

    # slow points
    append text "## Slow points\n\n"
    set rows {}
    dict for {name point} [dict get $design points] {
        lappend rows [list $name [format %.3f [dict get $point vtail]] [format %.3f [dict get $point dac_margin]] [format %.3f [dict get $point vs]] \
            [format %.2f [dict get $point ratio]] [format %.1f [expr {[dict get $point g_over_c] * 1e-9}]] [format %.0f [dict get $point rp]] [format %.2f [dict get $point loop_gain]]]
    }
    append text [table {corner "V(TAIL)/V" "DAC margin/V" "VDS coupling/V" "gm_n/gds_c" "G/C mS/pF" "worst Rp/ohm" "loop gain"} $rows] \n
    append text "Worst Rp is the lower of the sizing's Rp at the two ends of the coarse range, from the tank equations.\n\n"

    # capacitance budget
    append text "## Capacitance budget on each output\n\n"
    append text [format "The tank inductance is %s (differential). The coarse range runs from %s to %s, which needs %s on each output at the top code and %s at the bottom code.\n\n" \
        [si [dict get $spiral inductance] H] [si [dict get $plan low] Hz 4] [si [dict get $plan high] Hz 4] [si [dict get $plan total_high] F] [si [dict get $plan total_low] F]]
    set rows {}
    foreach {key label source} {devices "pairs of this core at tt" tables coupling_gate "coupling gates of the other core through their MIM, at tt" tables spiral "spiral pi model" "spiral model" wiring "wiring" "budget" fill "fixed MIM fill" "what is left"} {
        lappend rows [list $label [format %.0f [expr {[dict get $fixed $key] * 1e15}]] $source]
    }
    if {[dict exists $plan tank]} {
        set built [dict get $plan tank]
        lappend rows [list "bank at code 0" [format %.0f [expr {[dict get $built bank tt 0 c] * 1e15}]] "bank step at tt"]
        lappend rows [list "varactor at VDD/2" [format %.0f [expr {[dict get $built varactor tt c] * 1e15}]] "varactor step at tt"]
        lappend rows [list "bank range, all codes" [format %.0f [expr {([dict get $built bank tt 31 c] - [dict get $built bank tt 0 c]) * 1e15}]] "bank step at tt"]
    } else {
        lappend rows [list "bank at code 0" [format %.0f [expr {[dict get $plan bank_off] * 1e15}]] "plan budget"]
        lappend rows [list "varactor at VDD/2" [format %.0f [expr {[dict get $plan varactor] * 1e15}]] "plan budget"]
        lappend rows [list "bank range, all codes" [format %.0f [expr {[dict get $plan bank_on] * 1e15}]] "plan budget with the MIM spread"]
    }
    append text [table {part fF source} $rows] \n
    append text [format "The pairs may take at most half of the top-code capacitance, %.0f fF. The inductance is held within the plan's 3 nH to 4 nH. The bank and the varactor are sized on the plan's budget, and the size step closes the core again on their figures, with a fixed MIM fill for what the devices and the built tank leave at tt. The wiring of the bank cell is not counted yet.\n\n" [expr {[dict get $plan device_limit] * 1e15}]]

    # spiral
    append text "## Spiral\n\n"
    append text [format "Octagonal symmetric spiral, TopMetal2 windings shunted by TopMetal1: width %.1f um, spacing %.1f um, inner diameter %.1f um, %d turns.\n\n" \
        [expr {[dict get $geometry w] * 1e6}] [expr {[dict get $geometry s] * 1e6}] [expr {[dict get $geometry d] * 1e6}] [dict get $geometry nr_r]]
    append text "Inductance is the current-sheet expression of Simple Accurate Expressions for Planar Spiral Inductances (Mohan, Hershenson, Boyd and Lee, IEEE JSSC 1999). The series resistance uses the process file's sheet resistance of both top metals with the skin effect, the res corner's sheet resistance and the metals' temperature coefficients. The shunt branch is the pi model of On-Chip Spiral Inductors with Patterned Ground Shields (Yue and Wong, IEEE JSSC 1998). The method note doc/spiral.rst gives the formulas.\n\n"
    set rows {}
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        set model [::margintune::spiral::model $geometry $corner [dict get $spec centre_frequency]]
        lappend rows [list $name [format %.3f [expr {[dict get $model L] * 1e9}]] [format %.2f [dict get $model Rs]] [format %.1f [dict get $model Q]] [format %.0f [dict get $model Rp]]]
    }
    append text [table {corner L/nH Rs/ohm Q Rp/ohm} $rows] \n
    append text "The figures are at the centre frequency.\n\n"

    # headroom at every corner
    append text "## Operating point at every corner\n\n"
    set rows {}
    dict for {name point} [dict get $predictions corner] {
        set bench [dict get $measured $name tb_core_op]
        lappend rows [list $name [format %.3f [dict get $point vtail]] [format %.3f [dict get $bench v_tail]] \
            [format %.3f [dict get $bench dac_headroom]] [format %.3f [dict get $bench dac_margin]] [format %.3f [dict get $point vs]] [format %.1f [expr {[dict get $point g_over_c] * 1e-9}]]]
    }
    append text "The DAC allowance is [::margintune::tank::budget dac_allowance] V in saturation, and its triode floor of [::margintune::tank::budget dac_triode] V at ss, -40 C. The margin is the headroom less the corner's allowance.\n\n"
    append text [table {corner "V(TAIL) predicted/V" "V(TAIL) ngspice/V" "DAC headroom/V" "margin to allowance/V" "VDS coupling/V" "G/C predicted mS/pF"} $rows] \n

    # coupling and quadrature
    append text "## Coupling and quadrature\n\n"
    append text [format "The coupling gates are driven from the other core through MIM capacitors of %s times their gate capacitance and biased at %.2f times the supply, each by a divider of its own whose Thevenin resistance is %s. Each coupling device is %.1f um by %.2f um, %.2f times the nMOS switch's width, and loads the other core's outputs with %.0f fF through its MIM at tt. The ratio rule gm_n/gds_c of at most 0.3 sets the least width, and the width is at least %.1f times the switch's, for the coupling that holds two cores in quadrature. doc/design_review.rst gives the runs behind both choices.\n\n" \
        [::margintune::tank::budget coupling_ratio] [::margintune::tank::budget coupling_bias] [si [::margintune::tank::budget coupling_resistor] ohm] \
        [expr {[dict get $sizes coupling w] * 1e6}] [expr {[dict get $sizes coupling l] * 1e6}] \
        [expr {[dict get $sizes coupling w] / [dict get $sizes nmos w]}] [expr {[dict get $fixed coupling_gate] * 1e15}] [::margintune::tank::budget coupling_width]]
    append text [quadrature_text $spec $quadrature]
    set starts [dict get $quadrature starts]
    set misses [::margintune::quadrature::misses $starts]
    append text [format "%d of %d starts do not settle in the stated sequence." [dict size $misses] [llength $starts]]
    if {[lsearch -index 0 -glob $pending *:quadrature:*] >= 0} {
        append text " The open quadrature items are listed under Not built yet."
    }
    append text \n\n

    # invariants
    set misses 0
    foreach row $invariants {
        if {![dict get $row pass]} {
            incr misses
        }
    }
    append text "## Predicted against ngspice\n\n"
    append text "The core benches run on the schematic netlist with an ideal tail current source at the design current, a bench tank of the spiral model and ideal capacitors for the bank, varactor, fill, wiring and the other core's coupling gates. Core current is read with TAIL held at its predicted voltage. Loop gain is the negative conductance of the devices over the passive tank's conductance at the frequency where the admittance is real, with the passive reference from the same bench at zero tail current.\n\n"
    append text [format "%d of %d comparisons miss their limit.\n\n" $misses [llength $invariants]]
    append text [::margintune::core::invariant_table $invariants] \n

    # loop gain in sizing and benches
    set rows [reconciliation $spec $design $predictions $measured]
    append text "## Loop gain in sizing and in the benches\n\n"
    append text "With G = (gm_n_eff + gm_p) / 2 and G_ds = (gds_n_eff + gds_p) / 2 of a corner's operating point, the sizing reads the loop gain as G / (1/Rp + G_ds) and the benches as (G - G_ds) Rp. The sizing's Rp is the tank of the tank equations with the spiral at the budget Q, at the worse end of the coarse range. The bench's Rp is the spiral model's alone at the code's frequency, since the bench holds the bank and varactor as ideal capacitors. Each corner is taken at the code of the sizing's worse end.\n\n"
    set table_rows {}
    set ratios {}
    set forms {}
    set errors {}
    foreach row $rows {
        dict with row {}
        lappend table_rows [list $corner $code [format %.0f $sizing_rp] [format %.2f $sizing] [format %.0f $bench_rp] \
            [format %.2f $method] [format %.2f $predicted] [format %.2f $measured]]
        lappend ratios [expr {$bench_rp / $sizing_rp}]
        lappend forms [expr {100.0 * $method / $predicted}]
        lappend errors [expr {100.0 * abs($predicted - $measured) / $measured}]
    }
    append text [table {corner code "sizing Rp/ohm" "sizing loop gain" "bench Rp/ohm" "sizing form at bench Rp" "predicted, bench form" ngspice} $table_rows] \n
    append text [format "The bench's Rp is %.1f to %.1f times the sizing's. At the bench's Rp the sizing form reads %.0f %% to %.0f %% of the benches' form, because it counts the pairs' output conductance into Rp. The prediction in the benches' form reads within %.1f %% of ngspice, so the device figures hold, and the gap between the sizing's loop gain and the benches' is the tank's Rp and the form of the loop gain.\n\n" \
        [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios] [tcl::mathfunc::min {*}$forms] [tcl::mathfunc::max {*}$forms] [tcl::mathfunc::max {*}$errors]]

    # the coupling network's loss
    append text "The sizing leaves the coupling network's loss out of the tank's Rp. Each output drives one coupling gate of the other core through its MIM, and the gate node holds the bias divider's Thevenin resistance at the corner's rppd sheet and the delayed share behind its lag resistor. The table gives the sizing's loop gain at the slow points at the design current and with each of them counted, at 2.45 GHz (coupling bias study, Cost).\n\n"
    set rows {}
    dict for {name point} [dict get $design points] {
        set corner [::margintune::spec::corner $spec $name]
        set rp [dict get $point rp]
        set bias [::margintune::core::bias_loss $spec $corner $point 2.45e9]
        set factor [::margintune::tank::resistor_factor [dict get $spec kit] [dict get $corner res] rppd]
        set both [::margintune::core::coupling_loss $point 2.45e9 $factor]
        lappend rows [list $name [format %.0f $rp] [format %.2f [dict get $point loop_gain]] [format %.0f $bias] \
            [format %.2f [::margintune::core::sizing_loop_gain $point [::margintune::tank::parallel $rp $bias]]] [format %.0f $both] \
            [format %.2f [::margintune::core::sizing_loop_gain $point [::margintune::tank::parallel $rp $both]]]]
    }
    append text [table {corner "sizing Rp/ohm" "loop gain" "bias loss/ohm" "loop gain with it" "bias and delay loss/ohm" "loop gain with both"} $rows] \n

    # not built yet
    append text "## Not built yet\n\n"
    append text "The project's pending list names every part, bench and step that is not built yet. Items under qvco are sign-off items that fail while they are open, and items under margintune are parts of the specification that the tool does not cover yet.\n\n"
    if {[llength $pending]} {
        append text [format "The list holds %d items. Their reasons are the list's own text, not this run's figures.\n\n" [llength $pending]]
        append text [table {item reason} [lmap row $pending {lmap cell $row {string map {| \\|} $cell}}]]
    } else {
        append text "The list holds no item.\n"
    }
    return $text
}

proc ::margintune::report::quadrature_text {spec quadrature} {
    set text "Two cores with ideal tail sources at each corner's calibrated current, the spiral model and ideal bench capacitors for the bank, varactor, fill and wiring, coupled through the network of kit parts (cap_cmim coupling capacitors, an rppd divider for each coupling gate, rppd delay resistors), start from decaying current kicks in the stated sequence, in the reverse one and in phase (neutral) at every corner of the list and at codes [join $::margintune::quadrature::codes {, }]. Each runs $::margintune::quadrature::settle_cycles cycles of the predicted frequency and one window more. The phase is the fundamental's by a DFT over the whole periods of successive [format %.0f [expr {$::margintune::quadrature::window * 1e9}]] ns windows, and a run has settled at the end of the first window whose phase agrees with the window before within $::margintune::quadrature::limit degree. A start settles in the stated sequence when it has settled with a sense of +1 within $::margintune::quadrature::settle_cycles cycles. At tt, ss_hot and ff_cold the stated and the reverse start at code $::margintune::quadrature::decay_code also run for $::margintune::quadrature::decay_cycles cycles, and the slowest decay of the phase is fitted to its differences over successive [format %.0f [expr {$::margintune::quadrature::fit_window * 1e9}]] ns windows where they keep one sign above [format %g $::margintune::quadrature::fit_floor] degree at the end of the run. It must stay under [format %.0f [expr {$::margintune::quadrature::tau_limit * 1e9}]] ns.\n\n"
    append text [::margintune::quadrature::start_table [dict get $quadrature starts]] \n
    append text [::margintune::quadrature::slowest_table [dict get $quadrature starts] [dict get $quadrature decays]] \n
    append text "Every start runs in 8 ps steps with the default solver.\n\n"
    append text "The quadrature frequency offset and the phase-error sensitivity are predicted at code $::margintune::quadrature::predict_code from the I core alone, its coupling gates driven through the network by an ideal quadrature source at the core's own amplitude and common mode, swept from its free-running frequency up in steps of [format %.1f [expr {$::margintune::quadrature::drive_step * 100}]] %. The offset is where the I-to-Q phase crosses the stated sequence's, the sensitivity half the phase's fall per percent of drive frequency there. Two cores with their bench capacitors [format %.0f [expr {$::margintune::quadrature::capacitance_step * 1e15}]] fF apart either way check both, and each must agree within a factor of $::margintune::quadrature::agreement. The sensitivity is the move of the I-to-Q phase per percent of the cores' own frequency difference, I's minus Q's.\n\n"
    append text [::margintune::quadrature::prediction_table [dict get $quadrature prediction]] \n
    if {[dict get $quadrature montecarlo_missing] ne ""} {
        append text "The Monte Carlo is a step of its own, which 'margintune run' leaves out because its cost does not fit the CI budget yet. It has not run on this build: [dict get $quadrature montecarlo_missing].\n\n"
        return $text
    }
    append text "The Monte Carlo runs $::margintune::quadrature::samples samples at each of [join $::margintune::quadrature::locked {, }] with the kit's mismatch sections, code 15, ideal tails at each corner's calibrated current and fixed seeds, on the two-core bench written with one instance per finger, each core with its bank and varactor cells at VTUNE = VDD/2 and a bench capacitor for the MIM fill and the wiring. The kit draws mismatch once per instance and Magic extracts one device per finger, so this is the form that the sign-off simulates. The mismatch covers the cores, the coupling network and the bank's and varactor's devices and MIM units, not the tail DAC, which is not built yet. Each sample is a fresh stated start of $::margintune::quadrature::sample_cycles cycles, read over its last [format %.0f [expr {$::margintune::quadrature::read_window * 1e9}]] ns. The first $::margintune::quadrature::long_seeds seeds at each locked corner run again for $::margintune::quadrature::long_cycles cycles, and their readings must agree within $::margintune::quadrature::reading_tolerance degree. The pass probability is that of $::margintune::quadrature::samples samples all under $::margintune::quadrature::pass_limit degrees when the phase error is normal with the rms found. The last row takes the same seeds on the schematic with one multi-finger instance per device, which carries the whole length error of each device in one draw and so overstates the phase error. A locked corner whose worst sample is over $::margintune::quadrature::pass_limit degrees fails the step unless tests/misses lists it.\n\n"
    set summary [dict get $quadrature montecarlo summary]
    append text [::margintune::quadrature::sample_table $summary [dict get $quadrature montecarlo readings]] \n
    set solver [dict get $quadrature montecarlo solver]
    append text [format "The samples run in [format %.0f [expr {$::margintune::quadrature::sample_step * 1e12}]] ps steps with KLU. The first sample at %s run again with the default solver differs by %.4f degree and %.4f %% of frequency. The step took %d s of wall time on %d workers.\n\n" \
        [lindex $::margintune::quadrature::locked 0] [dict get $solver phase] [expr {100 * [dict get $solver frequency]}] \
        [dict get $quadrature montecarlo elapsed] [dict get $quadrature montecarlo workers]]
    return $text
}

proc ::margintune::report::varactor_section {spec design checked} {
    set sizes [dict get $design sizes]
    set text "## Varactor\n\n"
    append text "Three forms are swept per output at every corner, VTUNE from 0 V to VDD at the core's predicted common mode, in AC and in a transient at 2.45 GHz with the plan's differential swings, the capacitance read from the fundamental of the current. A form qualifies when no sample of any sweep lies above the one before. The first qualifying form in the plan's order is chosen, and the plain pMOS is swept only for reference.\n\n"
    set rows {}
    foreach name [dict keys [dict get $design qualified]] {
        set reasons [dict get $design rises $name]
        lappend rows [list $name [dict get [::margintune::varactor::form $name] label] \
            [expr {[dict get $design qualified $name] ? "yes" : "no"}] [expr {[llength $reasons] ? "[llength $reasons] rises, the first [lindex $reasons 0]" : "-"}]]
    }
    append text [table {form devices "falls at every corner" rises} $rows] \n
    append text [format "The chosen form is %s with %d fingers of %s by %s on each output, %s in all. The range must reach 1.35 times the largest step between neighbouring codes of the built bank at every corner, and the %s corner (MIM factor %.2f) takes the most fingers: its largest step is %s, so the range must reach %s there. The predicted least range there over the two swings is %s, and the cell's bench reads %s.\n\n" \
        [dict get $sizes form] [dict get $sizes ng] [si [expr {[dict get $sizes w] / [dict get $sizes ng]}] m] [si [dict get $sizes l] m] [si [dict get $sizes w] m] \
        [dict get $design governing] [dict get $design mim] [si [dict get $design step] F] [si [dict get $design need] F] \
        [si [dict get $design range] F] [si [cell_range $checked [dict get $design governing]] F]]
    set rows {}
    foreach name [dict get $spec corners] {
        set entry [dict get $design predictions $name]
        set row [list $name]
        foreach label {0 mid vdd} {
            lappend row [format %.1f [expr {1e15 * [dict get $entry $label c_tran 1.0]}]]
        }
        lappend row [format %.1f [expr {1e15 * [dict get $entry range]}]]
        foreach label {0 mid vdd} {
            lappend row [format %.0f [dict get $entry $label q_rf]]
        }
        lappend rows $row
    }
    append text "Predicted per output at 1.0 V differential swing. The range is the least over both swings. The kit's default MOS model reads Q in the hundreds, since its channel is quasi-static and it has no gate resistance, so Q is read from the same unit in the kit's RF mode.\n\n"
    append text [table {corner "C at 0/fF" "C at VDD/2/fF" "C at VDD/fF" "range/fF" "Q at 0" "Q at VDD/2" "Q at VDD"} $rows] \n
    set misses [llength [lsearch -all -index end [lmap row [dict get $checked rows] {list [dict get $row pass]}] 0]]
    append text [format "The cell's bench runs the same sweeps on the cell's netlist. Its transient at a small swing checks the predicted capacitance, and its sweeps at the plan's swings check the fall and the range. %d of %d comparisons miss.\n\n" \
        $misses [llength [dict get $checked rows]]]
    append text [::margintune::varactor::check_table [dict get $checked rows]] \n
    return $text
}

proc ::margintune::report::cell_range {checked corner} {
    foreach row [dict get $checked rows] {
        if {[dict get $row figure] eq "range" && [dict get $row corner] eq $corner} {
            return [dict get $row measured]
        }
    }
    fail "report: the varactor check has no range row at $corner"
}

# the calibrated current, the capacitance over the swing and the tank bench
proc ::margintune::report::tank_section {spec design predictions figures frequencies} {
    set text "## Tank bench\n\n"
    append text "At each corner the tail current is the one the calibration's DAC search would choose, the lowest DAC code at or above the quadrature current of [format %.3f [expr {[::margintune::tank::budget quadrature_current] * 1e3}]] mA (code [::margintune::core::floor_code $spec]) whose loop gain in the sizing form, with the spiral at the budget Q of [::margintune::tank::budget spiral_q], reaches [format %.2f [dict get $design target]] at bank codes 0 and 31 with the built tank. The coupling weakens as the current falls, and below the quadrature current the phase error of the Monte Carlo misses the specification's row at ff_cold. The devices' capacitance over the swing at that current, above their capacitance at the bias point, is read from the oscillation of one core on an ideal tank at codes 0 and 31. The plan and size steps close on it, measuring again until it moves by no more than [format %.0f [expr {$::margintune::swing::settled * 1e15}]] fF.\n\n"
    set rows {}
    foreach name [dict get $spec corners] {
        set entry [dict get $design calibrated $name]
        set swing [dict get $design swing $name]
        lappend rows [list $name [dict get $entry code] [format %.3f [expr {[dict get $entry current] * 1e3}]] [format %.2f [dict get $entry loop_gain]] \
            [format %.1f [expr {[dict get $swing 0] * 1e15}]] [format %.1f [expr {[dict get $swing 31] * 1e15}]] \
            [format %.3f [dict get $swing amplitude_0]] [format %.3f [dict get $swing amplitude_31]]]
    }
    append text [table {corner "DAC code" "current/mA" "loop gain" "added C at code 0/fF" "added C at code 31/fF" "amplitude at code 0/V" "amplitude at code 31/V"} $rows] \n
    append text "One core with its spiral model, bank and varactor cells, the fill and the other core's load as capacitors and an ideal tail source at the calibrated current runs one transient per code from the code's operating point, through VTUNE 0, VDD/2 and VDD.\n\n"
    append text [::margintune::tune::table $figures] \n
    set rows {}
    foreach name [dict get $spec corners] {
        set worst 0.0
        set where 0
        for {set code 0} {$code < 32} {incr code} {
            set predicted [dict get $predictions corner $name code $code oscillation]
            set measured [dict get $frequencies $name $code mid]
            set error [expr {100.0 * ($predicted - $measured) / $measured}]
            if {abs($error) > abs($worst)} {
                set worst $error
                set where $code
            }
        }
        lappend rows [list $name $where [format %+.2f $worst]]
    }
    append text "The size step's oscillation frequency of each code at VDD/2 against the tank bench, the worst code of each corner:\n\n"
    append text [table {corner code "error/%"} $rows] \n
    return $text
}

