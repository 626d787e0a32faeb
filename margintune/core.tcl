namespace eval ::margintune::core {
    namespace import ::margintune::util::fail

    # the coupling device keeps gm_n / gds_c at or under this (plan, Tank and core)
    variable coupling_ratio 0.3
    variable gc_budget 10e9
    variable finger_max 5e-6
    variable grid 5e-9
    variable lengths {1.3e-07 1.8e-07 2.6e-07 5e-07 1e-06}
    variable tail_capacitance 2e-12
    variable tail_length 1e-06
    variable slow_points {ss_hot ss_cold}
    variable codes {0 15 16 31}

    # label, unit and scale of each compared figure; the loop gain is a ratio
    variable figures {
        core_current   {"core current" mA 1e3}
        tank_frequency {"tank frequency" GHz 1e-9}
        loop_gain      {"loop gain" - 1}
    }
}

# gate voltage of a device whose drain sits at its gate, for a current density
proc ::margintune::core::diode {table l vsb density} {
    set low 0.05
    set high [expr {min([lindex [dict get $table vds] end], [lindex [dict get $table vgs] end])}]
    set top [dict get [::margintune::gmid::at_vgs $table $l $high $vsb $high] id_w]
    if {$density > $top} {
        fail "a density of [format %.3g $density] A/m needs more than $high V at L [format %.3g $l] in [file tail [dict get $table path]]"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set found [dict get [::margintune::gmid::at_vgs $table $l $middle $vsb $middle] id_w]
        if {$found < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# drain voltage of the coupling device that carries a density at a gate voltage
proc ::margintune::core::triode {table l vgs density} {
    set low [lindex [dict get $table vds] 0]
    set high [lindex [dict get $table vds] end]
    set least [dict get [::margintune::gmid::at_vgs $table $l $low 0 $vgs] id_w]
    if {$density < $least} {
        fail "the coupling device runs under [format %.3g $low] V of drain voltage at L [format %.3g $l], below the table, in [file tail [dict get $table path]]"
    }
    set most [dict get [::margintune::gmid::at_vgs $table $l $high 0 $vgs] id_w]
    if {$density > $most} {
        fail "the coupling device cannot carry [format %.3g $density] A/m at a gate of [format %.3f $vgs] V in [file tail [dict get $table path]]"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set found [dict get [::margintune::gmid::at_vgs $table $l $middle 0 $vgs] id_w]
        if {$found < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# capacitance per width that one device puts on an output in differential mode:
# its gate and drain, with the gate-drain part doubled by the antiphase swing
proc ::margintune::core::node_capacitance {point} {
    return [expr {[dict get $point cgg_w] + [dict get $point cdd_w] + 2.0 * [dict get $point cgd_w]}]
}

# DC operating point and small-signal figures of one core from the tables
proc ::margintune::core::operate {sizes tables current vdd} {
    lassign $tables ntable ptable
    set side [expr {$current / 2.0}]
    set bias [coupling_bias $vdd]
    foreach device {pmos nmos coupling} {
        foreach key {w l} {
            set $device.$key [dict get $sizes $device $key]
        }
    }

    # the delayed fingers share the coupling device's DC bias and drain
    set conducting ${coupling.w}
    set delayed_w 0.0
    if {[dict exists $sizes delayed]} {
        set delayed_w [dict get $sizes delayed w]
        set conducting [expr {$conducting + $delayed_w}]
    }

    # pMOS, bulk on its source
    set vsg [diode $ptable ${pmos.l} 0 [expr {$side / ${pmos.w}}]]

    # nMOS switch over the coupling device
    set vs 0.02
    for {set step 0} {$step < 30} {incr step} {
        set vgs [diode $ntable ${nmos.l} $vs [expr {$side / ${nmos.w}}]]
        set vout [expr {$vgs + $vs}]
        set next [triode $ntable ${coupling.l} $bias [expr {$side / $conducting}]]
        if {abs($next - $vs) < 1e-5} {
            set vs $next
            break
        }
        set vs [expr {0.5 * ($vs + $next)}]
    }
    set vgs [diode $ntable ${nmos.l} $vs [expr {$side / ${nmos.w}}]]
    set vout [expr {$vgs + $vs}]
    set vtail [expr {$vout + $vsg}]

    set p [::margintune::gmid::at_vgs $ptable ${pmos.l} $vsg 0 $vsg]
    set n [::margintune::gmid::at_vgs $ntable ${nmos.l} $vgs $vs $vgs]
    set c [::margintune::gmid::at_vgs $ntable ${coupling.l} $vs 0 $bias]

    set gm_p [expr {[dict get $p gm_id] * $side}]
    set gds_p [expr {[dict get $p gds_id] * $side}]
    set gm_n [expr {[dict get $n gm_id] * $side}]
    set gmb_n [expr {[dict get $n gmb_id] * $side}]
    set gds_n [expr {[dict get $n gds_id] * $side}]
    set gds_c [expr {[dict get $c gds_id] * $side}]
    set gm_n_eff [::margintune::tank::degenerated $gm_n $gmb_n $gds_c]
    set gds_n_eff [expr {$gds_n / (1.0 + ($gm_n + $gmb_n + $gds_n) / $gds_c)}]
    set negative [expr {($gm_n_eff + $gm_p - $gds_n_eff - $gds_p) / 2.0}]
    set node [expr {${pmos.w} * [node_capacitance $p] + ${nmos.w} * [node_capacitance $n]}]
    set coupling_gate [expr {${coupling.w} * [dict get $c cgg_w]}]
    set coupling_load [series_load $coupling_gate]
    set delayed_gate [expr {$delayed_w * [dict get $c cgg_w]}]

    return [dict create current $current vdd $vdd vtail $vtail vout $vout vs $vs vsg $vsg vgs $vgs \
        dac_margin [expr {$vdd - $vtail}] \
        gm_p $gm_p gds_p $gds_p gm_n $gm_n gmb_n $gmb_n gds_n $gds_n gds_c $gds_c \
        gm_n_eff $gm_n_eff gds_n_eff $gds_n_eff ratio [expr {$gm_n / $gds_c}] \
        negative $negative node $node g_over_c [expr {2.0 * $negative / $node}] \
        coupling_gate $coupling_gate coupling_load $coupling_load delayed_gate $delayed_gate coupling_bias $bias vdsat_p [dict get $p vdsat] vdsat_n [dict get $n vdsat]]
}

# The coupling gates are AC-coupled to the other core through MIM capacitors
# and biased from a divider of the supply, because the outputs' common mode
# near 0.5 V leaves the coupling too weak to hold the cores in quadrature.
# Below 0.58 of the supply the coupling device conducts over less of each
# cycle, which strengthens the coupling at tt and ff_cold. Near 0.48 the phase
# error at ss_hot grows again (coupling bias study, Bias).
proc ::margintune::core::coupling_bias {vdd} {
    return [expr {[::margintune::tank::budget coupling_bias] * $vdd}]
}

# the MIM capacitor for a gate, and the gate's load through it on the other core
proc ::margintune::core::coupling_capacitor {gate} {
    return [expr {[::margintune::tank::budget coupling_ratio] * $gate}]
}

proc ::margintune::core::series_load {gate} {
    set mim [coupling_capacitor $gate]
    return [expr {$mim * $gate / ($mim + $gate)}]
}

proc ::margintune::core::tables {out corner} {
    return [list [::margintune::gmid::table $out nmos $corner] [::margintune::gmid::table $out pmos $corner]]
}

# the spiral's model at a corner and frequency, from the spiral step's geometry
proc ::margintune::core::spiral_at {spiral corner frequency} {
    return [::margintune::spiral::model [dict get $spiral geometry] $corner $frequency]
}

# The spiral model leaves out current crowding between turns and eddy loss in
# the substrate, so it reads a Q near 20 where the plan budgets 10. Sizing takes
# the lower of the model's Rp and the Rp of the budget Q; benches use the model.
proc ::margintune::core::sizing_rp {model frequency} {
    set budget [expr {[::margintune::tank::budget spiral_q] * [::margintune::tank::omega $frequency] * [dict get $model L]}]
    return [expr {min([dict get $model Rp], $budget)}]
}

# The benches read the loop gain as the plan's loop-gain measurement defines it,
# with the pairs' output conductance taken off their negative conductance.
# Sizing counts that conductance into Rp instead, as the plan's tank equation
# does, which reads about a tenth lower for the same devices.
proc ::margintune::core::sizing_loop_gain {point rp} {
    set gm [expr {([dict get $point gm_n_eff] + [dict get $point gm_p]) / 2.0}]
    set gds [expr {([dict get $point gds_n_eff] + [dict get $point gds_p]) / 2.0}]
    return [expr {$gm / (1.0 / $rp + $gds)}]
}

# Differential parallel resistance that the other core's coupling gates put on
# a tank: each output drives one gate through its MIM, and the gate node holds
# the gate's capacitance, its bias divider's Thevenin resistance and the
# delayed share behind its lag resistor.
proc ::margintune::core::coupling_loss {point frequency {factor 1.0}} {
    set w [::margintune::tank::omega $frequency]
    set gate [dict get $point coupling_gate]
    set mim [coupling_capacitor $gate]
    set bias [expr {$factor * [::margintune::tank::budget coupling_resistor]}]

    # gate node admittance
    set real [expr {1.0 / $bias}]
    set imaginary [expr {$w * $gate}]
    set delayed [dict get $point delayed_gate]
    if {$delayed > 0} {
        set lag [::margintune::tank::budget delay_resistor]
        set reactance [expr {1.0 / ($w * $delayed)}]
        set magnitude [expr {$lag * $lag + $reactance * $reactance}]
        set real [expr {$real + $lag / $magnitude}]
        set imaginary [expr {$imaginary + $reactance / $magnitude}]
    }

    # through the MIM: Y = j w Cm Y_gate / (j w Cm + Y_gate)
    set series [expr {$w * $mim}]
    set numerator_real [expr {-$series * $imaginary}]
    set numerator_imaginary [expr {$series * $real}]
    set denominator_imaginary [expr {$series + $imaginary}]
    set magnitude [expr {$real * $real + $denominator_imaginary * $denominator_imaginary}]
    set conductance [expr {($numerator_real * $real + $numerator_imaginary * $denominator_imaginary) / $magnitude}]
    if {$conductance <= 0} {
        fail "the coupling network has no loss at [format %.4g $frequency] Hz"
    }
    return [expr {2.0 / $conductance}]
}

# The bias dividers' loss, their rppd at the corner's sheet resistance. The
# sizing does not count it, nor the delayed share's loss through its lag
# resistor: counted, either takes the devices over their share of the tank at
# ss_cold (coupling bias study, Cost). The report states the loop gain with
# each counted.
proc ::margintune::core::bias_loss {spec corner point frequency} {
    set factor [::margintune::tank::resistor_factor [dict get $spec kit] [dict get $corner res] rppd]
    return [coupling_loss [dict replace $point delayed_gate 0] $frequency $factor]
}

# worst differential Rp of the tank over the two code ends, with the budget parts
proc ::margintune::core::worst_rp {spiral plan corner} {
    set worst Inf
    foreach end {high low} {
        set frequency [dict get $plan $end]
        set model [spiral_at $spiral $corner $frequency]
        set rp [::margintune::tank::rp [sizing_rp $model $frequency] $plan $end]
        dict set result rp_$end $rp
        set worst [expr {min($worst, $rp)}]
    }
    dict set result rp $worst
    return $result
}

proc ::margintune::core::fingers {width} {
    variable finger_max
    variable grid
    set count [expr {int(ceil($width / $finger_max))}]
    if {$count % 2} {
        incr count
    }
    set count [expr {max(2, $count)}]
    set finger [expr {round($width / $count / $grid) * $grid}]
    return [list [expr {$finger * $count}] $count]
}

# pair lengths and bias split at the headroom-limited point: the highest G/C
proc ::margintune::core::choose_lengths {ntable ptable available vs} {
    variable lengths
    set best ""
    for {set vsg 0.40} {$vsg <= $available - 0.35} {set vsg [expr {$vsg + 0.01}]} {
        set vgs [expr {$available - $vs - $vsg}]
        foreach lp $lengths {
            if {[catch {::margintune::gmid::at_vgs $ptable $lp $vsg 0 $vsg} p]} {
                continue
            }
            foreach ln $lengths {
                if {[catch {::margintune::gmid::at_vgs $ntable $ln $vgs $vs $vgs} n]} {
                    continue
                }
                if {[dict get $p id_w] <= 0 || [dict get $n id_w] <= 0} {
                    continue
                }

                # capacitance per ampere of each side, both sides carry the same current
                set cp [expr {[node_capacitance $p] / [dict get $p id_w]}]
                set cn [expr {[node_capacitance $n] / [dict get $n id_w]}]
                set factor [expr {1.0 / (1.0 + 0.3 * (1.0 + [dict get $n gmb_id] / [dict get $n gm_id]))}]
                set conductance [expr {[dict get $n gm_id] * $factor + [dict get $p gm_id] - [dict get $n gds_id] * $factor - [dict get $p gds_id]}]
                set gc [expr {$conductance / ($cp + $cn)}]
                if {$best eq "" || $gc > [dict get $best g_over_c]} {
                    set best [dict create lp $lp ln $ln vsg $vsg vgs $vgs g_over_c $gc conductance_per_amp $conductance \
                        density_p [dict get $p id_w] density_n [dict get $n id_w] gm_id_n [dict get $n gm_id]]
                }
            }
        }
    }
    if {$best eq ""} {
        fail "no pair length fits [format %.3f $available] V of headroom in the gm/ID tables"
    }
    return $best
}

# coupling device: drain voltage for the ratio, then the length with least gate
proc ::margintune::core::choose_coupling {ntable bias gm_id_n side} {
    variable lengths
    variable coupling_ratio
    set best ""
    foreach lc $lengths {
        set drains [dict get $ntable vds]
        set low [lindex $drains 0]
        set high 0.1
        if {[catch {::margintune::gmid::at_vgs $ntable $lc $low 0 $bias} point]} {
            continue
        }

        # gds/ID falls as the drain voltage rises; find where gm_n/gds_c reaches the ratio
        set need [expr {$gm_id_n / $coupling_ratio}]
        if {[dict get $point gds_id] < $need} {
            continue
        }
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            set point [::margintune::gmid::at_vgs $ntable $lc $middle 0 $bias]
            if {[dict get $point gds_id] >= $need} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set point [::margintune::gmid::at_vgs $ntable $lc $low 0 $bias]
        set width [expr {$side / [dict get $point id_w]}]
        set gate [expr {$width * [dict get $point cgg_w]}]
        if {$best eq "" || $gate < [dict get $best gate]} {
            set best [dict create l $lc w $width vds $low gate $gate]
        }
    }
    if {$best eq ""} {
        fail "no coupling length reaches gm_n/gds_c of $coupling_ratio at a gate of [format %.3f $bias] V"
    }
    return $best
}

# The ratio rule gives the least coupling width. Two cores held by devices of
# that width alone settle near 30 to 70 degrees at the top codes, so the width
# is at least a set multiple of the nMOS switch's, which sets the coupling
# factor (two-core bench in the sizing report).
proc ::margintune::core::coupling_width {coupling current side density_n} {
    set by_ratio [expr {[dict get $coupling w] * $current / 2e-3}]
    set by_factor [expr {[::margintune::tank::budget coupling_width] * $side / $density_n}]
    return [expr {max($by_ratio, $by_factor)}]
}

proc ::margintune::core::rounded {sizes} {
    foreach device {pmos nmos coupling tailcap} {
        lassign [fingers [dict get $sizes $device w]] width count
        dict set sizes $device w $width
        dict set sizes $device ng $count
    }
    return [delayed $sizes]
}

# The delayed share of the coupling: fingers of the coupling device's size
# beside it, their gate reached through a resistor in the coupling network, so
# that their current lags and favours the stated sequence.
proc ::margintune::core::delayed {sizes} {
    set coupling [dict get $sizes coupling]
    set count [expr {2 * max(1, int(round([::margintune::tank::budget delayed_share] * [dict get $coupling ng] / 2.0)))}]
    set finger [expr {[dict get $coupling w] / [dict get $coupling ng]}]
    dict set sizes delayed [dict create w [expr {$finger * $count}] l [dict get $coupling l] ng $count]
    return $sizes
}

proc ::margintune::core::design {spec out spiral {widen 1.0}} {
    variable slow_points
    variable gc_budget
    set target [expr {[dict get $spec loop_gain_min] * (1.0 + [dict get $spec loop_gain_margin] / 100.0)}]
    set inductance [dict get $spiral inductance]
    set plan [::margintune::tank::plan $spec $inductance $widen]
    foreach name $slow_points {
        if {$name ni [dict get $spec corners]} {
            fail "the sizing needs corner '$name' in the specification's list"
        }
    }

    # headroom-limited bias at ss, -40 C
    set cold [::margintune::spec::corner $spec ss_cold]
    lassign [tables $out $cold] ntable ptable
    set available [expr {[dict get $cold vdd] - [::margintune::tank::budget dac_triode] - [::margintune::tank::budget headroom_margin]}]
    set vs 0.015
    for {set pass 0} {$pass < 3} {incr pass} {
        set choice [choose_lengths $ntable $ptable $available $vs]
        set coupling [choose_coupling $ntable [coupling_bias [dict get $cold vdd]] [dict get $choice gm_id_n] 1e-3]
        set vs [dict get $coupling vds]
    }

    # current for the loop gain at the cold point, widths from the densities
    set rp_cold [dict get [worst_rp $spiral $plan $cold] rp]
    set current [expr {4.0 * $target / ($rp_cold * [dict get $choice conductance_per_amp])}]
    set scale 1.0
    for {set pass 0} {$pass < 12} {incr pass} {
        set side [expr {$current / 2.0}]
        set sizes [dict create \
            pmos [dict create w [expr {$side / [dict get $choice density_p]}] l [dict get $choice lp]] \
            nmos [dict create w [expr {$side / [dict get $choice density_n]}] l [dict get $choice ln]] \
            coupling [dict create w [coupling_width $coupling $current $side [dict get $choice density_n]] l [dict get $coupling l]] \
            tailcap [dict create w 1e-6 l 1e-6]]
        set sizes [rounded $sizes]

        # loop gain at both slow points with these sizes
        set worst Inf
        set points [dict create]
        foreach name $slow_points {
            set corner [::margintune::spec::corner $spec $name]
            set point [operate $sizes [tables $out $corner] $current [dict get $corner vdd]]
            set rp [dict get [worst_rp $spiral $plan $corner] rp]
            dict set point rp $rp
            dict set point loop_gain [sizing_loop_gain $point $rp]
            dict set points $name $point
            set worst [expr {min($worst, [dict get $point loop_gain])}]
        }
        if {$worst >= $target} {
            break
        }
        set current [expr {$current * min(1.5, 1.02 * $target / $worst)}]
    }
    if {$worst < $target} {
        fail "the loop gain budget does not close: [format %.2f $worst] against $target at the slow points after 12 passes"
    }

    dict set sizes tailcap [tail_capacitor $spec $out $sizes $current]
    set sizes [rounded $sizes]
    return [dict create sizes $sizes current $current choice $choice coupling $coupling plan $plan \
        target $target points $points]
}

# MOS tail capacitor from the table's gate capacitance at the tail voltage
proc ::margintune::core::tail_capacitor {spec out sizes current} {
    variable tail_capacitance
    variable tail_length
    set corner [::margintune::spec::corner $spec tt]
    lassign [tables $out $corner] ntable ptable
    set point [operate $sizes [list $ntable $ptable] $current [dict get $corner vdd]]
    set vgs [expr {min([dict get $point vtail], [lindex [dict get $ntable vgs] end])}]
    set length [expr {min($tail_length, [lindex [dict get $ntable l] end])}]
    set gate [::margintune::gmid::at_vgs $ntable $length [lindex [dict get $ntable vds] 0] 0 $vgs]
    return [dict create w [expr {$tail_capacitance / [dict get $gate cgg_w]}] l $length]
}

# budgets that must close, each a failure naming the figure
proc ::margintune::core::budgets {design} {
    variable gc_budget
    set plan [dict get $design plan]
    set problems {}
    dict for {name point} [dict get $design points] {
        if {[dict get $point g_over_c] < $gc_budget} {
            lappend problems "G/C at $name is [format %.2f [expr {[dict get $point g_over_c] * 1e-9}]] mS/pF, under 10"
        }
        if {[dict get $point node] > [dict get $plan device_limit]} {
            lappend problems "devices put [format %.0f [expr {[dict get $point node] * 1e15}]] fF on each output at $name, over the [format %.0f [expr {[dict get $plan device_limit] * 1e15}]] fF share"
        }
        if {[dict get $point ratio] > $::margintune::core::coupling_ratio * 1.05} {
            lappend problems "gm_n/gds_c at $name is [format %.2f [dict get $point ratio]], over 0.3"
        }
    }
    set hot [dict get $design points ss_hot]
    if {[dict get $hot dac_margin] < [::margintune::tank::budget dac_allowance]} {
        lappend problems "the DAC keeps [format %.3f [dict get $hot dac_margin]] V at ss_hot, under its [::margintune::tank::budget dac_allowance] V allowance"
    }
    set cold [dict get $design points ss_cold]
    if {[dict get $cold dac_margin] < [::margintune::tank::budget dac_triode] - 0.005} {
        lappend problems "the DAC keeps [format %.3f [dict get $cold dac_margin]] V at ss_cold, under its triode floor of [::margintune::tank::budget dac_triode] V"
    }
    return $problems
}

proc ::margintune::core::format_sizes {sizes} {
    set text "# generated by margintune size, do not edit\ncore \{\n"
    foreach device {pmos nmos coupling delayed tailcap} {
        set entry [dict get $sizes $device]
        append text "    $device {w [format %.6g [dict get $entry w]] l [format %.6g [dict get $entry l]] ng [dict get $entry ng]}\n"
    }
    append text "\}\n"
    return $text
}

proc ::margintune::core::read_sizes {out} {
    set path [file join $out size sizes.tcl]
    if {![file readable $path]} {
        fail "sizes $path are missing, run 'margintune size' first"
    }
    set body [::margintune::util::read_dict $path sizes]
    if {[catch {dict get $body core} body] || [catch {dict size $body}]} {
        fail "sizes $path are garbled"
    }
    foreach device {pmos nmos coupling delayed tailcap} {
        foreach key {w l ng} {
            if {![dict exists $body $device $key] || ![string is double -strict [dict get $body $device $key]]} {
                fail "sizes $path have no $device $key"
            }
        }
    }
    return $body
}

# a spiral geometry of the spiral step's kind for another inductance
proc ::margintune::core::spiral_of {geometry tried} {
    set tt [dict create temp 27.0 res typ process tt]
    set model [::margintune::spiral::model $geometry $tt 2.45e9]
    return [dict create geometry $geometry tried $tried inductance [dict get $model L] cout [dict get $model Cout]]
}

# The delayed gates reach the other core's outputs through their lag
# resistors, which hide most of their capacitance at the centre frequency.
proc ::margintune::core::delayed_load {spec point} {
    set gate [dict get $point delayed_gate]
    set lag [expr {[::margintune::tank::omega [dict get $spec centre_frequency]] * [::margintune::tank::budget delay_resistor] * $gate}]
    return [expr {$gate / (1.0 + $lag * $lag)}]
}

# Fixed capacitance on each output at tt: the core's own devices, the other
# core's coupling gate, the spiral and the wiring budget.
proc ::margintune::core::fixed_capacitance {spec out design spiral} {
    set corner [::margintune::spec::corner $spec tt]
    set point [operate [dict get $design sizes] [tables $out $corner] [dict get $design current] [dict get $corner vdd]]
    set parts [dict create devices [dict get $point node] coupling_gate [expr {[dict get $point coupling_load] + [delayed_load $spec $point]}] \
        spiral [dict get $spiral cout] wiring [::margintune::tank::budget wiring]]
    if {[dict exists $design swing]} {
        dict set parts swing [::margintune::swing::at [dict get $design swing] tt 0]
    }
    set total 0.0
    foreach value [dict values $parts] {
        set total [expr {$total + $value}]
    }
    dict set parts total $total
    return $parts
}

# inductance that puts the highest code at the top of the range with this fixed part
proc ::margintune::core::inductance_for {spec fixed {widen 1.0}} {
    lassign [::margintune::tank::edges $spec $widen] low high
    set ratio [expr {($high / $low) ** 2 - 1.0}]
    set off [expr {[::margintune::tank::budget bank_off_fraction] * $ratio / (1.0 - [::margintune::tank::budget mim_spread])}]
    set total [expr {($fixed + [::margintune::tank::budget varactor_mid]) / (1.0 - $off)}]
    set w [::margintune::tank::omega $high]
    return [expr {2.0 / ($w * $w * $total)}]
}

# The plan's bank covers the span at its own capacitance. The devices and the
# MIM corners move the ends apart or together, so the plan's span is widened
# until the least span over the corners meets the specification's. The bank
# and the varactor are sized from this plan, and the size step closes the
# core again on their figures.
proc ::margintune::core::plan {spec out {folder plan}} {
    set widen 1.0
    set swing ""
    set rounds {}
    set swings {}
    for {set pass 0} {$pass < $::margintune::swing::passes} {incr pass} {
        for {set round 0} {$round < 6} {incr round} {
            set design [closed $spec $out $widen $swing]
            set problems [budgets $design]
            if {[llength $problems]} {
                fail "$folder: a budget does not close: [join $problems {; }]"
            }
            set design [calibrate $spec $out $design [budget_tank $spec $design]]
            set predictions [predict $spec $out [dict get $design spiral] $design]
            short_of_current $spec $design $predictions $folder
            set least [least_span $spec $predictions]
            lappend rounds [list $widen $least]
            set next [expr {$least > 0 ? $widen * 1.002 * [dict get $spec coarse_span] / $least : Inf}]
            if {$least >= [dict get $spec coarse_span] || $next * [dict get $spec coarse_span] >= 100.0} {
                break
            }
            set widen $next
        }

        # the devices' capacitance over the swing, on these sizes
        set measured [::margintune::swing::measure $spec $out $design [file join $out $folder swing $pass]]
        set moved [::margintune::swing::moved $swing $measured]
        lappend swings [list $pass [format %.4g $moved]]
        if {$moved <= $::margintune::swing::settled} {
            break
        }
        set swing $measured
    }
    if {$moved > $::margintune::swing::settled} {
        fail [format "$folder: the devices' capacitance over the swing still moves by %.1f fF after %d passes" [expr {$moved * 1e15}] [llength $swings]]
    }
    dict set design widen $rounds
    dict set design swing_passes $swings
    set problems [targets $spec $predictions]
    if {[llength $problems]} {
        fail "$folder: the specification cannot be met: [join $problems {; }]"
    }
    set path [file join $out $folder]
    ::margintune::util::write_file [file join $path sizes.tcl] [format_sizes [dict get $design sizes]]
    ::margintune::util::write_file [file join $path design.tcl] "# generated by margintune $folder\n$design\n"
    ::margintune::util::write_file [file join $path predictions.tcl] "# generated by margintune $folder\n$predictions\n"
    return $design
}

# The built tank at every corner: the bank step's capacitance and Q of each
# output at every code, and the varactor's capacitance at VDD/2 in the
# largest-swing transient with the Q of the kit's RF mode, which holds the
# gate resistance that the plain mode leaves out.
proc ::margintune::core::tank_figures {spec out} {
    set bank [::margintune::bank::read_predictions $out]
    set varactor [::margintune::varactor::load $out]
    set tank [dict create]
    foreach name [dict get $spec corners] {
        if {![dict exists $bank corner $name] || ![dict exists $varactor predictions $name mid]} {
            fail "size: the bank or the varactor has no figures at $name"
        }
        dict for {code entry} [dict get $bank corner $name] {
            dict set tank bank $name $code [dict create c [dict get $entry c] q [dict get $entry q]]
        }
        set mid [dict get $varactor predictions $name mid]
        set swing [lindex [lsort -real [dict keys [dict get $mid c_tran]]] end]
        dict set tank varactor $name [dict create c [dict get $mid c_tran $swing] q [dict get $mid q_rf]]
    }
    return $tank
}

# sizes for a current at the plan's densities and coupling
proc ::margintune::core::sized {choice coupling current} {
    set side [expr {$current / 2.0}]
    return [rounded [dict create \
        pmos [dict create w [expr {$side / [dict get $choice density_p]}] l [dict get $choice lp]] \
        nmos [dict create w [expr {$side / [dict get $choice density_n]}] l [dict get $choice ln]] \
        coupling [dict create w [coupling_width $coupling $current $side [dict get $choice density_n]] l [dict get $coupling l]] \
        tailcap [dict create w 1e-6 l 1e-6]]]
}

# Fill on each output at tt that puts code 0 at the plan's top frequency with
# the built bank and varactor. With no room left for it, as in the plan, the
# fill is none and the targets judge the band and span that remain. The bank
# cell's own wiring is not counted.
proc ::margintune::core::tank_fill {spec out design tank} {
    set fixed [fixed_capacitance $spec $out $design [dict get $design spiral]]
    set fill [expr {[dict get $design plan total_high] - [dict get $tank bank tt 0 c] - [dict get $tank varactor tt c] - [dict get $fixed total]}]
    dict set fixed fill [expr {max(0.0, $fill)}]
    return $fixed
}

# loop gain and Rp of a point at every code with the built tank, and the least
proc ::margintune::core::code_gains {spec design tank name point fixed} {
    set corner [::margintune::spec::corner $spec $name]
    set mim [::margintune::tank::mim_factor [dict get $spec kit] [dict get $corner cap]]
    set inductance [dict get $design spiral inductance]
    set load [expr {[dict get $fixed coupling_gate] + [dict get $fixed wiring]}]
    set varactor [dict get $tank varactor $name]
    set least ""
    set gains {}
    set rps {}
    foreach code [lsort -integer [dict keys [dict get $tank bank $name]]] {
        set bank [dict get $tank bank $name $code]
        set frequency 2.45e9
        for {set pass 0} {$pass < 3} {incr pass} {
            set model [spiral_at [dict get $design spiral] $corner $frequency]
            set total [expr {$mim * [dict get $fixed fill] + $load + [dict get $bank c] + [dict get $varactor c] + [dict get $point node] + [dict get $model Cout]}]
            set frequency [::margintune::tank::frequency [dict get $model L] $total]
        }
        set rp [::margintune::tank::parallel [sizing_rp $model $frequency] \
            [::margintune::tank::loss [dict get $bank c] [dict get $bank q] $frequency] \
            [::margintune::tank::loss [dict get $varactor c] [dict get $varactor q] $frequency]]
        set gain [sizing_loop_gain $point $rp]
        lappend gains $gain
        lappend rps $rp
        if {$least eq "" || $gain < [lindex $least 1]} {
            set least [list $code $gain $rp]
        }
    }
    return [list $least $gains $rps]
}

# The size step: the plan's core closed again with the built tank. The
# inductance and the spiral stay the plan's, since the bank was sized for
# them. The current is set for the loop-gain target at the slow points at
# every code, and the fill for the plan's top frequency at tt. At each corner
# the tail current that the calibration would choose, and the devices'
# capacitance over the swing at that current, give the predicted frequency
# of the oscillation.
proc ::margintune::core::size {spec out} {
    set design [::margintune::util::read_dict [file join $out plan design.tcl] design]
    set tank [tank_figures $spec $out]
    dict set design plan tank $tank
    set swings {}
    for {set pass 0} {$pass < $::margintune::swing::passes} {incr pass} {
        set design [close_current $spec $out $design $tank]
        set design [calibrate $spec $out $design $tank]
        short_of_current $spec $design [predict $spec $out [dict get $design spiral] $design {0 31}] size
        set measured [::margintune::swing::measure $spec $out $design [file join $out size swing $pass]]
        set moved [::margintune::swing::moved [dict get $design swing] $measured]
        lappend swings [list $pass [format %.4g $moved]]
        if {$moved <= $::margintune::swing::settled} {
            break
        }
        dict set design swing $measured
    }
    if {$moved > $::margintune::swing::settled} {
        fail [format "size: the devices' capacitance over the swing still moves by %.1f fF after %d passes" [expr {$moved * 1e15}] [llength $swings]]
    }
    dict set design swing_passes $swings
    set problems [budgets $design]
    if {[llength $problems]} {
        fail "size: a budget does not close: [join $problems {; }]"
    }
    set predictions [predict $spec $out [dict get $design spiral] $design [lsort -integer [dict keys [dict get $tank bank tt]]]]
    set problems [targets $spec $predictions]
    if {[llength $problems]} {
        fail "size: the specification cannot be met: [join $problems {; }]"
    }
    set folder [file join $out size]
    ::margintune::util::write_file [file join $folder sizes.tcl] [format_sizes [dict get $design sizes]]
    ::margintune::util::write_file [file join $folder design.tcl] "# generated by margintune size\n$design\n"
    ::margintune::util::write_file [file join $folder predictions.tcl] "# generated by margintune size\n$predictions\n"
    return $design
}

# current for the loop-gain target at the slow points at every code
proc ::margintune::core::close_current {spec out design tank} {
    variable slow_points
    set target [dict get $design target]
    set current [dict get $design current]
    set history {}
    for {set pass 0} {$pass < 12} {incr pass} {
        dict set design current $current
        dict set design sizes [sized [dict get $design choice] [dict get $design coupling] $current]
        set fixed [tank_fill $spec $out $design $tank]
        set worst Inf
        set points [dict create]
        foreach name $slow_points {
            set corner [::margintune::spec::corner $spec $name]
            set point [operate [dict get $design sizes] [tables $out $corner] $current [dict get $corner vdd]]
            lassign [code_gains $spec $design $tank $name $point $fixed] least gains
            lassign $least code gain rp
            dict set point rp $rp
            dict set point loop_gain $gain
            dict set point least_code $code
            dict set point gains $gains
            dict set points $name $point
            set worst [expr {min($worst, $gain)}]
        }
        lappend history [list $current $worst]
        if {$worst >= $target && $worst <= 1.01 * $target} {
            break
        }
        set current [expr {$current * min(1.5, max(0.7, 1.004 * $target / $worst))}]
    }
    if {$worst < $target} {
        fail "size: the loop gain budget does not close with the built tank: [format %.2f $worst] against $target at the slow points after 12 passes"
    }
    set sizes [dict get $design sizes]
    dict set sizes tailcap [tail_capacitor $spec $out $sizes $current]
    dict set design sizes [rounded $sizes]
    dict set design points $points
    dict set design fixed $fixed
    dict set design tank_history $history
    return $design
}

# the core and the spiral for one plan, the inductance settled
proc ::margintune::core::closed {spec out widen {swing ""}} {
    lassign [::margintune::spiral::search $spec] geometry tried
    set history {}
    for {set pass 0} {$pass < 6} {incr pass} {
        set spiral [spiral_of $geometry $tried]
        set design [design $spec $out $spiral $widen]
        if {$swing ne ""} {
            dict set design swing $swing
        }
        set fixed [fixed_capacitance $spec $out $design $spiral]

        # the plan's range of inductance; a fixed MIM fill takes up what is left
        set wanted [inductance_for $spec [dict get $fixed total] $widen]
        set wanted [expr {min(max($wanted, [::margintune::tank::budget inductance_min]), [::margintune::tank::budget inductance_max])}]
        lappend history [list [dict get $spiral inductance] $wanted [dict get $design current]]
        if {abs($wanted - [dict get $spiral inductance]) <= 0.02 * $wanted} {
            break
        }
        lassign [::margintune::spiral::search $spec $wanted] geometry tried
    }
    if {abs($wanted - [dict get $spiral inductance]) > 0.02 * $wanted} {
        fail "size: the tank inductance does not settle: [join [lmap item $history {format %.3g [lindex $item 0]}] {, }] H"
    }
    set plan [dict get $design plan]
    dict set fixed fill [expr {max(0.0, [dict get $plan total_high] - [dict get $plan bank_off] - [dict get $plan varactor] - [dict get $fixed total])}]
    dict set design spiral $spiral
    dict set design fixed $fixed
    dict set design history $history
    return $design
}

# the oscillation's frequency where the prediction holds it, the tank's otherwise
proc ::margintune::core::running {entry} {
    if {[dict exists $entry oscillation]} {
        return [dict get $entry oscillation]
    }
    return [dict get $entry frequency]
}

proc ::margintune::core::least_span {spec predictions} {
    set least Inf
    dict for {name point} [dict get $predictions corner] {
        set span [expr {100.0 * abs([running [dict get $point code 0]] - [running [dict get $point code 31]]) / [dict get $spec centre_frequency]}]
        set least [expr {min($least, $span)}]
    }
    return $least
}

# The band, the coarse span and the current budget at every corner, from the
# predicted frequencies of codes 0 and 31 with the plan's bank budget. The
# varactor's range is not counted, so the band holds at VTUNE = VDD/2.
proc ::margintune::core::targets {spec predictions} {
    lassign [dict get $spec band] low high
    set centre [dict get $spec centre_frequency]
    set problems {}
    dict for {name point} [dict get $predictions corner] {
        set top [running [dict get $point code 0]]
        set bottom [running [dict get $point code 31]]
        if {$bottom > $low} {
            lappend problems [::margintune::spec::unmet $spec band [format "code 31 at %s reaches down to %.4f GHz only, above the lower edge %.4f GHz" $name [expr {$bottom * 1e-9}] [expr {$low * 1e-9}]]]
        }
        if {$top < $high} {
            lappend problems [::margintune::spec::unmet $spec band [format "code 0 at %s reaches up to %.4f GHz only, under the upper edge %.4f GHz" $name [expr {$top * 1e-9}] [expr {$high * 1e-9}]]]
        }
        if {[dict exists $point calibrated reached] && ![dict get $point calibrated reached]} {
            lappend problems [::margintune::spec::unmet $spec core_current_max [format "no DAC code up to %.3f mA reaches the loop-gain target at %s" [expr {[dict get $point calibrated current] * 1e3}] $name]]
        }
        set span [expr {100.0 * abs($top - $bottom) / $centre}]
        if {$span < [dict get $spec coarse_span]} {
            lappend problems [::margintune::spec::unmet $spec coarse_span [format "codes 0 and 31 at %s lie %.2f %% of the centre apart, under %.2f %%" $name $span [dict get $spec coarse_span]]]
        }
    }
    set both [expr {2.0 * [dict get $predictions current]}]
    if {$both > [dict get $spec core_current_max]} {
        lappend problems [::margintune::spec::unmet $spec core_current_max [format "both cores draw %.3f mA at every corner for the loop-gain target, over %.3f mA" [expr {$both * 1e3}] [expr {[dict get $spec core_current_max] * 1e3}]]]
    }
    return $problems
}

proc ::margintune::core::spiral_design {out} {
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    return [dict get $design spiral]
}

# Bench capacitance on each output for a bank code: the bank and varactor, the
# fill, and the load that the other core's coupling gates and the wiring put on
# this core's outputs in the QVCO. The fill is MIM and follows the corner's MIM
# factor. A plan that holds the built tank gives the bank's capacitance at the
# corner and the varactor's at VDD/2; the plan alone gives its budget figures.
proc ::margintune::core::bench_capacitance {plan fill load code {mim 1.0} {name ""}} {
    if {[dict exists $plan tank] && $name ne ""} {
        set tank [dict get $plan tank]
        if {![dict exists $tank bank $name $code c] || ![dict exists $tank varactor $name c]} {
            fail "the built tank has no capacitance at $name, code $code"
        }
        return [expr {$mim * $fill + $load + [dict get $tank bank $name $code c] + [dict get $tank varactor $name c]}]
    }
    set bank [expr {[dict get $plan bank_off] + $code / 31.0 * [dict get $plan bank_on]}]
    return [expr {$mim * ($fill + $bank) + $load + [dict get $plan varactor]}]
}

# the tank's frequency with the spiral's Cout beside a capacitance on each output
proc ::margintune::core::tank_frequency {spiral corner capacitance} {
    set frequency 2.45e9
    for {set pass 0} {$pass < 4} {incr pass} {
        set model [spiral_at $spiral $corner $frequency]
        set frequency [::margintune::tank::frequency [dict get $model L] [expr {$capacitance + [dict get $model Cout]}]]
    }
    return $frequency
}

# Predicted figures at every corner of the list and the four bank codes, or
# the codes given. The frequency is the small-signal tank's at the design
# current, which the core's AC bench reads. A design that holds the
# calibrated currents and the swing figures adds the oscillation's frequency
# at the calibrated current.
proc ::margintune::core::predict {spec out spiral design {codes ""}} {
    if {$codes eq ""} {
        set codes $::margintune::core::codes
    }
    set sizes [dict get $design sizes]
    set current [dict get $design current]
    set plan [dict get $design plan]
    set result [dict create current $current fill [dict get $design fixed fill] \
        load [expr {[dict get $design fixed coupling_gate] + [dict get $design fixed wiring]}]]
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        set point [operate $sizes [tables $out $corner] $current [dict get $corner vdd]]
        set mim [::margintune::tank::mim_factor [dict get $spec kit] [dict get $corner cap]]
        dict set point mim $mim
        unset -nocomplain calibrated
        if {[dict exists $design calibrated $name] && [dict exists $design swing]} {
            set calibrated [operate $sizes [tables $out $corner] [dict get $design calibrated $name current] [dict get $corner vdd]]
            dict set point calibrated [dict create code [dict get $design calibrated $name code] \
                current [dict get $design calibrated $name current] reached [dict get $design calibrated $name reached] \
                node [dict get $calibrated node] vout [dict get $calibrated vout]]
        }
        foreach code $codes {
            set load [expr {[dict get $design fixed coupling_gate] + [dict get $design fixed wiring]}]
            set bench [bench_capacitance $plan [dict get $design fixed fill] $load $code $mim $name]
            set frequency [tank_frequency $spiral $corner [expr {$bench + [dict get $point node]}]]
            set model [spiral_at $spiral $corner $frequency]
            set entry [dict create bench $bench frequency $frequency \
                rp [dict get $model Rp] loop_gain [expr {[dict get $point negative] * [dict get $model Rp]}]]
            if {[info exists calibrated]} {
                set swing [::margintune::swing::at [dict get $design swing] $name $code]
                dict set entry swing $swing
                dict set entry oscillation [tank_frequency $spiral $corner [expr {$bench + [dict get $calibrated node] + $swing}]]
            }
            dict set point code $code $entry
        }
        dict set result corner $name $point
    }
    return $result
}

# A corner that no DAC code holds at the loop-gain target stops the step
# before the swing is measured at a current the tables may not cover.
proc ::margintune::core::short_of_current {spec design predictions folder} {
    set short {}
    dict for {name entry} [dict get $design calibrated] {
        if {![dict get $entry reached]} {
            lappend short [::margintune::spec::unmet $spec core_current_max [format "no DAC code up to %.3f mA reaches the loop-gain target at %s" [expr {[dict get $entry current] * 1e3}] $name]]
        }
    }
    if {[llength $short]} {
        set problems [lsort -unique [concat $short [targets $spec $predictions]]]
        fail "$folder: the specification cannot be met: [join $problems {; }]"
    }
}

# the calibrated current of every corner of the list
proc ::margintune::core::calibrate {spec out design tank} {
    foreach name [dict get $spec corners] {
        dict set design calibrated $name [calibrated_current $spec $out $design $tank $name]
    }
    return $design
}

# the plan's bank and varactor budget in the form of the built tank's
# figures, at codes 0 and 31 of every corner
proc ::margintune::core::budget_tank {spec design} {
    set plan [dict get $design plan]
    set tank [dict create]
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        set mim [::margintune::tank::mim_factor [dict get $spec kit] [dict get $corner cap]]
        foreach code {0 31} {
            set bank [expr {$mim * ([dict get $plan bank_off] + $code / 31.0 * [dict get $plan bank_on])}]
            dict set tank bank $name $code [dict create c $bank q [::margintune::tank::budget bank_q]]
        }
        dict set tank varactor $name [dict create c [dict get $plan varactor] q [::margintune::tank::budget varactor_q]]
    }
    return $tank
}

# The tail current that the calibration's DAC search would choose at a
# corner: the lowest DAC code, from the code of the quadrature current up,
# whose loop gain, in the sizing form, reaches the target with its margin at
# bank codes 0 and 31 with the built tank. The DAC's step is the current
# budget of one core over its 31 codes. A corner where no code reaches the
# target keeps code 31, marked, and the targets name the current budget.
proc ::margintune::core::calibrated_current {spec out design tank name} {
    set corner [::margintune::spec::corner $spec $name]
    set step [expr {[dict get $spec core_current_max] / 2.0 / 31.0}]
    set ends [dict create]
    foreach code {0 31} {
        dict set ends $code [dict get $tank bank $name $code]
    }
    set partial [dict create bank [dict create $name $ends] varactor [dict create $name [dict get $tank varactor $name]]]
    set gain 0.0
    for {set code [floor_code $spec]} {$code <= 31} {incr code} {
        set current [expr {$code * $step}]

        # a small current budget can put a code under the tables' first point
        if {[catch {operate [dict get $design sizes] [tables $out $corner] $current [dict get $corner vdd]} point options]} {
            if {![string match "*below the table*" $point] && ![string match "*outside the table*" $point]} {
                return -options $options $point
            }
            continue
        }
        set gain [lindex [lindex [code_gains $spec $design $partial $name $point [dict get $design fixed]] 0] 1]
        if {$gain >= [dict get $design target]} {
            return [dict create code $code current $current loop_gain $gain reached 1]
        }
    }
    return [dict create code 31 current [expr {31 * $step}] loop_gain $gain reached 0]
}

# the DAC code of the quadrature current, rounded up
proc ::margintune::core::floor_code {spec {current ""}} {
    if {$current eq ""} {
        set current [::margintune::tank::budget quadrature_current]
    }
    if {![string is double -strict $current] || $current <= 0} {
        fail "no DAC code for a current of '$current'"
    }
    set step [expr {[dict get $spec core_current_max] / 2.0 / 31.0}]
    return [expr {min(31, max(1, int(ceil($current / $step - 1e-9))))}]
}
