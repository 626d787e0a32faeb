namespace eval ::margintune::swing {
    namespace import ::margintune::util::fail
    variable codes {0 31}
    variable step 8e-12
    variable stop 70e-9

    # The period is read between these rising crossings, after the amplitude
    # has settled and before the stop at the lowest frequency the plan allows.
    variable first_rise 40
    variable last_rise 120

    # The sizing steps measure again until no figure moves by more than
    # this, within a fixed count of passes.
    variable settled 3e-15
    variable passes 4
}

# One core on an ideal tank: the spiral as its inductance at the predicted
# frequency, the bench capacitance and the spiral's Cout on each output, and
# the tank's differential loss as one resistor. A bare inductor across the
# outputs leaves the symmetric operating point singular, so 10 mohm sits in
# series with it, which moves the frequency by under 0.01 %, and the solver
# starts from the tables' operating point.
proc ::margintune::swing::deck {sizes} {
    variable step
    variable stop
    variable first_rise
    variable last_rise
    set count [expr {$last_rise - $first_rise}]
    set lines [list "* one core on an ideal tank, written by margintune" ".include corner.inc" \
        ".nodeset v(outp)={vout} v(outn)={vout} v(tail)={vtail}"]
    lappend lines {*}[::margintune::xschem::core_expected [dict create core $sizes]]
    lappend lines \
        "Vsupply vdd 0 {vdd}" \
        "Itail vdd tail {itail}" \
        "X1 tail outp outn cb cb cb cb 0 core" \
        "Vcoupling cb 0 {vcb}" \
        "L1 outp middle {ltank}" \
        "Rseries middle outn 0.01" \
        "R1 outp outn {rtank}" \
        "C1 outp 0 {ctank}" \
        "C2 outn 0 {ctank}" \
        "Ikick outn outp sin(0 1e-3 {fkick} 0 2e9 0)" \
        ".control" \
        [format "tran %.4g %.4g 0 %.4g" $step $stop $step] \
        "let vd = v(outp) - v(outn)" \
        "let middle = (v(outp) + v(outn)) / 2" \
        "meas tran period trig vd val=0 rise=$first_rise targ vd val=0 rise=$last_rise" \
        [format "meas tran amplitude pp vd from=%.4g to=%.4g" [expr {$stop / 2.0}] $stop] \
        [format "meas tran common avg middle from=%.4g to=%.4g" [expr {$stop / 2.0}] $stop] \
        "let frequency = $count / period" \
        "print frequency amplitude common" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# the tank at one code: the built cells' figures where the design holds them,
# the plan's budget otherwise
proc ::margintune::swing::tank_parts {spec design name code} {
    set plan [dict get $design plan]
    if {[dict exists $plan tank]} {
        set tank [dict get $plan tank]
    } else {
        set tank [::margintune::core::budget_tank $spec $design]
    }
    if {![dict exists $tank bank $name $code c] || ![dict exists $tank varactor $name c]} {
        fail "the tank has no figures at $name, code $code"
    }
    set bank [dict get $tank bank $name $code]
    set varactor [dict get $tank varactor $name]
    return [list [dict get $bank c] [dict get $bank q] [dict get $varactor c] [dict get $varactor q]]
}

proc ::margintune::swing::include {corner point tank frequency} {
    dict with tank {}
    set lines [list [::margintune::spec::libraries $corner] ".temp [dict get $corner temp]"]
    lappend lines [format ".param vdd=%.4f itail=%.6e vcb=%.4f fkick=%.6e vout=%.4f vtail=%.4f" [dict get $corner vdd] \
        [dict get $point current] [dict get $point coupling_bias] $frequency [dict get $point vout] [dict get $point vtail]]
    lappend lines [format ".param ltank=%.6e rtank=%.6e ctank=%.6e" $inductance $resistance $capacitance]
    return "[join $lines \n]\n"
}

# The capacitance that the devices add on each output over the swing, above
# their capacitance at the bias point, from the oscillation frequency of one
# core on an ideal tank at every corner and at codes 0 and 31. Each corner
# runs at its calibrated current where the design holds one, at the design
# current otherwise.
proc ::margintune::swing::measure {spec out design folder} {
    variable codes
    dict unset design swing
    set spiral [dict get $design spiral]
    set predictions [::margintune::core::predict $spec $out $spiral $design $codes]
    set sizes [dict get $design sizes]
    set deck [deck $sizes]
    set jobs {}
    set tanks {}
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        set current [dict get $design current]
        if {[dict exists $design calibrated $name current]} {
            set current [dict get $design calibrated $name current]
        }
        set point [::margintune::core::operate $sizes [::margintune::core::tables $out $corner] $current [dict get $corner vdd]]
        foreach code $codes {
            set bench [dict get $predictions corner $name code $code bench]
            set frequency [::margintune::core::tank_frequency $spiral $corner [expr {$bench + [dict get $point node]}]]
            set model [::margintune::core::spiral_at $spiral $corner $frequency]
            lassign [tank_parts $spec $design $name $code] bank bank_q varactor varactor_q
            set resistance [::margintune::tank::parallel [dict get $model Rp] \
                [::margintune::tank::loss $bank $bank_q $frequency] [::margintune::tank::loss $varactor $varactor_q $frequency]]
            set tank [dict create inductance [dict get $model L] resistance $resistance \
                capacitance [expr {$bench + [dict get $model Cout]}] \
                small_signal [expr {$bench + [dict get $model Cout] + [dict get $point node]}]]
            lappend tanks [list $name $code $tank]
            lappend jobs [list [file join $folder $name.$code] $deck {frequency amplitude common} \
                [dict create corner.inc [include $corner $point $tank $frequency]]]
        }
    }
    set results [::margintune::ngspice::run_pool $jobs]
    set swing [dict create]
    foreach item $tanks result $results {
        lassign $item name code tank
        set frequency [dict get $result frequency]
        set amplitude [dict get $result amplitude]
        if {$frequency <= 0 || $amplitude < 0.1} {
            fail [format "the core on an ideal tank at %s, code %s, reads %.4g Hz with %.3g V peak to peak" $name $code $frequency $amplitude]
        }
        set total [::margintune::tank::capacitance [dict get $tank inductance] $frequency]
        dict set swing $name $code [expr {$total - [dict get $tank small_signal]}]
        dict set swing $name amplitude_$code [expr {$amplitude / 2.0}]
        dict set swing $name common_$code [dict get $result common]
    }
    return $swing
}

# the added capacitance at a code, linear in the code between 0 and 31
proc ::margintune::swing::at {swing name code} {
    if {![dict exists $swing $name 0] || ![dict exists $swing $name 31]} {
        fail "the swing figures have no codes 0 and 31 at $name"
    }
    set low [dict get $swing $name 0]
    set high [dict get $swing $name 31]
    return [expr {$low + ($high - $low) * $code / 31.0}]
}

# the largest move of any figure between two passes
proc ::margintune::swing::moved {before after} {
    variable codes
    if {$before eq ""} {
        return Inf
    }
    set largest 0.0
    dict for {name entry} $after {
        foreach code $codes {
            if {![dict exists $before $name $code]} {
                return Inf
            }
            set largest [expr {max($largest, abs([dict get $entry $code] - [dict get $before $name $code]))}]
        }
    }
    return $largest
}
