# The loop gain's control section: the tank frequency where the admittance is
# real, then the passive reference at zero tail current at that frequency.
proc ::margintune::core::loop_gain_control {devices figures {before {}}} {
    return ".control
${before}ac lin 2001 1.2e9 4.2e9
let y = 1/(v(outp)-v(outn))
let yr = real(y)
let yi = imag(y)
meas ac tank_frequency when yi=0 cross=1
meas ac g_total find yr at=tank_frequency
set f0 = \"\$&tank_frequency\"
set gt = \"\$&g_total\"
${devices}alter itail dc = 0
ac lin 2001 1.2e9 4.2e9
let yp = 1/(v(outp)-v(outn))
let ypr = real(yp)
meas ac g_passive find ypr at=\$f0
let loop_gain = (g_passive - \$gt)/g_passive
echo tank_frequency = \$f0
${figures}.endc
"
}

# bench instances shared by the core benches: supply, tail source, core, tank
proc ::margintune::core::bench_common {spiral tail} {
    dict with spiral {}
    set geometry [dict get $spiral geometry]
    set instances [list \
        [dict create symbol vsource name Vsupply props {value {{vdd}}} pins {p vdd m 0}] \
        [dict create symbol core name X1 pins {TAIL tail OUTP outp OUTN outn CP cb CN cb DP cb DN cb VSS 0}] \
        [dict create symbol vsource name Vcoupling props {value {{vcb}}} pins {p cb m 0}] \
        [dict create symbol spiral_inductor name XL1 props [list w [dict get $geometry w] s [dict get $geometry s] d [dict get $geometry d] nr_r [dict get $geometry nr_r]] \
            pins {P outp M outn B 0}] \
        [dict create symbol capa name C1 props {value {{cbank}}} pins {p outp m 0}] \
        [dict create symbol capa name C2 props {value {{cbank}}} pins {p outn m 0}]]
    if {$tail eq "current"} {
        lappend instances [dict create symbol isource name Itail props {value {{itail}}} pins {p vdd m tail}]
    } else {
        lappend instances [dict create symbol vsource name Vtail props {value {{vtail_forced}}} pins {p tail m 0}]
    }
    return $instances
}

# the three core benches as {name instances code}
proc ::margintune::core::benches {spiral} {
    set geometry [dict get $spiral geometry]
    set benches {}

    set op {.include corner.inc
.control
op
let core_current = -i(vsupply)
let v_tail = v(tail)
let dac_headroom = v(vdd) - v(tail)
let dac_margin = dac_headroom - dac_allowance
let v_out = v(outp)
let v_source = v(x1.sp)
print core_current v_tail dac_headroom dac_margin v_out v_source
.endc
}
    lappend benches [list tb_core_op [bench_common $spiral current] [list control $op]]

    set forced {.include corner.inc
.control
op
let core_current = -i(vtail)
print core_current
.endc
}
    lappend benches [list tb_core_vtail [bench_common $spiral voltage] [list control $forced]]

    # A second spiral beside the tank gives the spiral's own admittance, so the
    # devices' conductance and capacitance are separated in the same run.
    set devices {let w = 2*pi*frequency
let ys = 1/(v(sa)-v(sb))
let cb = @c1[capacitance]
let yd = y - ys - j(w*cb/2)
let gd = real(yd)
let cd = imag(yd)/w
meas ac g_devices find gd at=tank_frequency
meas ac c_devices find cd at=tank_frequency
set gdv = "$&g_devices"
set cdv = "$&c_devices"
}
    set figures {let g_over_c = -$gdv/$cdv
echo g_total = $gt
echo g_devices = $gdv
echo c_devices = $cdv
print g_passive loop_gain g_over_c
}
    set ac ".include corner.inc\n[loop_gain_control $devices $figures]"
    set instances [bench_common $spiral current]
    lappend instances [dict create symbol isource name Iac props {value {dc 0 ac 1}} pins {p outn m outp}] \
        [dict create symbol spiral_inductor name XL2 props [list w [dict get $geometry w] s [dict get $geometry s] d [dict get $geometry d] nr_r [dict get $geometry nr_r]] \
            pins {P sa M sb B 0}] \
        [dict create symbol isource name Iac2 props {value {dc 0 ac 1}} pins {p sb m sa}] \
        [dict create symbol res name Rsa props {value 1e9} pins {P sa M 0}] \
        [dict create symbol res name Rsb props {value 1e9} pins {P sb M 0}]
    lappend benches [list tb_core_ac $instances [list control $ac]]
    return $benches
}

# The sign-off's core bench: the same tank and drive, design values written in,
# since signoff supplies the models, temperature and supply of each corner. It
# runs on the extracted netlist, which holds the wiring, so the wiring budget
# stays out of its bench capacitance.
proc ::margintune::core::signoff_bench {spiral predictions plan} {
    set load [expr {[dict get $predictions load] - [::margintune::tank::budget wiring]}]
    set values [format ".param itail=%.6e cbank=%.6e vcb={%.4f*vdd}" [dict get $predictions current] \
        [bench_capacitance $plan [dict get $predictions fill] $load 15 1.0 tt] [::margintune::tank::budget coupling_bias]]
    set operating {op
let core_current = -i(vsupply)
let dac_headroom = v(vdd) - v(tail)
print core_current dac_headroom
}
    set control [loop_gain_control {} {print loop_gain
} $operating]
    set instances [bench_common $spiral current]
    lappend instances [dict create symbol isource name Iac props {value {dc 0 ac 1}} pins {p outn m outp}]
    return [list tb_core_signoff $instances [list values $values control $control]]
}

proc ::margintune::core::write_benches {spec out} {
    set spiral [spiral_design $out]
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set decks {}
    foreach bench [concat [benches $spiral] [list [signoff_bench $spiral $predictions [dict get $design plan]]]] {
        lassign $bench name instances code
        lappend decks [::margintune::xschem::bench_deck $out $name $instances $code]
    }
    return $decks
}

# the corner's models, temperature and bench parameters, included by every bench
proc ::margintune::core::corner_include {spec out corner prediction code plan fill load {name ""}} {
    set lines [list "* corner include written by margintune check"]
    lappend lines [::margintune::spec::libraries $corner]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include [file join $out spiral models spiral.spice]"
    lappend lines [::margintune::spiral::spice_parameter $corner]
    lappend lines [format ".param vdd=%.4f itail=%.6e vtail_forced=%.6f cbank=%.6e" \
        [dict get $corner vdd] [dict get $prediction current] [dict get $prediction vtail] [bench_capacitance $plan $fill $load $code [dict get $prediction mim] $name]]
    lappend lines [format ".param vcb=%.4f" [coupling_bias [dict get $corner vdd]]]
    lappend lines [format ".csparam dac_allowance=%.3f" [dac_allowance $corner]]
    return "[join $lines \n]\n"
}

# The DAC stays in saturation with its allowance at every corner but the cold
# slow one, where the plan lets it enter triode down to its floor.
proc ::margintune::core::dac_allowance {corner} {
    if {[dict get $corner process] eq "ss" && [dict get $corner temp] < 0} {
        return [::margintune::tank::budget dac_triode]
    }
    return [::margintune::tank::budget dac_allowance]
}


# run the core benches at every corner and compare with the predictions
proc ::margintune::core::check {spec out reduced} {
    variable codes
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    set plan [dict get $design plan]
    set decks [file join $out views decks]
    set folder [file join $out check]
    file delete -force $folder

    set jobs {}
    set keys {}
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        set prediction [dict get $predictions corner $name]
        foreach {bench expect} {tb_core_op {core_current v_tail dac_headroom dac_margin} tb_core_vtail {core_current}} {
            set deck [::margintune::util::read_file [file join $decks $bench.spice]]
            set rundir [file join $folder runs $name.$bench]
            lappend jobs [list $rundir $deck $expect]
            lappend keys [list $name $bench]
        }
        foreach code $codes {
            set deck [::margintune::util::read_file [file join $decks tb_core_ac.spice]]
            set rundir [file join $folder runs $name.ac$code]
            lappend jobs [list $rundir $deck {tank_frequency loop_gain g_over_c g_passive}]
            lappend keys [list $name ac$code]
        }
    }

    set results [run_benches $jobs $keys $spec $out $predictions $plan]
    set measured [dict create]
    foreach key $keys result $results {
        dict set measured {*}$key $result
    }

    set invariants [compare $spec $predictions $measured]
    ::margintune::util::write_file [file join $folder measured.tcl] "# generated by margintune check\n$measured\n"
    ::margintune::util::write_file [file join $folder invariants.tcl] "# generated by margintune check\n[list rows $invariants]\n"
    ::margintune::util::write_file [file join $folder invariants.md] [invariant_table $invariants]
    puts [invariant_table $invariants]
    return [dict create invariants $invariants]
}

# The failing comparisons under the names that tests/invariants.test gives
# them, since one list of misses serves the tests and the steps.
proc ::margintune::core::misses {result} {
    set found [dict create]
    foreach row [dict get $result invariants] {
        if {![dict get $row pass]} {
            set figure [string map {tank_frequency frequency core_current current loop_gain loop-gain} [dict get $row figure]]
            dict lappend found invariant-$figure-[dict get $row corner] [format "code %s: predicted %.4g, ngspice %.4g" \
                [dict get $row code] [dict get $row predicted] [dict get $row measured]]
        }
    }
    return $found
}


proc ::margintune::core::run_benches {jobs keys spec out predictions plan} {
    set prepared {}
    foreach job $jobs key $keys {
        lassign $job rundir deck expect
        lassign $key name bench
        set code 15
        if {[regexp {^ac(\d+)$} $bench -> code]} {}
        set corner [::margintune::spec::corner $spec $name]
        set include [corner_include $spec $out $corner [dict get $predictions corner $name] $code $plan [dict get $predictions fill] [dict get $predictions load] $name]
        lappend prepared [list $rundir $deck $expect [dict create corner.inc $include]]
    }
    return [::margintune::ngspice::run_pool $prepared]
}

proc ::margintune::core::within {predicted measured tolerance} {
    if {$measured == 0} {
        return 0
    }
    return [expr {abs($predicted - $measured) <= $tolerance * abs($measured)}]
}

# the three invariants of the specification at every corner and code
proc ::margintune::core::compare {spec predictions measured} {
    variable codes
    set rows {}
    foreach name [dict get $spec corners] {
        set prediction [dict get $predictions corner $name]
        set current [dict get $measured $name tb_core_vtail core_current]
        lappend rows [dict create corner $name code - figure core_current \
            predicted [dict get $predictions current] measured $current tolerance 0.10 \
            pass [within [dict get $predictions current] $current 0.10]]
        foreach code $codes {
            set point [dict get $prediction code $code]
            set bench [dict get $measured $name ac$code]
            lappend rows [dict create corner $name code $code figure tank_frequency \
                predicted [dict get $point frequency] measured [dict get $bench tank_frequency] tolerance 0.05 \
                pass [within [dict get $point frequency] [dict get $bench tank_frequency] 0.05]]
            lappend rows [dict create corner $name code $code figure loop_gain \
                predicted [dict get $point loop_gain] measured [dict get $bench loop_gain] tolerance 0.15 \
                pass [within [dict get $point loop_gain] [dict get $bench loop_gain] 0.15]]
        }
    }
    return $rows
}

proc ::margintune::core::invariant_table {rows} {
    variable figures
    set text "| corner | code | figure | unit | predicted | ngspice | error | limit | result |\n|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        dict with row {}
        lassign [dict get $figures $figure] label unit scale
        set error [expr {$measured == 0 ? "n/a" : [format "%+.1f %%" [expr {100.0 * ($predicted - $measured) / $measured}]]}]
        append text [format "| %s | %s | %s | %s | %.3f | %.3f | %s | %.0f %% | %s |\n" $corner $code $label $unit \
            [expr {$predicted * $scale}] [expr {$measured * $scale}] $error [expr {100 * $tolerance}] [expr {$pass ? "pass" : "miss"}]]
    }
    return $text
}
