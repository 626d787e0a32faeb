namespace eval ::margintune::quadrature {
    namespace import ::margintune::util::fail

    variable codes {0 15 31}
    variable starts {stated reverse neutral}
    variable locked {tt ss_hot ff_cold}
    variable samples 30
    variable seed 20261223

    # The time step moves the frequency by under 0.1 % and the phase by under
    # 0.005 degree against 5 ps on these benches. The Monte Carlo uses KLU,
    # which the kit's .spiceinit says does not serve every simulation: it found
    # a singular matrix on one start here, so the starts do without it, and one
    # sample is run again without it and must agree.
    variable step 8e-12

    # run lengths in cycles of the predicted frequency
    variable start_cycles 400
    variable sample_cycles 400

    # the settling rule: two successive windows within the limit
    variable window 10e-9
    variable limit 0.1

    # coupling network of kit parts: MIM per coupling gate, a bias resistor to
    # the divider, and the divider from the supply with its decoupling MIM
    variable network {
        bias_resistor 20e3
        divider_resistor 60e3
        divider_mim 4e-12
        resistor_width 0.5e-6
        rhigh_sheet 1360
        rhigh_head 1.6e-4
        rhigh_narrowing 0.04e-6
        rppd_width 1e-6
        rppd_sheet 260
        rppd_head 70e-6
        rppd_widening 6e-9
    }
}

proc ::margintune::quadrature::figure {key} {
    variable network
    if {![dict exists $network $key]} {
        fail "quadrature: no network figure '$key'"
    }
    return [dict get $network $key]
}

# square MIM of a capacitance at the kit's typical area capacitance, on a 10 nm grid
proc ::margintune::quadrature::mim {kit capacitance} {
    set side [expr {sqrt($capacitance / [::margintune::tank::mim_density $kit typ]) * 1e-6}]
    set side [expr {round($side * 1e8) / 1e8}]
    return [list w [::margintune::xschem::micron $side] l [::margintune::xschem::micron $side]]
}

# rhigh length for a resistance at the kit's typical sheet resistance
proc ::margintune::quadrature::rhigh {resistance} {
    set width [figure resistor_width]
    set squares [expr {($resistance - [figure rhigh_head] / $width) / [figure rhigh_sheet]}]
    set length [expr {round($squares * ($width - [figure rhigh_narrowing]) * 1e8) / 1e8}]
    if {$length <= 0} {
        fail "quadrature: no rhigh of width $width m gives $resistance ohm"
    }
    return [list model rhigh spiceprefix X w [::margintune::xschem::micron $width] l [::margintune::xschem::micron $length] b 0 m 1]
}

# rppd length for a resistance at the kit's typical sheet resistance, from
# the value expression of the kit's symbol
proc ::margintune::quadrature::rppd {resistance} {
    set width [figure rppd_width]
    set length [expr {($resistance - [figure rppd_head] / $width) * ($width + [figure rppd_widening]) / [figure rppd_sheet]}]
    set length [expr {round($length * 1e8) / 1e8}]
    if {$length <= 0} {
        fail "quadrature: no rppd of width $width m gives $resistance ohm"
    }
    return [list model rppd spiceprefix X w [::margintune::xschem::micron $width] l [::margintune::xschem::micron $length] b 0 m 1]
}

# Two cores, their tails and tank capacitors ideal, the coupling of kit parts.
# The I core's coupling gates take Q+ and Q-, the Q core's I- and I+.
proc ::margintune::quadrature::bench {kit spiral predictions} {
    set geometry [dict get $spiral geometry]
    set shape [list w [dict get $geometry w] s [dict get $geometry s] d [dict get $geometry d] nr_r [dict get $geometry nr_r]]
    set coupling [mim $kit [::margintune::core::coupling_capacitor [dict get $predictions corner tt coupling_gate]]]
    set vdd_part [expr {1.0 - [::margintune::tank::budget coupling_bias]}]
    set instances [list \
        [dict create symbol vsource name Vsupply props {value {{vdd}}} pins {p vdd m 0}] \
        [dict create symbol core name XI pins {TAIL ti OUTP ip OUTN in CP gip CN gin DP dip DN din VSS 0}] \
        [dict create symbol core name XQ pins {TAIL tq OUTP qp OUTN qn CP gqp CN gqn DP dqp DN dqn VSS 0}] \
        [dict create symbol isource name ItailI props {value {{itail}}} pins {p vdd m ti}] \
        [dict create symbol isource name ItailQ props {value {{itail}}} pins {p vdd m tq}] \
        [dict create symbol spiral_inductor name XLI props $shape pins {P ip M in B 0}] \
        [dict create symbol spiral_inductor name XLQ props $shape pins {P qp M qn B 0}]]
    foreach node {ip in qp qn} {
        lappend instances [dict create symbol capa name C_$node props {value {{cquad}}} pins [list p $node m 0]]
    }

    # coupling capacitors and bias resistors
    foreach {gate drive} {gip qp gin qn gqp in gqn ip} {
        lappend instances \
            [dict create symbol sg13g2_pr/cap_cmim.sym name Cm_$gate props [concat {model cap_cmim spiceprefix X m 1} $coupling] pins [list c0 $drive c1 $gate]] \
            [dict create symbol sg13g2_pr/rhigh.sym name Rb_$gate props [concat [rhigh [figure bias_resistor]] {body 0}] pins [list P $gate M cb]]
    }

    # the delayed gates, each behind its lag resistor
    foreach {gate delayed} {gip dip gin din gqp dqp gqn dqn} {
        lappend instances [dict create symbol sg13g2_pr/rppd.sym name Rd_$delayed props [concat [rppd [::margintune::tank::budget delay_resistor]] {body 0}] pins [list P $gate M $delayed]]
    }

    # divider at the coupling bias, decoupled
    set total [figure divider_resistor]
    lappend instances \
        [dict create symbol sg13g2_pr/rhigh.sym name Rd_top props [concat [rhigh [expr {$total * $vdd_part}]] {body 0}] pins {P vdd M cb}] \
        [dict create symbol sg13g2_pr/rhigh.sym name Rd_bottom props [concat [rhigh [expr {$total * (1.0 - $vdd_part)}]] {body 0}] pins {P cb M 0}] \
        [dict create symbol sg13g2_pr/cap_cmim.sym name Cd props [concat {model cap_cmim spiceprefix X m 1} [mim $kit [figure divider_mim]]] pins {c0 cb c1 0}]
    lappend instances \
        [dict create symbol isource name IkickI props {value {sin(0 {kick} {fkick} 0 2e9 0)}} pins {p in m ip}] \
        [dict create symbol isource name IkickQ props {value {sin(0 {kick} {fkick} 0 2e9 {kphase})}} pins {p qn m qp}]
    set control {.include corner.inc
.control
tran $&step $&stop 0 $&step
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let bias = v(cb)
let coupling_bias = bias[length(bias) - 1]
print coupling_bias
wrdata quadrature.dat vi vq
echo quadrature_done = 1
.endc
}
    return [list tb_quadrature $instances [list control $control]]
}

# the corner's models, with their mismatch sections for a Monte Carlo sample
proc ::margintune::quadrature::include {spec out name prediction plan fill load code start cycles mismatch {klu 0}} {
    variable step
    set corner [::margintune::spec::corner $spec $name]
    set stated [::margintune::quad::target [dict get $spec sequence]]
    set phase [dict get {stated -1 reverse 1 neutral 0} $start]
    set libraries [::margintune::spec::libraries $corner]
    if {$mismatch} {
        set libraries [regsub -all -line {^(\.lib \S+ \S+)$} $libraries {\1_mismatch}]
    }
    set frequency [dict get $prediction code $code frequency]
    set lines [list "* corner include written by margintune quad" $libraries]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include [file join $out spiral models spiral.spice]"
    lappend lines [::margintune::spiral::spice_parameter $corner]
    lappend lines [format ".param vdd=%.4f itail=%.6e" [dict get $corner vdd] [dict get $prediction current]]

    # a first guess for the divider, the outputs and the tails, where the
    # operating point otherwise starts from a singular matrix at some corners
    lappend lines [format ".nodeset v(cb)=%.4f" [::margintune::core::coupling_bias [dict get $corner vdd]]]
    lappend lines [format ".nodeset v(ip)=%.4f v(in)=%.4f v(qp)=%.4f v(qn)=%.4f v(ti)=%.4f v(tq)=%.4f" \
        {*}[lrepeat 4 [dict get $prediction vout]] {*}[lrepeat 2 [dict get $prediction vtail]]]
    lappend lines [format ".param cquad=%.6e fkick=%.6e kphase=%.1f kick=1e-3" \
        [::margintune::core::bench_capacitance $plan $fill $load $code [dict get $prediction mim] $name] $frequency [expr {$phase * $stated}]]
    lappend lines [format ".csparam stop=%.4e step=%.4e" [expr {$cycles / $frequency}] $step]
    if {$klu} {
        lappend lines ".option klu"
    }
    return "[join $lines \n]\n"
}

proc ::margintune::quadrature::deck {out {per_finger 0}} {
    set path [file join $out views decks tb_quadrature.spice]
    if {![file readable $path]} {
        fail "quad: the bench $path is missing, run 'margintune views'"
    }
    set text [::margintune::util::read_file $path]
    if {$per_finger} {
        set text [::margintune::quad::per_finger $text]
    }
    return $text
}

# the bench's common inputs
proc ::margintune::quadrature::inputs {out} {
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    return [list $predictions [dict get $design plan] [dict get $predictions fill] [::margintune::tank::budget wiring]]
}

# every start at every corner and code
proc ::margintune::quadrature::start_jobs {spec out} {
    variable codes
    variable starts
    variable start_cycles
    lassign [inputs $out] predictions plan fill load
    set folder [file join $out quad runs]
    set schematic [deck $out]
    set jobs {}
    set keys {}
    foreach name [dict get $spec corners] {
        set prediction [dict get $predictions corner $name]
        foreach code $codes {
            foreach start $starts {
                set include [include $spec $out $name $prediction $plan $fill $load $code $start $start_cycles 0]
                lappend jobs [list [file join $folder $name.$code.$start] $schematic {quadrature_done coupling_bias} [dict create corner.inc $include]]
                lappend keys [list start $name $code $start]
            }
        }
    }
    return [list $jobs $keys]
}

# 30 samples at each locked corner on one instance per finger, and the same
# seeds at the first on one instance per device, for comparison only
proc ::margintune::quadrature::sample_jobs {spec out} {
    variable locked
    variable samples
    variable seed
    variable sample_cycles
    lassign [inputs $out] predictions plan fill load
    set folder [file join $out montecarlo runs]
    set schematic [deck $out]
    set fingers [deck $out 1]
    set jobs {}
    set keys {}
    foreach name $locked {
        if {$name ni [dict get $spec corners]} {
            fail "montecarlo: the Monte Carlo needs corner '$name' in the specification's list"
        }
        set include [include $spec $out $name [dict get $predictions corner $name] $plan $fill $load 15 stated $sample_cycles 1 1]
        for {set index 0} {$index < $samples} {incr index} {
            set sample_seed [expr {$seed + $index}]
            lappend jobs [list [file join $folder $name.sample$index] $fingers {quadrature_done} [dict create corner.inc $include] $sample_seed]
            lappend keys [list $name $index $sample_seed]
        }
    }
    set name [lindex $locked 0]
    set include [include $spec $out $name [dict get $predictions corner $name] $plan $fill $load 15 stated $sample_cycles 1 0]
    lappend jobs [list [file join $folder $name.default0] $fingers {quadrature_done} [dict create corner.inc $include] $seed]
    lappend keys [list "$name, default solver" 0 $seed]
    set include [include $spec $out $name [dict get $predictions corner $name] $plan $fill $load 15 stated $sample_cycles 1 1]
    for {set index 0} {$index < $samples} {incr index} {
        set sample_seed [expr {$seed + $index}]
        lappend jobs [list [file join $folder $name.device$index] $schematic {quadrature_done} [dict create corner.inc $include] $sample_seed]
        lappend keys [list "$name, one instance per device" $index $sample_seed]
    }
    return [list $jobs $keys]
}

proc ::margintune::quadrature::measure {spec rundir} {
    variable window
    variable limit
    lassign [::margintune::quad::read_waves [file join $rundir quadrature.dat]] times in_phase quadrature
    set result [::margintune::quad::settle $times $in_phase $quadrature [dict get $spec sequence] $window $limit]
    set last [::margintune::quad::last $times $in_phase $quadrature [dict get $spec sequence] $window]
    dict set result final_phase [dict get $last phase]
    dict set result final_error [dict get $last phase_error]
    dict set result late_move [expr {abs([::margintune::quad::wrap [expr {[dict get $last phase] - [dict get $result phase]}]])}]
    return $result
}

# A start that does not settle is a row with no phase, so that it is listed as
# a miss with the others.
proc ::margintune::quadrature::run {spec out} {
    lassign [start_jobs $spec $out] jobs keys
    file delete -force [file join $out quad runs]
    set results [::margintune::ngspice::run_pool $jobs]
    set starts {}
    foreach key $keys job $jobs result $results {
        set rundir [lindex $job 0]
        lassign $key - name code start
        set row [dict create corner $name code $code start $start coupling_bias [dict get $result coupling_bias]]
        if {[catch {measure $spec $rundir} measured]} {
            dict set row settled 0
            dict set row reason $measured
            dict set row sense 0
        } else {
            set row [dict merge $row $measured]
        }
        lappend starts $row
    }
    set folder [file join $out quad]
    ::margintune::util::write_file [file join $folder starts.tcl] "# generated by margintune quad\n[list rows $starts]\n"
    ::margintune::util::write_file [file join $folder quadrature.md] [start_table $starts]
    puts [start_table $starts]
    return [dict create starts $starts]
}

# The kit's .spiceinit warns that KLU does not serve every simulation, so one
# start is run again with the default solver and must agree.
proc ::margintune::quadrature::solver_check {sample reference} {
    set phase [expr {abs([::margintune::quad::wrap [expr {[dict get $sample phase] - [dict get $reference phase]}]])}]
    set frequency [expr {abs([dict get $sample frequency] / [dict get $reference frequency] - 1.0)}]
    if {$phase > 0.01 || $frequency > 1e-3} {
        fail [format "montecarlo: KLU and the default solver differ by %.4f degree and %.4f %% on seed %s" $phase [expr {100 * $frequency}] [dict get $sample seed]]
    }
    return [dict create phase $phase frequency $frequency]
}

# Every sample must settle; one that does not fails the step.
proc ::margintune::quadrature::montecarlo {spec out} {
    lassign [sample_jobs $spec $out] jobs keys
    file delete -force [file join $out montecarlo runs]
    set results [::margintune::ngspice::run_pool $jobs]
    set samples [dict create]
    foreach key $keys job $jobs {
        lassign $key name index sample_seed
        set rundir [lindex $job 0]
        if {[catch {measure $spec $rundir} measured]} {
            fail "montecarlo: sample $index at $name (seed $sample_seed, $rundir): $measured"
        }
        dict lappend samples $name [dict merge [dict create seed $sample_seed] $measured]
    }
    set reference [dict get $samples "[lindex $::margintune::quadrature::locked 0], default solver"]
    dict unset samples "[lindex $::margintune::quadrature::locked 0], default solver"
    set solver [solver_check [lindex [dict get $samples [lindex $::margintune::quadrature::locked 0]] 0] [lindex $reference 0]]
    set summary [dict create]
    dict for {name list} $samples {
        dict set summary $name [dict create \
            samples [llength $list] \
            phase_worst [dict get [::margintune::quad::worst $list phase_error] phase_error] \
            phase_rms [::margintune::quad::rms $list phase_error] \
            amplitude_worst [dict get [::margintune::quad::worst $list amplitude_error] amplitude_error] \
            amplitude_rms [::margintune::quad::rms $list amplitude_error] \
            settled_worst [dict get [::margintune::quad::worst $list settled] settled] \
            final_worst [dict get [::margintune::quad::worst $list final_error] final_error] \
            late_worst [dict get [::margintune::quad::worst $list late_move] late_move]]
    }
    set folder [file join $out montecarlo]
    ::margintune::util::write_file [file join $folder montecarlo.tcl] "# generated by margintune montecarlo\n[list samples $samples summary $summary solver $solver]\n"
    ::margintune::util::write_file [file join $folder montecarlo.md] [sample_table $summary]
    puts [sample_table $summary]
    return [dict create samples $samples summary $summary]
}

proc ::margintune::quadrature::start_table {rows} {
    set text "| corner | code | start | sense | I-to-Q phase/deg | settled/ns | cycles | amplitude error/dB | frequency/GHz | stated sequence |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        if {![dict exists $row phase]} {
            append text [format "| %s | %s | %s | | | not settled | | | | no |\n" [dict get $row corner] [dict get $row code] [dict get $row start]]
            continue
        }
        dict with row {}
        append text [format "| %s | %s | %s | %+d | %.2f | %.0f | %d | %.3f | %.4f | %s |\n" $corner $code $start $sense $phase \
            [expr {$settled * 1e9}] $cycles $amplitude_error [expr {$frequency * 1e-9}] [expr {$sense == 1 ? "yes" : "no"}]]
    }
    return $text
}

proc ::margintune::quadrature::sample_table {summary} {
    set text "| corner | samples | worst phase error/deg | rms/deg | worst amplitude error/dB | rms/dB | latest settling/ns | worst phase error at the end/deg | largest move after settling/deg |\n|---|---|---|---|---|---|---|---|---|\n"
    dict for {name figures} $summary {
        dict with figures {}
        append text [format "| %s | %d | %.2f | %.2f | %.3f | %.3f | %.0f | %.2f | %.2f |\n" $name $samples $phase_worst $phase_rms \
            $amplitude_worst $amplitude_rms [expr {$settled_worst * 1e9}] $final_worst $late_worst]
    }
    return $text
}

# the starts that do not settle in the stated sequence, under the tests' names
proc ::margintune::quadrature::misses {starts} {
    set found [dict create]
    foreach row $starts {
        set name quadrature-[dict get $row corner]-[dict get $row code]-[dict get $row start]
        if {![dict exists $row phase]} {
            dict lappend found $name [regsub {^margintune: quadrature: } [dict get $row reason] ""]
        } elseif {[dict get $row sense] != 1} {
            dict lappend found $name [format "sense %+d at %.1f degrees" [dict get $row sense] [dict get $row phase]]
        }
    }
    return $found
}

proc ::margintune::quadrature::write_bench {spec out} {
    set spiral [::margintune::core::spiral_design $out]
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    lassign [bench [dict get $spec kit] $spiral $predictions] name instances code
    return [::margintune::xschem::bench_deck $out $name $instances $code]
}
