source [file join [file dirname [info script]] common.tcl]

set spec_path [file join $::test_root specs qvco_2g45.yaml]
set spec [::margintune::spec::read $spec_path]
set kit [dict get $spec kit]

test quadrature-mim-1 {a coupling MIM is square at the kit's area capacitance} -body {
    array set size [::margintune::quadrature::mim $kit 3e-12]
    list $size(w) [expr {$size(w) eq $size(l)}] [::margintune::tank::mim_density $kit typ] [::margintune::tank::mim_density $kit wcs]
} -result {44.72u 1 1.5e-15 1.65e-15}

test quadrature-rppd-1 {a divider resistor's length follows the kit's rppd value expression} -body {
    array set size [::margintune::quadrature::rppd 5000 4e-6]
    set width [::margintune::util::si $size(w)]
    set length [::margintune::util::si $size(l)]
    set value [expr {70e-6 / $width + 260.0 * $length / ($width + 6e-9)}]
    list $size(model) $size(w) [expr {abs($value - 5000) < 5.0}]
} -result {rppd 4u 1}

test quadrature-rppd-2 {a resistance under the contact heads fails} -body {
    failure {::margintune::quadrature::rppd 10 4e-6}
} -match glob -result "*no rppd of width*"

test quadrature-include-1 {a Monte Carlo include takes the mismatch sections of every library and the calibrated tail current} -body {
    set prediction [dict create current 1e-3 calibrated [dict create code 10 current 0.968e-3] mim 1.0 vout 0.42 vtail 0.87 code [dict create 15 [dict create frequency 2.4e9]]]
    set plan [dict create bank_off 1e-13 bank_on 8e-13 varactor 1e-13]
    set text [::margintune::quadrature::include $spec /nowhere ss_hot $prediction $plan 0 1e-13 15 reverse 240 1]
    list [regexp -all -line {^\.lib \S+ \S+_mismatch$} $text] [regexp {kphase=90\.0} $text] [regexp {stop=1\.0000e-07} $text] [regexp {itail=9\.680000e-04} $text]
} -result {3 1 1 1}

test quadrature-include-2 {a start kicks in the stated, the reverse or no sequence} -body {
    set prediction [dict create current 1e-3 calibrated [dict create code 10 current 0.968e-3] mim 1.0 vout 0.42 vtail 0.87 code [dict create 15 [dict create frequency 2.4e9]]]
    set plan [dict create bank_off 1e-13 bank_on 8e-13 varactor 1e-13]
    lmap start {stated reverse neutral} {
        regexp {kphase=(\S+)} [::margintune::quadrature::include $spec /nowhere tt $prediction $plan 0 1e-13 15 $start 240 0] -> phase
        set phase
    }
} -result {-90.0 90.0 0.0}

test quadrature-include-3 {the ideal bench capacitor holds the whole tank, the cells' bench the fill at the MIM factor and the wiring, the bits follow the code} -body {
    set prediction [dict create current 1e-3 calibrated [dict create code 10 current 0.968e-3] mim 1.1 vout 0.42 vtail 0.87 code [dict create 15 [dict create frequency 2.4e9] 16 [dict create frequency 2.3e9]]]
    set plan [dict create bank_off 1e-13 bank_on 8e-13 varactor 1e-13]
    lmap code {15 16} {
        set text [::margintune::quadrature::include $spec /nowhere tt $prediction $plan 2e-13 5e-14 $code stated 240 0]
        regexp {cquad=(\S+) cfixed=(\S+)} $text -> whole fixed
        regexp -line {^\.param (b0=.*)$} $text -> bits
        list $whole $fixed $bits
    }
} -result {{9.058065e-13 2.700000e-13 {b0={vdd} b1={vdd} b2={vdd} b3={vdd} b4=0}} {9.341935e-13 2.700000e-13 {b0=0 b1=0 b2=0 b3=0 b4={vdd}}}}

test quadrature-cells-1 {both cores get a bank and a varactor, the bits and VTUNE their sources} -body {
    set instances [::margintune::quadrature::cells]
    set names [lmap instance $instances {dict get $instance name}]
    list $names [dict get [lindex $instances 0] pins OUTP] [dict get [lindex $instances 2] pins OUTN] [dict get [lindex $instances 2] pins B4]
} -result {{Xbank_i Xvar_i Xbank_q Xvar_q Vb0 Vb1 Vb2 Vb3 Vb4 Vtune} ip qn b4}

test quadrature-include-4 {a Monte Carlo sample takes the sample step, a start the start step} -body {
    set prediction [dict create current 1e-3 calibrated [dict create code 10 current 0.968e-3] mim 1.0 vout 0.42 vtail 0.87 code [dict create 15 [dict create frequency 2.4e9]]]
    set plan [dict create bank_off 1e-13 bank_on 8e-13 varactor 1e-13]
    lmap mismatch {1 0} {
        regexp {step=(\S+)} [::margintune::quadrature::include $spec /nowhere tt $prediction $plan 0 1e-13 15 stated 240 $mismatch] -> step
        set step
    }
} -result {1.2000e-11 8.0000e-12}

test quadrature-misses-1 {a start in the other sequence and one that has not settled are misses} -body {
    set rows [list [dict create corner tt code 0 start stated sense 1 phase 90.0 cycles 150 tau 9e-9] \
        [dict create corner tt code 0 start reverse sense -1 phase -90.4 cycles 150 tau 9e-9] \
        [dict create corner tt code 0 start neutral settled 0 sense 0 reason "has not settled in 115 ns"]]
    ::margintune::quadrature::misses $rows
} -result {quadrature-tt-0-reverse {{sense -1 at -90.4 degrees}} quadrature-tt-0-neutral {{has not settled in 115 ns}}}

test quadrature-misses-2 {a start settled after 199 cycles meets the count, one after 201 does not} -body {
    set rows [list [dict create corner tt code 0 start stated sense 1 phase 90.0 cycles 199 tau 9e-9] \
        [dict create corner tt code 31 start reverse sense 1 phase 90.1 cycles 201 tau 9e-9]]
    ::margintune::quadrature::misses $rows
} -result {quadrature-tt-31-reverse {{settled after 201 cycles, over 200}}}

test quadrature-misses-3 {the slowest time constant of a locked corner over 15 ns is a miss, in both orders} -body {
    set fast [dict create corner ss_hot code 15 start stated tau 14.9e-9]
    set slow [dict create corner ss_hot code 15 start reverse tau 15.1e-9]
    set others [list [dict create corner tt code 15 start stated tau 9e-9] [dict create corner ff_cold code 15 start stated tau 5e-9]]
    list [::margintune::quadrature::decay_misses [concat $others [list $fast $slow]]] [::margintune::quadrature::decay_misses [concat $others [list $slow $fast]]] \
        [::margintune::quadrature::decay_misses [concat $others [list $fast]]]
} -result {{quadrature-tau-ss_hot {{slowest time constant 15.1 ns at code 15, reverse start, over 15 ns}}} {quadrature-tau-ss_hot {{slowest time constant 15.1 ns at code 15, reverse start, over 15 ns}}} {}}

test quadrature-misses-4 {a locked corner whose runs cannot be fitted, or that has no run, is a miss} -body {
    set unfitted [dict create corner ff_cold code 15 start stated tau "" reason "too few to fit"]
    set fitted [dict create corner tt code 15 start stated tau 9e-9]
    ::margintune::quadrature::decay_misses [list $unfitted $fitted]
} -result {quadrature-tau-ss_hot {{no decay run at ss_hot}} quadrature-tau-ff_cold {{no decay run at ff_cold could be fitted}}}

test quadrature-reading-1 {a sample's reading 0.049 degree from its long run agrees, 0.051 does not} -body {
    set sample [dict create seed 7 phase 90.300 length 58e-9]
    list [format %.3f [::margintune::quadrature::reading_check $sample [dict create phase 90.349 length 200e-9]]] \
        [failure {::margintune::quadrature::reading_check $sample [dict create phase 90.351 length 200e-9]}]
} -match glob -result {0.049 {*seed 7 reads 90.300 degrees at 58 ns and 90.351 at 200 ns, 0.051 apart, over 0.05}}

test quadrature-pass-1 {30 samples pass 2.5 degrees at an rms of 0.80 with 95 %, at 1.11 with 48 %} -body {
    list [format %.3f [::margintune::quadrature::pass_probability 0.80 2.5 30]] [format %.3f [::margintune::quadrature::pass_probability 1.11 2.5 30]] \
        [format %.4f [::margintune::quadrature::erf_of 1.0]] [format %.4f [::margintune::quadrature::erf_of -0.5]]
} -result {0.948 0.478 0.8427 -0.5205}

test quadrature-pass-2 {a missing or zero rms has no pass probability} -body {
    list [failure {::margintune::quadrature::pass_probability "" 2.5 30}] [failure {::margintune::quadrature::pass_probability 0 2.5 30}]
} -match glob -result {{*no pass probability*} {*no pass probability*}}

test quadrature-montecarlo-1 {a worst sample of 2.51 degrees misses, 2.50 passes, and a locked corner with no samples misses} -body {
    set figures [dict create samples 30 phase_worst 2.50 phase_rms 0.9 code 13 current 1.258e-3]
    set summary [dict create tt $figures ss_hot [dict replace $figures phase_worst 2.51]]
    ::margintune::quadrature::sample_misses $summary
} -result {montecarlo-ss_hot {{worst of 30 samples 2.51 degrees at DAC code 13 (1.258 mA per core), rms 0.90, over 2.5}} montecarlo-ff_cold {{no samples at ff_cold}}}

test quadrature-montecarlo-2 {the bench's tails take the corner's calibrated current, not the design current, and a prediction without one fails} -body {
    set prediction [dict create current 1.23e-3 calibrated [dict create code 8 current 0.774e-3]]
    list [::margintune::quadrature::tail_current $prediction ff_cold] \
        [failure {::margintune::quadrature::tail_current [dict create current 1.23e-3] ff_cold}]
} -match glob -result {0.774e-3 {*no calibrated current at ff_cold}}

test quadrature-deck-1 {a missing bench names the views step} -body {
    failure {::margintune::quadrature::deck [file join $::test_build quadrature_nothing]}
} -match glob -result "*tb_quadrature.spice is missing, run 'margintune views'"

test quadrature-deck-2 {the Monte Carlo's bench with cells is a deck of its own} -body {
    failure {::margintune::quadrature::deck [file join $::test_build quadrature_nothing] 1 1}
} -match glob -result "*tb_quadrature_cells.spice is missing, run 'margintune views'"

test quadrature-solver-1 {the solver check just inside and just past its limits} -body {
    set reference [dict create seed 1 phase 90.000 frequency 2.400e9]
    set sample [dict create seed 1 phase 90.009 frequency 2.4023e9]
    list [expr {[dict get [::margintune::quadrature::solver_check $sample $reference] phase] < 0.01}] \
        [failure {::margintune::quadrature::solver_check [dict replace $sample phase 90.011] $reference}] \
        [failure {::margintune::quadrature::solver_check [dict replace $sample frequency 2.4025e9] $reference}] \
        [failure {::margintune::quadrature::solver_check [dict replace $sample phase 89.989] $reference}]
} -match glob -result {1 {*differ by 0.0110 degree*} {*differ by * and 0.1042 %*} {*differ by 0.0110 degree*}}

set bench_lines {Vsupply vdd 0 {vdd}
XI ti ip in gip gin dip din 0 core
XQ tq qp qn gqp gqn dqp dqn 0 core
XXLQ qp qn 0 inductor2 w=2e-5 s=2e-6 d=1.7e-4 nr_r=3
C_ip ip 0 {cquad} m=1
C_in in 0 {cquad} m=1
C_qp qp 0 {cquad} m=1
C_qn qn 0 {cquad} m=1
IkickQ qn qp sin(0 {kick} {fkick} 0 2e9 {kphase})
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)}

test quadrature-stepped-1 {I's bench capacitors take cdelta up and Q's down, other lines stay} -body {
    set text [::margintune::quadrature::stepped_deck $bench_lines]
    list [regexp -all -line {^C_i[pn] i[pn] 0 \{cquad \+ cdelta\} m=1$} $text] [regexp -all -line {^C_q[pn] q[pn] 0 \{cquad - cdelta\} m=1$} $text] \
        [llength [split $text \n]]
} -result {2 2 11}

test quadrature-stepped-2 {a bench without all four bench capacitors fails} -body {
    failure {::margintune::quadrature::stepped_deck [regsub -line {^C_qn .*$} $bench_lines ""]}
} -match glob -result "*holds 3 of the four bench capacitors"

test quadrature-driven-1 {Q's tank and kick go, the drive and the common mode come} -body {
    set text [::margintune::quadrature::driven_deck $bench_lines]
    list [regexp -line {^(XXLQ|C_qp|C_qn|IkickQ) } $text] [regexp -line {^XQ } $text] \
        [regexp -line {^Vqp qp 0 sin\(\{vcm\} \{amp\} \{fdrive\} 0 0 0\)$} $text] \
        [regexp -line {^Vqn qn 0 sin\(\{vcm\} \{-amp\} \{fdrive\} 0 0 0\)$} $text] \
        [regexp -line {^meas tran common_mode avg common } $text]
} -result {0 1 1 1 1}

test quadrature-driven-2 {a bench without Q's kick fails} -body {
    failure {::margintune::quadrature::driven_deck [regsub -line {^IkickQ .*$} $bench_lines ""]}
} -match glob -result "*lacks some of*found Vsupply, XXLQ, C_qp, C_qn, vq"

test quadrature-crossing-1 {the phase crossing 90 degrees between two drive frequencies, and its fall there} -body {
    lassign [::margintune::quadrature::crossing {{2.400e9 100.0} {2.402e9 94.0} {2.404e9 86.0} {2.406e9 70.0}} i_leads_q] frequency fall
    list [format %.4f [expr {$frequency * 1e-9}]] [format %.2f [expr {$fall * 1e6}]]
} -result {2.4030 4.00}

test quadrature-crossing-2 {just above 90 at the last point, or just below at the first, has no crossing} -body {
    list [failure {::margintune::quadrature::crossing {{2.400e9 100.0} {2.402e9 90.01}} i_leads_q}] \
        [failure {::margintune::quadrature::crossing {{2.400e9 89.99} {2.402e9 80.0}} i_leads_q}] \
        [lindex [::margintune::quadrature::crossing {{2.400e9 100.0} {2.402e9 90.0}} i_leads_q] 0]
} -match glob -result {{*no drive frequency from 2.4e+09 to 2.402e+09 Hz*across 90 degrees} {*across 90 degrees} 2402000000.0}

test quadrature-crossing-3 {the opposite stated sequence crosses -90 degrees} -body {
    format %.4f [expr {[lindex [::margintune::quadrature::crossing {{2.400e9 -80.0} {2.402e9 -100.0}} q_leads_i] 0] * 1e-9}]
} -result 2.4010

test quadrature-crossing-4 {a single point or falling frequencies fail} -body {
    list [failure {::margintune::quadrature::crossing {{2.400e9 100.0}} i_leads_q}] \
        [failure {::margintune::quadrature::crossing {{2.402e9 100.0} {2.400e9 80.0}} i_leads_q}]
} -match glob -result {{*has 1 points*} {*do not rise*}}

test quadrature-agrees-1 {a factor of two just inside and just past, in both orders, and a swapped sense} -body {
    list [::margintune::quadrature::agrees 2.0 1.0] [::margintune::quadrature::agrees 2.01 1.0] \
        [::margintune::quadrature::agrees 1.0 2.0] [::margintune::quadrature::agrees 1.0 2.01] \
        [::margintune::quadrature::agrees -30.0 30.0]
} -result {1 0 1 0 0}

test quadrature-agrees-2 {a missing or zero figure fails} -body {
    list [failure {::margintune::quadrature::agrees "" 1.0}] [failure {::margintune::quadrature::agrees 1.0 0}]
} -match glob -result {{*cannot compare*} {*cannot compare*}}

test quadrature-prediction-misses-1 {a figure outside the factor is a miss under its corner's name} -body {
    set prediction [dict create tt [dict create offset_predicted 0.36 offset_bench 0.32 offset_agrees 1 \
        sensitivity_predicted 39.0 sensitivity_bench -34.0 sensitivity_agrees 0]]
    ::margintune::quadrature::prediction_misses $prediction
} -result {quadrature-predicted-sensitivity-tt {predicted 39 against -34 on the bench}}

# the default build's quad step
set out [fixture]
set starts [::margintune::util::read_dict [file join $out quad starts.tcl] starts]

test quadrature-count-1 {every start at every corner and code} -body {
    llength [dict get $starts rows]
} -result [expr {[llength [dict get $spec corners]] * 9}]

foreach row [dict get $starts rows] {
    set name quadrature-[dict get $row corner]-[dict get $row code]-[dict get $row start]
    test $name "two cores at [dict get $row corner], code [dict get $row code], [dict get $row start] start, settle in the stated sequence within $::margintune::quadrature::settle_cycles cycles" -body [list \
        list [dict exists $row phase] [expr {[dict exists $row sense] ? [dict get $row sense] : 0}] \
            [expr {[dict exists $row cycles] && [dict get $row cycles] <= $::margintune::quadrature::settle_cycles}]] -result {1 1 1}
}

set slowest [::margintune::quadrature::slowest [dict get $starts decays]]
foreach name $::margintune::quadrature::locked {
    test quadrature-tau-$name "the slowest time constant of the phase at $name stays under [format %.0f [expr {$::margintune::quadrature::tau_limit * 1e9}]] ns" -body [list \
        expr {[dict get $slowest $name tau] ne "" && [dict get $slowest $name tau] <= $::margintune::quadrature::tau_limit}] -result 1
}

test quadrature-network-1 {each coupling gate has a divider of its own at the coupling bias with the budget's Thevenin resistance} -body {
    set text [::margintune::quadrature::deck $out]
    set found {}
    foreach gate {gip gin gqp gqn} {
        regexp -line "^XRt_$gate vdd $gate 0 rppd w=(\\S+) l=(\\S+)" $text -> top_w top_l
        regexp -line "^XRl_$gate $gate 0 0 rppd w=(\\S+) l=(\\S+)" $text -> low_w low_l
        set values {}
        foreach {w l} [list $top_w $top_l $low_w $low_l] {
            set w [::margintune::util::si $w]
            lappend values [expr {70e-6 / $w + 260.0 * [::margintune::util::si $l] / ($w + 6e-9)}]
        }
        lassign $values top low
        lappend found [near [expr {$top * $low / ($top + $low)}] [::margintune::tank::budget coupling_resistor] 0.02] [near [expr {$low / ($top + $low)}] 0.52 0.01]
    }
    list $found [regexp {\ycb\y} $text]
} -result {{1 1 1 1 1 1 1 1} 0}

test quadrature-benches-1 {the starts' bench holds ideal tank capacitors, the Monte Carlo's the bank and varactor cells} -body {
    set plain [::margintune::quadrature::deck $out]
    set cells [::margintune::quadrature::deck $out 0 1]
    list [regexp -all -line {^Xbank_[iq] } $plain] [regexp -all -line {^Xbank_[iq] } $cells] [regexp -all -line {^Xvar_[iq] } $cells] \
        [regexp -all -line {^C_[iq][pn] \S+ 0 \{cquad\}} $plain] [regexp -all -line {^C_[iq][pn] \S+ 0 \{cfixed\}} $cells]
} -result {0 2 2 4 4}

test quadrature-benches-2 {every Monte Carlo sample runs on the bench with the cells} -body {
    lassign [::margintune::quadrature::sample_jobs $spec $out] jobs keys
    list [llength $jobs] [llength [lsearch -all -regexp [lmap job $jobs {lindex $job 1}] {(?n)^Xbank_q qp qn }]]
} -result {130 130}

set prediction [::margintune::util::read_dict [file join $out quad prediction.tcl] prediction]

foreach name $::margintune::quadrature::locked {
    test quadrature-predicted-$name "the predicted offset and sensitivity at $name agree with two cores within the factor, in the same sense" -body [list \
        list [dict get $prediction $name offset_agrees] [dict get $prediction $name sensitivity_agrees]] -result {1 1}
}

cleanupTests
