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

    # The Monte Carlo's per-finger samples, with the bank and varactor cells,
    # cost about twice as much as with ideal tank capacitors. On the bench
    # with ideal tank capacitors, 12 ps moved the phase by at most 0.015
    # degree against 8 ps at tt and ss_hot.
    variable sample_step 12e-12

    # run lengths in cycles of the predicted frequency; a start runs for the
    # settling count and one window more. A Monte Carlo sample is a fresh
    # start of at most 60 ns read over its last 5 ns, and the first
    # seeds at each locked corner run on to about 200 ns, where the reading
    # must agree within the tolerance.
    variable sample_cycles 140
    variable read_window 5e-9
    variable long_cycles 480
    variable long_seeds 3
    variable reading_tolerance 0.05
    variable pass_limit 2.5

    # the settling rule: two successive windows within the limit, by the
    # count of cycles that every start must meet
    variable window 10e-9
    variable limit 0.1
    variable settle_cycles 200

    # The slowest time constant of the phase must stay under the limit at the
    # locked corners. It is fitted on runs of about 200 ns at code 15 from the
    # stated and the reverse start, since a start of 200 cycles ends before
    # its tail stands clear of the phase's numerical noise. That noise reaches
    # 0.003 degree between 5 ns windows at ss_hot, and 10 ns windows with a
    # floor of 0.001 degree keep it out.
    variable fit_window 10e-9
    variable fit_floor 1e-3
    variable tau_limit 15e-9
    variable decay_cycles 480
    variable decay_code 15
    variable decay_starts {stated reverse}

    # The predictor drives one core through the coupling network with an
    # ideal quadrature source at code 15, from the free-running frequency up
    # in steps of a thousandth. Two cores with the bench capacitors set apart
    # by the step below check it, and each figure must agree within the
    # factor.
    variable predict_code 15
    variable drive_steps 9
    variable drive_step 0.001
    variable predict_cycles 300
    variable capacitance_step 2e-15
    variable agreement 2.0

    # Coupling network of kit parts: a MIM per coupling gate and a divider of
    # the supply for each gate, whose Thevenin resistance is the tank budget's
    # coupling resistor. A divider shared by the four gates would put their
    # common mode on one slow node. Each gate's bias is the ratio of its own
    # pair, so the dividers are wide rppd, which the kit matches to 1.5 % on
    # a square micron where rhigh has 5 %.
    variable network {
        divider_width 4e-6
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

# rppd length for a resistance at the kit's typical sheet resistance, from
# the value expression of the kit's symbol
proc ::margintune::quadrature::rppd {resistance {width ""}} {
    if {$width eq ""} {
        set width [figure rppd_width]
    }
    set length [expr {($resistance - [figure rppd_head] / $width) * ($width + [figure rppd_widening]) / [figure rppd_sheet]}]
    set length [expr {round($length * 1e8) / 1e8}]
    if {$length <= 0} {
        fail "quadrature: no rppd of width $width m gives $resistance ohm"
    }
    return [list model rppd spiceprefix X w [::margintune::xschem::micron $width] l [::margintune::xschem::micron $length] b 0 m 1]
}

# Two cores with their spirals, the coupling of kit parts and ideal tails.
# The starts and the predictor hold each tank's bank and varactor as an ideal
# bench capacitor, since with the cells a start costs three times the CPU.
# With cells, the Monte Carlo's bench has the bank and varactor cells, and its
# bench capacitor holds only the MIM fill and the wiring budget. The I core's
# coupling gates take Q+ and Q-, the Q core's I- and I+.
proc ::margintune::quadrature::bench {kit spiral predictions {cells 0}} {
    set geometry [dict get $spiral geometry]
    set shape [list w [dict get $geometry w] s [dict get $geometry s] d [dict get $geometry d] nr_r [dict get $geometry nr_r]]
    set coupling [mim $kit [::margintune::core::coupling_capacitor [dict get $predictions corner tt coupling_gate]]]
    set instances [list \
        [dict create symbol vsource name Vsupply props {value {{vdd}}} pins {p vdd m 0}] \
        [dict create symbol core name XI pins {TAIL ti OUTP ip OUTN in CP gip CN gin DP dip DN din VSS 0}] \
        [dict create symbol core name XQ pins {TAIL tq OUTP qp OUTN qn CP gqp CN gqn DP dqp DN dqn VSS 0}] \
        [dict create symbol isource name ItailI props {value {{itail}}} pins {p vdd m ti}] \
        [dict create symbol isource name ItailQ props {value {{itail}}} pins {p vdd m tq}] \
        [dict create symbol spiral_inductor name XLI props $shape pins {P ip M in B 0}] \
        [dict create symbol spiral_inductor name XLQ props $shape pins {P qp M qn B 0}]]
    set capacitance [expr {$cells ? "{cfixed}" : "{cquad}"}]
    foreach node {ip in qp qn} {
        lappend instances [dict create symbol capa name C_$node props [list value $capacitance] pins [list p $node m 0]]
    }
    if {$cells} {
        lappend instances {*}[cells]
    }

    # coupling capacitors and each gate's divider
    set thevenin [::margintune::tank::budget coupling_resistor]
    set share [::margintune::tank::budget coupling_bias]
    foreach {gate drive} {gip qp gin qn gqp in gqn ip} {
        lappend instances \
            [dict create symbol sg13g2_pr/cap_cmim.sym name Cm_$gate props [concat {model cap_cmim spiceprefix X m 1} $coupling] pins [list c0 $drive c1 $gate]] \
            [dict create symbol sg13g2_pr/rppd.sym name Rt_$gate props [concat [rppd [expr {$thevenin / $share}] [figure divider_width]] {body 0}] pins [list P vdd M $gate]] \
            [dict create symbol sg13g2_pr/rppd.sym name Rl_$gate props [concat [rppd [expr {$thevenin / (1.0 - $share)}] [figure divider_width]] {body 0}] pins [list P $gate M 0]]
    }

    # the delayed gates, each behind its lag resistor
    foreach {gate delayed} {gip dip gin din gqp dqp gqn dqn} {
        lappend instances [dict create symbol sg13g2_pr/rppd.sym name Rd_$delayed props [concat [rppd [::margintune::tank::budget delay_resistor]] {body 0}] pins [list P $gate M $delayed]]
    }

    lappend instances \
        [dict create symbol isource name IkickI props {value {sin(0 {kick} {fkick} 0 2e9 0)}} pins {p in m ip}] \
        [dict create symbol isource name IkickQ props {value {sin(0 {kick} {fkick} 0 2e9 {kphase})}} pins {p qn m qp}]
    set control {.include corner.inc
.control
tran $&step $&stop 0 $&step
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let half = stop / 2
meas tran coupling_bias avg v(gip) from=$&half to=$&stop
wrdata quadrature.dat vi vq
echo quadrature_done = 1
.endc
}
    return [list [expr {$cells ? "tb_quadrature_cells" : "tb_quadrature"}] $instances [list control $control]]
}

# each core's bank and varactor, their bits and VTUNE from sources
proc ::margintune::quadrature::cells {} {
    set instances {}
    foreach {side positive negative} {i ip in q qp qn} {
        set pins [dict create OUTP $positive OUTN $negative VDD vdd VSS 0]
        for {set bit 0} {$bit < $::margintune::tune::bits} {incr bit} {
            dict set pins B$bit b$bit
        }
        lappend instances \
            [dict create symbol bank name Xbank_$side pins $pins] \
            [dict create symbol varactor name Xvar_$side pins [list OUTP $positive OUTN $negative VTUNE vtune VSS 0]]
    }
    for {set bit 0} {$bit < $::margintune::tune::bits} {incr bit} {
        lappend instances [dict create symbol vsource name Vb$bit props [list value "{b$bit}"] pins [list p b$bit m 0]]
    }
    lappend instances [dict create symbol vsource name Vtune props {value {{vdd/2}}} pins {p vtune m 0}]
    return $instances
}

# Each core's tail runs at the corner's calibrated current, the current the
# design runs at there.
proc ::margintune::quadrature::tail_current {prediction name} {
    if {![dict exists $prediction calibrated current]} {
        fail "quad: the size step's predictions have no calibrated current at $name"
    }
    return [dict get $prediction calibrated current]
}

# the corner's models, with their mismatch sections for a Monte Carlo sample
proc ::margintune::quadrature::include {spec out name prediction plan fill load code start cycles mismatch {klu 0}} {
    variable step
    variable sample_step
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
    lappend lines [format ".param vdd=%.4f itail=%.6e" [dict get $corner vdd] [tail_current $prediction $name]]

    # a first guess for the outputs and the tails, where the operating point
    # otherwise starts from a singular matrix at some corners
    lappend lines [format ".nodeset v(ip)=%.4f v(in)=%.4f v(qp)=%.4f v(qn)=%.4f v(ti)=%.4f v(tq)=%.4f" \
        {*}[lrepeat 4 [dict get $prediction vout]] {*}[lrepeat 2 [dict get $prediction vtail]]]
    lappend lines [format ".param cquad=%.6e cfixed=%.6e fkick=%.6e kphase=%.1f kick=1e-3" \
        [::margintune::core::bench_capacitance $plan $fill $load $code [dict get $prediction mim] $name] \
        [expr {[dict get $prediction mim] * $fill + $load}] $frequency [expr {$phase * $stated}]]
    lappend lines [::margintune::tune::levels $code]
    lappend lines [format ".csparam stop=%.4e step=%.4e" [expr {$cycles / $frequency}] [expr {$mismatch ? $sample_step : $step}]]
    if {$klu} {
        lappend lines ".option klu"
    }
    return "[join $lines \n]\n"
}

proc ::margintune::quadrature::deck {out {per_finger 0} {cells 0}} {
    set path [file join $out views decks [expr {$cells ? "tb_quadrature_cells" : "tb_quadrature"}].spice]
    if {![file readable $path]} {
        fail "quad: the bench $path is missing, run 'margintune views'"
    }
    set text [::margintune::util::read_file $path]
    if {$per_finger} {
        set text [::margintune::quad::per_finger $text]
    }
    return $text
}

# The bench with the bench capacitors of the cores apart, I's by cdelta up
# and Q's by cdelta down.
proc ::margintune::quadrature::stepped_deck {text} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(C_(i|q)[pn] \S+ 0) \{cquad\}(.*)$} $line -> head side tail]} {
            set line "$head {cquad [expr {$side eq "i" ? "+" : "-"}] cdelta}$tail"
            incr count
        }
        lappend lines $line
    }
    if {$count != 4} {
        fail "quad: the bench holds $count of the four bench capacitors"
    }
    return [join $lines \n]
}

# The I core alone, its coupling gates driven by an ideal quadrature source
# on Q's outputs at the amplitude amp and common mode vcm. Q's tank and kick
# go, and the Q core stays so that I's outputs keep the load of its coupling
# gates. The run also prints I's common mode over its second half.
proc ::margintune::quadrature::driven_deck {text} {
    set removed {}
    set lines {}
    foreach line [split $text \n] {
        set first [lindex [split [string trim $line] " "] 0]
        if {$first in {XXLQ C_qp C_qn IkickQ}} {
            lappend removed $first
            continue
        }
        lappend lines $line
        if {$first eq "Vsupply"} {
            lappend lines "Vqp qp 0 sin({vcm} {amp} {fdrive} 0 0 0)" "Vqn qn 0 sin({vcm} {-amp} {fdrive} 0 0 0)"
            lappend removed $first
        }
        if {$first eq "let" && [lindex $line 1] eq "vq"} {
            lappend lines "let common = (v(ip) + v(in)) / 2" "let half = stop / 2" "meas tran common_mode avg common from=\$&half to=\$&stop"
            lappend removed vq
        }
    }
    if {[llength $removed] != 6} {
        fail "quad: the bench lacks some of Vsupply, XXLQ, C_qp, C_qn, IkickQ and vq, found [join $removed {, }]"
    }
    return [join $lines \n]
}

# The corner's include for one run of the predictor or its check. With the
# bench capacitors cdelta apart, I's own frequency minus Q's is the core
# alone at +cdelta minus the core alone at -cdelta.
proc ::margintune::quadrature::predict_include {spec out name prediction plan fill load cycles values} {
    variable predict_code
    set text [include $spec $out $name $prediction $plan $fill $load $predict_code stated $cycles 0]
    set lines {}
    dict for {key value} $values {
        lappend lines [format "%s=%.6g" $key $value]
    }
    append text ".param [join $lines]\n"
    return $text
}

# The drive frequency where the I-to-Q phase crosses the stated sequence's
# phase, by linear interpolation between the two points around it, and the
# fall of the phase there in degrees per hertz. Points are {frequency phase}
# in rising frequency.
proc ::margintune::quadrature::crossing {points sequence} {
    set target [::margintune::quad::target $sequence]
    if {[llength $points] < 2} {
        fail "quad: the drive sweep has [llength $points] points, at least two are needed"
    }
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first low low_phase
        lassign $second high high_phase
        if {$high <= $low} {
            fail "quad: the drive frequencies do not rise at [format %.6g $high] Hz"
        }
        set below [::margintune::quad::wrap [expr {$low_phase - $target}]]
        set above [::margintune::quad::wrap [expr {$high_phase - $target}]]
        if {$below >= 0 && $above <= 0 && $below > $above} {
            set share [expr {$below / ($below - $above)}]
            return [list [expr {$low + $share * ($high - $low)}] [expr {($below - $above) / ($high - $low)}]]
        }
    }
    fail [format "quad: no drive frequency from %.6g to %.6g Hz brings the I-to-Q phase across %.0f degrees" \
        [lindex $points 0 0] [lindex $points end 0] $target]
}

# A predicted figure against the bench's: the ratio must lie within the
# agreement factor, which a swapped sense fails too.
proc ::margintune::quadrature::agrees {predicted bench} {
    variable agreement
    if {![string is double -strict $predicted] || ![string is double -strict $bench] || $bench == 0} {
        fail "quad: cannot compare the prediction '$predicted' with the bench's '$bench'"
    }
    set ratio [expr {$predicted / $bench}]
    return [expr {$ratio >= 1.0 / $agreement && $ratio <= $agreement}]
}

# the bench's common inputs
proc ::margintune::quadrature::inputs {out} {
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    return [list $predictions [dict get $design plan] [dict get $predictions fill] [::margintune::tank::budget wiring]]
}

# cycles of a start: the settling count and one window
proc ::margintune::quadrature::start_length {prediction code} {
    variable settle_cycles
    variable window
    return [expr {$settle_cycles + $window * [dict get $prediction code $code frequency]}]
}

# every start at every corner and code
proc ::margintune::quadrature::start_jobs {spec out} {
    variable codes
    variable starts
    variable locked
    variable decay_cycles
    variable decay_code
    variable decay_starts
    lassign [inputs $out] predictions plan fill load
    set folder [file join $out quad runs]
    set schematic [deck $out]
    set jobs {}
    set keys {}
    foreach name [dict get $spec corners] {
        set prediction [dict get $predictions corner $name]
        foreach code $codes {
            foreach start $starts {
                set include [include $spec $out $name $prediction $plan $fill $load $code $start [start_length $prediction $code] 0]
                lappend jobs [list [file join $folder $name.$code.$start] $schematic {quadrature_done coupling_bias} [dict create corner.inc $include]]
                lappend keys [list start $name $code $start]
            }
        }
    }
    foreach name $locked {
        set prediction [dict get $predictions corner $name]
        foreach start $decay_starts {
            set include [include $spec $out $name $prediction $plan $fill $load $decay_code $start $decay_cycles 0]
            lappend jobs [list [file join $folder $name.decay.$start] $schematic {quadrature_done coupling_bias} [dict create corner.inc $include]]
            lappend keys [list decay $name $decay_code $start]
        }
    }
    return [list $jobs $keys]
}

# 30 samples at each locked corner on one instance per finger, the first
# seeds again run long, and the same seeds at the first corner on one
# instance per device, for comparison only
proc ::margintune::quadrature::sample_jobs {spec out} {
    variable locked
    variable samples
    variable seed
    variable sample_cycles
    variable long_cycles
    variable long_seeds
    lassign [inputs $out] predictions plan fill load
    set folder [file join $out montecarlo runs]
    set schematic [deck $out 0 1]
    set fingers [deck $out 1 1]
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
        set include [include $spec $out $name [dict get $predictions corner $name] $plan $fill $load 15 stated $long_cycles 1 1]
        for {set index 0} {$index < $long_seeds} {incr index} {
            set sample_seed [expr {$seed + $index}]
            lappend jobs [list [file join $folder $name.long$index] $fingers {quadrature_done} [dict create corner.inc $include] $sample_seed]
            lappend keys [list "$name, long" $index $sample_seed]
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

# a decay run's slowest time constant, or why none could be fitted
proc ::margintune::quadrature::decay_measure {spec rundir} {
    variable fit_window
    variable fit_floor
    lassign [::margintune::quad::read_waves [file join $rundir quadrature.dat]] times in_phase quadrature
    set series [::margintune::quad::phases $times $in_phase $quadrature [dict get $spec sequence] $fit_window]
    if {[catch {::margintune::quad::decay $series $fit_floor} fit]} {
        return [dict create tau "" reason [regsub {^margintune: } $fit ""]]
    }
    return $fit
}

# The slowest fitted time constant of the decay runs at each corner. A corner
# where no run could be fitted has no figure and a reason.
proc ::margintune::quadrature::slowest {decays} {
    set fits [dict create]
    foreach row $decays {
        dict set fits [dict get $row corner] {}
    }
    foreach row $decays {
        if {[dict exists $row tau] && [dict get $row tau] ne ""} {
            dict lappend fits [dict get $row corner] $row
        }
    }
    set result [dict create]
    dict for {name list} $fits {
        if {[llength $list]} {
            dict set result $name [::margintune::quad::slowest $list]
        } else {
            dict set result $name [dict create tau "" reason "no decay run at $name could be fitted"]
        }
    }
    return $result
}

# A start that does not settle is a row with no phase, so that it is listed as
# a miss with the others.
proc ::margintune::quadrature::run {spec out} {
    lassign [start_jobs $spec $out] jobs keys
    file delete -force [file join $out quad runs]
    set results [::margintune::ngspice::run_pool $jobs]
    set starts {}
    set decays {}
    foreach key $keys job $jobs result $results {
        set rundir [lindex $job 0]
        lassign $key kind name code start
        set row [dict create corner $name code $code start $start coupling_bias [dict get $result coupling_bias]]
        if {$kind eq "decay"} {
            lappend decays [dict merge $row [decay_measure $spec $rundir]]
            continue
        }
        if {[catch {measure $spec $rundir} measured]} {
            dict set row settled 0
            dict set row reason $measured
            dict set row sense 0
        } else {
            set row [dict merge $row $measured]
        }
        lappend starts $row
    }
    set prediction [predict $spec $out]
    set folder [file join $out quad]
    ::margintune::util::write_file [file join $folder starts.tcl] "# generated by margintune quad\n[list rows $starts decays $decays]\n"
    ::margintune::util::write_file [file join $folder prediction.tcl] "# generated by margintune quad\n$prediction\n"
    ::margintune::util::write_file [file join $folder quadrature.md] "[start_table $starts]\n[slowest_table $starts $decays]\n[prediction_table $prediction]"
    puts [start_table $starts]
    puts [slowest_table $starts $decays]
    puts [prediction_table $prediction]
    return [dict create starts $starts decays $decays prediction $prediction]
}

# The quadrature frequency offset and the phase-error sensitivity at each
# locked corner, predicted from one driven core and checked against two
# cores. The free-running frequency, amplitude and common mode are the mean
# of the core alone with its bench capacitor cdelta up and down. The offset
# is in percent of the free-running frequency, the sensitivity in degrees of
# I-to-Q phase per percent of the difference between the cores' own
# frequencies, I's minus Q's.
proc ::margintune::quadrature::predict {spec out} {
    variable locked
    variable drive_steps
    variable drive_step
    variable predict_cycles
    variable predict_code
    variable capacitance_step
    lassign [inputs $out] predictions plan fill load
    set schematic [deck $out]
    set stepped [stepped_deck $schematic]
    set driven [driven_deck $stepped]
    set folder [file join $out quad runs predict]
    file delete -force $folder
    set sequence [dict get $spec sequence]

    # the core alone and two cores, each with the capacitors apart both ways
    set jobs {}
    set keys {}
    foreach name $locked {
        set prediction [dict get $predictions corner $name]
        set vout [dict get $prediction vout]
        foreach sign {1 -1} {
            set delta [expr {$sign * $capacitance_step}]
            lappend jobs [list [file join $folder $name.alone$sign] $driven {quadrature_done common_mode} [dict create corner.inc \
                [predict_include $spec $out $name $prediction $plan $fill $load $predict_cycles [dict create cdelta $delta amp 0 vcm $vout fdrive 1e9]]]]
            lappend keys [list $name alone$sign]
            lappend jobs [list [file join $folder $name.two$sign] $stepped {quadrature_done} [dict create corner.inc \
                [predict_include $spec $out $name $prediction $plan $fill $load [start_length $prediction $predict_code] [dict create cdelta $delta]]]]
            lappend keys [list $name two$sign]
        }
    }
    set figures [dict create]
    foreach key $keys job $jobs run [::margintune::ngspice::run_pool $jobs] {
        lassign $key name kind
        set rundir [lindex $job 0]
        if {[string match two* $kind]} {
            dict set figures $name $kind [measure $spec $rundir]
            continue
        }
        lassign [::margintune::quad::read_waves [file join $rundir quadrature.dat]] times in_phase -
        set last [::margintune::quad::last $times $in_phase $in_phase $sequence]
        dict set figures $name $kind [dict create frequency [dict get $last frequency] \
            amplitude [expr {[dict get $last amplitude_i] / 2.0}] common [dict get $run common_mode]]
    }

    # the drive swept from the free-running frequency up
    set jobs {}
    set keys {}
    foreach name $locked {
        set prediction [dict get $predictions corner $name]
        set free [dict create]
        foreach key {frequency amplitude common} {
            dict set free $key [expr {([dict get $figures $name alone1 $key] + [dict get $figures $name alone-1 $key]) / 2.0}]
        }
        dict set figures $name free $free
        for {set step 0} {$step < $drive_steps} {incr step} {
            set drive [expr {[dict get $free frequency] * (1.0 + $step * $drive_step)}]
            lappend jobs [list [file join $folder $name.drive$step] $driven {quadrature_done} [dict create corner.inc \
                [predict_include $spec $out $name $prediction $plan $fill $load $predict_cycles \
                    [dict create cdelta 0 amp [dict get $free amplitude] vcm [dict get $free common] fdrive $drive]]]]
            lappend keys [list $name $drive]
        }
    }
    ::margintune::ngspice::run_pool $jobs
    set sweeps [dict create]
    foreach key $keys job $jobs {
        lassign $key name drive
        lassign [::margintune::quad::read_waves [file join [lindex $job 0] quadrature.dat]] times in_phase quadrature
        dict lappend sweeps $name [list $drive [dict get [::margintune::quad::last $times $in_phase $quadrature $sequence] phase]]
    }

    # prediction and check
    set result [dict create]
    foreach name $locked {
        set sweep [dict get $sweeps $name]
        set free [dict get $figures $name free frequency]
        lassign [crossing $sweep $sequence] locked_at fall
        set two [expr {([dict get $figures $name two1 frequency] + [dict get $figures $name two-1 frequency]) / 2.0}]
        set apart [expr {100.0 * ([dict get $figures $name alone1 frequency] - [dict get $figures $name alone-1 frequency]) / $free}]
        set entry [dict create \
            free $free amplitude [dict get $figures $name free amplitude] common [dict get $figures $name free common] \
            points $sweep quadrature $locked_at two $two apart $apart \
            offset_predicted [expr {100.0 * ($locked_at / $free - 1.0)}] \
            offset_bench [expr {100.0 * ($two / $free - 1.0)}] \
            sensitivity_predicted [expr {$fall * 0.01 * $locked_at / 2.0}] \
            sensitivity_bench [expr {[::margintune::quad::wrap [expr {[dict get $figures $name two1 phase] - [dict get $figures $name two-1 phase]}]] / (2.0 * $apart)}] \
            phase_up [dict get $figures $name two1 phase] phase_down [dict get $figures $name two-1 phase]]
        dict set entry offset_agrees [agrees [dict get $entry offset_predicted] [dict get $entry offset_bench]]
        dict set entry sensitivity_agrees [agrees [dict get $entry sensitivity_predicted] [dict get $entry sensitivity_bench]]
        dict set result $name $entry
    }
    return $result
}

# the predicted figures that miss the bench's, under the tests' names
proc ::margintune::quadrature::prediction_misses {prediction} {
    set found [dict create]
    dict for {name entry} $prediction {
        foreach figure {offset sensitivity} {
            if {![dict get $entry ${figure}_agrees]} {
                dict set found quadrature-predicted-$figure-$name [format "predicted %.4g against %.4g on the bench" \
                    [dict get $entry ${figure}_predicted] [dict get $entry ${figure}_bench]]
            }
        }
    }
    return $found
}

proc ::margintune::quadrature::prediction_table {prediction} {
    set text "| corner | free-running/GHz | offset predicted/% | offset on two cores/% | sensitivity predicted/(deg/%) | sensitivity on two cores/(deg/%) | within the factor |\n|---|---|---|---|---|---|---|\n"
    dict for {name entry} $prediction {
        dict with entry {}
        append text [format "| %s | %.4f | %+.3f | %+.3f | %.1f | %.1f | %s |\n" $name [expr {$free * 1e-9}] $offset_predicted $offset_bench \
            $sensitivity_predicted $sensitivity_bench [expr {$offset_agrees && $sensitivity_agrees ? "yes" : "no"}]]
    }
    return $text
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

# A sample's phase, amplitudes and errors over its last reading window.
proc ::margintune::quadrature::sample_measure {spec rundir} {
    variable read_window
    lassign [::margintune::quad::read_waves [file join $rundir quadrature.dat]] times in_phase quadrature
    set result [::margintune::quad::last $times $in_phase $quadrature [dict get $spec sequence] $read_window]
    dict set result length [lindex $times end]
    return $result
}

# A sample's reading at the end of its run against the same seed run long.
proc ::margintune::quadrature::reading_check {sample long} {
    variable reading_tolerance
    set moved [expr {abs([::margintune::quad::wrap [expr {[dict get $long phase] - [dict get $sample phase]}]])}]
    if {$moved > $reading_tolerance} {
        fail [format "montecarlo: seed %s reads %.3f degrees at %.0f ns and %.3f at %.0f ns, %.3f apart, over %.2f" \
            [dict get $sample seed] [dict get $sample phase] [expr {[dict get $sample length] * 1e9}] \
            [dict get $long phase] [expr {[dict get $long length] * 1e9}] $moved $reading_tolerance]
    }
    return $moved
}

# The probability that every one of a count of samples stays under the limit
# when the phase error is normal about 90 degrees with the given rms.
proc ::margintune::quadrature::pass_probability {rms limit count} {
    if {![string is double -strict $rms] || $rms <= 0} {
        fail "montecarlo: no pass probability for an rms of '$rms'"
    }
    set inside [erf_of [expr {$limit / ($rms * sqrt(2.0))}]]
    return [expr {pow($inside, $count)}]
}

proc ::margintune::quadrature::erf_of {x} {
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]

    # Abramowitz and Stegun 7.1.26, within 1.5e-7
    set t [expr {1.0 / (1.0 + 0.3275911 * $x)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741 + $t * (-1.453152027 + $t * 1.061405429))))}]
    return [expr {$sign * (1.0 - $poly * exp(-$x * $x))}]
}

# Every sample must read; one that does not fails the step.
proc ::margintune::quadrature::montecarlo {spec out} {
    variable locked
    variable samples
    variable pass_limit
    lassign [sample_jobs $spec $out] jobs keys
    file delete -force [file join $out montecarlo runs]
    set started [clock seconds]
    set results [::margintune::ngspice::run_pool $jobs]
    set elapsed [expr {[clock seconds] - $started}]
    set sampled [dict create]
    foreach key $keys job $jobs {
        lassign $key name index sample_seed
        set rundir [lindex $job 0]
        if {[catch {sample_measure $spec $rundir} measured]} {
            fail "montecarlo: sample $index at $name (seed $sample_seed, $rundir): $measured"
        }
        dict lappend sampled $name [dict merge [dict create seed $sample_seed] $measured]
    }
    set first [lindex $locked 0]
    set reference [dict get $sampled "$first, default solver"]
    dict unset sampled "$first, default solver"
    set solver [solver_check [lindex [dict get $sampled $first] 0] [lindex $reference 0]]
    set readings [dict create]
    foreach name $locked {
        set moved {}
        foreach long [dict get $sampled "$name, long"] sample [dict get $sampled $name] {
            if {$long eq ""} {
                break
            }
            lappend moved [reading_check $sample $long]
        }
        dict set readings $name [tcl::mathfunc::max {*}$moved]
        dict unset sampled "$name, long"
    }
    set predictions [lindex [inputs $out] 0]
    set summary [dict create]
    dict for {name list} $sampled {
        set rms [::margintune::quad::rms $list phase_error]
        set calibrated [dict get $predictions corner [lindex [split $name ,] 0] calibrated]
        dict set summary $name [dict create \
            code [dict get $calibrated code] \
            current [dict get $calibrated current] \
            samples [llength $list] \
            phase_worst [dict get [::margintune::quad::worst $list phase_error] phase_error] \
            phase_rms $rms \
            pass_probability [pass_probability $rms $pass_limit $samples] \
            amplitude_worst [dict get [::margintune::quad::worst $list amplitude_error] amplitude_error] \
            amplitude_rms [::margintune::quad::rms $list amplitude_error] \
            length [dict get [lindex $list 0] length]]
    }
    set folder [file join $out montecarlo]
    set record [list samples $sampled summary $summary solver $solver readings $readings elapsed $elapsed workers [::margintune::util::cores]]
    ::margintune::util::write_file [file join $folder montecarlo.tcl] "# generated by margintune montecarlo\n$record\n"
    ::margintune::util::write_file [file join $folder montecarlo.md] [sample_table $summary $readings]
    puts [sample_table $summary $readings]
    return [dict create samples $sampled summary $summary]
}

# The locked corners whose worst sample is over the specification's phase
# error, under the tests' names. A corner with no samples is a miss too.
proc ::margintune::quadrature::sample_misses {summary} {
    variable locked
    variable pass_limit
    set found [dict create]
    foreach name $locked {
        if {![dict exists $summary $name phase_worst]} {
            dict lappend found montecarlo-$name "no samples at $name"
            continue
        }
        set figures [dict get $summary $name]
        if {[dict get $figures phase_worst] > $pass_limit} {
            dict lappend found montecarlo-$name [format "worst of %d samples %.2f degrees at DAC code %d (%.3f mA per core), rms %.2f, over %.1f" \
                [dict get $figures samples] [dict get $figures phase_worst] [dict get $figures code] \
                [expr {[dict get $figures current] * 1e3}] [dict get $figures phase_rms] $pass_limit]
        }
    }
    return $found
}

proc ::margintune::quadrature::start_table {rows} {
    variable settle_cycles
    set text "| corner | code | start | sense | I-to-Q phase/deg | settled/ns | cycles | amplitude error/dB | frequency/GHz | stated sequence in time |\n|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        if {![dict exists $row phase]} {
            append text [format "| %s | %s | %s | | | not settled | | | | no |\n" [dict get $row corner] [dict get $row code] [dict get $row start]]
            continue
        }
        dict with row {}
        append text [format "| %s | %s | %s | %+d | %.2f | %.0f | %d | %.3f | %.4f | %s |\n" $corner $code $start $sense $phase \
            [expr {$settled * 1e9}] $cycles $amplitude_error [expr {$frequency * 1e-9}] [expr {$sense == 1 && $cycles <= $settle_cycles ? "yes" : "no"}]]
    }
    return $text
}

proc ::margintune::quadrature::slowest_table {starts decays} {
    set latest [dict create]
    foreach row $starts {
        set name [dict get $row corner]
        if {![dict exists $latest $name]} {
            dict set latest $name 0
        }
        if {![dict exists $row cycles]} {
            dict set latest $name "not settled"
        } elseif {[string is integer [dict get $latest $name]] && [dict get $row cycles] > [dict get $latest $name]} {
            dict set latest $name [dict get $row cycles]
        }
    }
    set slowest [slowest $decays]
    set text "| corner | latest settling of a start/cycles | slowest time constant/ns | from the start |\n|---|---|---|---|\n"
    dict for {name cycles} $latest {
        set fitted ""
        set start ""
        if {[dict exists $slowest $name]} {
            set entry [dict get $slowest $name]
            set fitted [expr {[dict get $entry tau] eq "" ? "none" : [format %.1f [expr {[dict get $entry tau] * 1e9}]]}]
            set start [expr {[dict exists $entry start] ? [dict get $entry start] : ""}]
        }
        append text "| $name | $cycles | $fitted | $start |\n"
    }
    return $text
}

proc ::margintune::quadrature::sample_table {summary readings} {
    set text "| corner | DAC code | tail current/mA | samples | run/ns | worst phase error/deg | rms/deg | all pass 2.5 deg | worst amplitude error/dB | rms/dB | largest move to the long run/deg |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {name figures} $summary {
        dict with figures {}
        set moved [expr {[dict exists $readings $name] ? [format %.3f [dict get $readings $name]] : ""}]
        append text [format "| %s | %d | %.3f | %d | %.0f | %.2f | %.2f | %.3f | %.3f | %.3f | %s |\n" $name $code [expr {$current * 1e3}] $samples [expr {$length * 1e9}] $phase_worst $phase_rms \
            $pass_probability $amplitude_worst $amplitude_rms $moved]
    }
    return $text
}

# The starts that do not settle in the stated sequence within the count of
# cycles, under the tests' names.
proc ::margintune::quadrature::misses {starts} {
    variable settle_cycles
    set found [dict create]
    foreach row $starts {
        set name quadrature-[dict get $row corner]-[dict get $row code]-[dict get $row start]
        if {![dict exists $row phase]} {
            dict lappend found $name [regsub {^margintune: quadrature: } [dict get $row reason] ""]
            continue
        }
        if {[dict get $row sense] != 1} {
            dict lappend found $name [format "sense %+d at %.1f degrees" [dict get $row sense] [dict get $row phase]]
        }
        if {[dict get $row cycles] > $settle_cycles} {
            dict lappend found $name [format "settled after %d cycles, over %d" [dict get $row cycles] $settle_cycles]
        }
    }
    return $found
}

# The locked corners whose slowest time constant is over the limit or could
# not be fitted, under the tests' names.
proc ::margintune::quadrature::decay_misses {decays} {
    variable locked
    variable tau_limit
    set found [dict create]
    set slowest [slowest $decays]
    foreach name $locked {
        if {![dict exists $slowest $name]} {
            dict lappend found quadrature-tau-$name "no decay run at $name"
            continue
        }
        set entry [dict get $slowest $name]
        if {[dict get $entry tau] eq ""} {
            dict lappend found quadrature-tau-$name [dict get $entry reason]
        } elseif {[dict get $entry tau] > $tau_limit} {
            dict lappend found quadrature-tau-$name [format "slowest time constant %.1f ns at code %s, %s start, over %.0f ns" \
                [expr {[dict get $entry tau] * 1e9}] [dict get $entry code] [dict get $entry start] [expr {$tau_limit * 1e9}]]
        }
    }
    return $found
}

proc ::margintune::quadrature::write_bench {spec out} {
    set spiral [::margintune::core::spiral_design $out]
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set decks {}
    foreach cells {0 1} {
        lassign [bench [dict get $spec kit] $spiral $predictions $cells] name instances code
        lappend decks [::margintune::xschem::bench_deck $out $name $instances $code]
    }
    return $decks
}
