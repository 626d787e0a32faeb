namespace eval ::margintune::varactor {
    namespace import ::margintune::util::fail
    variable frequency 2.45e9
    variable points 13
    variable sizing_corner ss_hot

    # differential peak swings: the plan's two ends, and a small one for the
    # comparison of the transient with the AC figure
    variable swings {0.6 1.0}
    variable small_swing 0.02

    # transient: whole periods after the start, read over the last four
    variable periods 15
    variable read_periods 4
    variable time_step 2e-12

    # every unit has five 2 um fingers per output
    variable finger 2e-6
    variable unit_fingers 5

    # The forms in the plan's order of preference. The plain pMOS is swept as
    # the reference and is never chosen.
    variable preference {mim_pmos inversion_nmos}
    variable forms {
        mim_pmos {
            label "pMOS gate through cap_cmim, biased from VTUNE"
            l 0.3e-6 mim 10e-6 bias_l 20e-6 bias_w 0.15e-6
        }
        inversion_nmos {
            label "inversion-mode nMOS, source and drain on VTUNE"
            l 0.3e-6
        }
        plain_pmos {
            label "plain pMOS, source, drain and well on VTUNE"
            l 0.3e-6
        }
    }
    variable ports {{OUTP inout} {OUTN inout} {VTUNE in} {VSS inout}}
}

proc ::margintune::varactor::form {name} {
    variable forms
    if {![dict exists $forms $name]} {
        fail "varactor: no form '$name'"
    }
    return [dict get $forms $name]
}

proc ::margintune::varactor::micron {value} {
    return [::margintune::xschem::micron $value]
}

# one output's devices of a form, with the output node and its suffix
proc ::margintune::varactor::unit_lines {name fingers out suffix {extra ""}} {
    variable finger
    set form [form $name]
    set w [micron [expr {$finger * $fingers}]]
    set l [micron [dict get $form l]]
    switch -- $name {
        mim_pmos {
            set side [micron [dict get $form mim]]
            set bias_l [micron [dict get $form bias_l]]
            set bias_w [micron [dict get $form bias_w]]
            return [list \
                "XC$suffix $out g$suffix cap_cmim w=$side l=$side" \
                "XV$suffix vdd g$suffix vdd vdd sg13_lv_pmos w=$w l=$l ng=$fingers" \
                "XBN$suffix g$suffix vdd vtune 0 sg13_lv_nmos w=$bias_w l=$bias_l" \
                "XBP$suffix g$suffix 0 vtune vdd sg13_lv_pmos w=$bias_w l=$bias_l"]
        }
        inversion_nmos {
            return [list "XV$suffix vtune $out vtune 0 sg13_lv_nmos w=$w l=$l ng=$fingers$extra"]
        }
        plain_pmos {
            return [list "XV$suffix vtune $out vtune vtune sg13_lv_pmos w=$w l=$l ng=$fingers"]
        }
    }
}

# The control section shared by the unit sweeps and the cell's bench. At
# each VTUNE point the AC capacitance of OUTP, then the transient with the
# differential swing, read from the fundamental of the current over whole
# periods. A second pair of sources (rf) is read when the deck has one.
proc ::margintune::varactor::control {vdd swing {rf 0}} {
    variable frequency
    variable points
    variable periods
    variable read_periods
    variable time_step
    set stop [expr {$periods / $frequency}]
    set from [expr {($periods - $read_periods) / $frequency}]
    set amplitude [expr {$swing / 2.0}]
    set last [expr {$points - 1}]
    set text ".control\n"
    append text "let w = 2*pi*[format %.6g $frequency]\n"
    append text "let index = 0\n"
    append text "while index < $points\n"
    append text "  let vt = index*[format %.6g $vdd]/$last\n"
    append text "  alter vt dc = \$&vt\n"
    append text "  ac lin 1 [format %.6g $frequency] [format %.6g $frequency]\n"
    append text "  let y = -i(vp)\n"
    append text "  let c_ac = imag(y)/w\n"
    append text "  let q_ac = imag(y)/real(y)\n"
    append text "  echo vtune_\$&index = \$&vt\n"
    append text "  echo c_ac_\$&index = \$&c_ac\n"
    append text "  echo q_ac_\$&index = \$&q_ac\n"
    if {$rf} {
        append text "  let yr = -i(vprf)\n"
        append text "  let c_rf = imag(yr)/w\n"
        append text "  let q_rf = imag(yr)/real(yr)\n"
        append text "  echo c_rf_\$&index = \$&c_rf\n"
        append text "  echo q_rf_\$&index = \$&q_rf\n"
    }
    append text "  tran [format %.6g $time_step] [format %.6g $stop] 0 [format %.6g $time_step]\n"
    append text "  let ic = -i(vp)*cos(w*time)\n"
    append text "  let is = -i(vp)*sin(w*time)\n"
    append text "  meas tran a1 integ ic from=[format %.9g $from] to=[format %.9g $stop]\n"
    append text "  meas tran b1 integ is from=[format %.9g $from] to=[format %.9g $stop]\n"
    append text "  let c_tran = 2*a1/[format %.9g [expr {$stop - $from}]]/([format %.6g $amplitude]*w)\n"
    append text "  let q_tran = a1/b1\n"
    append text "  echo c_tran_\$&index = \$&c_tran\n"
    append text "  echo q_tran_\$&index = \$&q_tran\n"
    append text "  destroy all\n"
    append text "  let index = index + 1\n"
    append text "end\n"
    append text "echo sweep_done = 1\n"
    append text ".endc\n"
    return $text
}

# sources shared by the unit sweeps and the cell's bench
proc ::margintune::varactor::sources {vdd vcm swing {suffix ""}} {
    variable frequency
    set amplitude [format %.6g [expr {$swing / 2.0}]]
    set f [format %.6g $frequency]
    set vcm [format %.4f $vcm]
    return [list \
        "Vp$suffix outp$suffix 0 dc $vcm ac 1 sin($vcm $amplitude $f 0 0 0)" \
        "Vn$suffix outn$suffix 0 dc $vcm ac 1 180 sin($vcm $amplitude $f 0 0 180)"]
}

proc ::margintune::varactor::corner_lines {corner} {
    return [list [::margintune::spec::libraries $corner] ".temp [dict get $corner temp]"]
}

# the unit deck of one form at one corner and swing; the inversion-mode
# form carries a second pair in the kit's RF mode for its loss
proc ::margintune::varactor::unit_deck {name corner vcm swing} {
    variable unit_fingers
    set vdd [dict get $corner vdd]
    set lines [list "* varactor unit sweep, $name" {*}[corner_lines $corner]]
    lappend lines "Vdd vdd 0 [format %.4f $vdd]" "Vt vtune 0 dc 0" {*}[sources $vdd $vcm $swing]
    lappend lines {*}[unit_lines $name $unit_fingers outp p] {*}[unit_lines $name $unit_fingers outn n]
    set rf [expr {$name eq "inversion_nmos"}]
    if {$rf} {
        lappend lines {*}[sources $vdd $vcm $swing rf]
        lappend lines {*}[unit_lines $name $unit_fingers outprf prf " rfmode=1"] {*}[unit_lines $name $unit_fingers outnrf nrf " rfmode=1"]
    }
    return "[join $lines \n]\n[control $vdd $swing $rf].end\n"
}

# the figures of one sweep as lists over the VTUNE points
proc ::margintune::varactor::sweep_of {values {keys {c_ac q_ac c_tran q_tran}}} {
    variable points
    set sweep [dict create]
    foreach key [concat vtune $keys] {
        set list {}
        for {set index 0} {$index < $points} {incr index} {
            if {![dict exists $values ${key}_$index]} {
                fail "varactor: the sweep printed no ${key}_$index"
            }
            set value [dict get $values ${key}_$index]
            if {![string is double -strict $value] || $value != $value} {
                fail "varactor: the sweep printed ${key}_$index = $value"
            }
            lappend list $value
        }
        dict set sweep $key $list
    }
    foreach key $keys {
        if {[string match c_* $key]} {
            foreach value [dict get $sweep $key] {
                if {$value <= 0} {
                    fail "varactor: the sweep's $key reads $value, not a positive capacitance"
                }
            }
        }
    }
    return $sweep
}

proc ::margintune::varactor::expected {{keys {c_ac q_ac c_tran q_tran}}} {
    variable points
    set names {sweep_done}
    for {set index 0} {$index < $points} {incr index} {
        foreach key [concat vtune $keys] {
            lappend names ${key}_$index
        }
    }
    return $names
}

# the first VTUNE index whose capacitance lies above the one before, or -1
proc ::margintune::varactor::rise {values} {
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values [expr {$index - 1}]]} {
            return $index
        }
    }
    return -1
}

# capacitance at VTUNE 0 less that at VDD
proc ::margintune::varactor::range {values} {
    return [expr {[lindex $values 0] - [lindex $values end]}]
}

# the least large-signal range over the entries of a dict of sweeps, and its key
proc ::margintune::varactor::least_range {sweeps} {
    set least ""
    dict for {key sweep} $sweeps {
        set value [range [dict get $sweep c_tran]]
        if {$least eq "" || $value < [lindex $least 1]} {
            set least [list $key $value]
        }
    }
    if {$least eq ""} {
        fail "varactor: no sweep to take a range from"
    }
    return $least
}

# why a form fails to fall with VTUNE, or nothing; sweeps are corner -> swing -> sweep
proc ::margintune::varactor::rises {sweeps} {
    set found {}
    dict for {corner by_swing} $sweeps {
        dict for {swing sweep} $by_swing {
            foreach key {c_ac c_tran} {
                set index [rise [dict get $sweep $key]]
                if {$index >= 0} {
                    lappend found [format "%s %s at %s, %.3g V: %.2f fF after %.2f fF" $key $corner \
                        [expr {$key eq "c_ac" ? "AC" : "swing $swing V"}] [lindex [dict get $sweep vtune] $index] \
                        [expr {[lindex [dict get $sweep $key] $index] * 1e15}] [expr {[lindex [dict get $sweep $key] [expr {$index - 1}]] * 1e15}]]
                }
            }
        }
    }
    return $found
}

# the first form in the plan's order whose sweeps all fall with VTUNE
proc ::margintune::varactor::choose {all} {
    variable preference
    foreach name $preference {
        if {![dict exists $all $name]} {
            fail "varactor: no sweeps of the form $name"
        }
        if {![llength [rises [dict get $all $name]]]} {
            return $name
        }
    }
    fail "varactor: no form falls with VTUNE at every corner: [join [lmap name $preference {format "%s (%s)" $name [lindex [rises [dict get $all $name]] 0]}] {; }]"
}

# the largest step between neighbouring bank codes on each output: one LSB
# of the bank's range, at the corner's MIM factor
proc ::margintune::varactor::largest_step {plan mim} {
    return [expr {$mim * [dict get $plan bank_on] / 31.0}]
}

# fingers of the chosen form for the range, from its least range per finger
proc ::margintune::varactor::fingers_for {need per_finger} {
    if {$per_finger <= 0} {
        fail "varactor: the unit's range is [format %.3g $per_finger] F per finger, not positive"
    }
    return [expr {max(2, int(ceil($need / $per_finger - 1e-9)))}]
}

# tank's common mode at a corner, from the core's predicted operating point
proc ::margintune::varactor::common_mode {predictions name} {
    if {![dict exists $predictions corner $name vout]} {
        fail "varactor: the size step's predictions have no output voltage at $name"
    }
    return [dict get $predictions corner $name vout]
}

# a unit sweep at every corner and swing for every form, then the choice and size
proc ::margintune::varactor::size {spec out} {
    variable forms
    variable swings
    variable unit_fingers
    variable finger
    variable sizing_corner
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    if {$sizing_corner ni [dict get $spec corners]} {
        fail "varactor: the sizing needs corner '$sizing_corner' in the specification's list"
    }
    set folder [file join $out varactor]
    file delete -force [file join $folder runs]

    set jobs {}
    set keys {}
    foreach name [dict keys $forms] {
        foreach corner_name [dict get $spec corners] {
            set corner [::margintune::spec::corner $spec $corner_name]
            set vcm [common_mode $predictions $corner_name]
            foreach swing $swings {
                set keys_printed {c_ac q_ac c_tran q_tran}
                if {$name eq "inversion_nmos"} {
                    lappend keys_printed c_rf q_rf
                }
                set rundir [file join $folder runs $name.$corner_name.$swing]
                lappend jobs [list $rundir [unit_deck $name $corner $vcm $swing] [expected $keys_printed]]
                lappend keys [list $name $corner_name $swing $keys_printed]
            }
        }
    }
    set results [::margintune::ngspice::run_pool $jobs]
    set all [dict create]
    foreach key $keys values $results {
        lassign $key name corner_name swing keys_printed
        dict set all $name $corner_name $swing [sweep_of $values $keys_printed]
    }

    set chosen [choose $all]
    set mim [::margintune::tank::mim_factor [dict get $spec kit] [dict get [::margintune::spec::corner $spec $sizing_corner] cap]]
    set step [largest_step [dict get $design plan] $mim]
    set need [expr {[::margintune::tank::budget varactor_margin] * $step}]
    lassign [least_range [dict get $all $chosen $sizing_corner]] swing unit_range
    set count [fingers_for $need [expr {$unit_range / $unit_fingers}]]
    set sizes [dict create form $chosen w [expr {$count * $finger}] l [dict get $forms $chosen l] ng $count]
    set result [dict create sizes $sizes step $step need $need mim $mim swing $swing \
        unit_range $unit_range range [expr {$unit_range * $count / $unit_fingers}] \
        msb [expr {16.0 * $step}] vcm [dict map {name point} [dict get $predictions corner] {dict get $point vout}]]
    dict set result predictions [predict $spec [dict get $all $chosen] $count]
    dict set result qualified [dict map {name sweeps} $all {expr {[llength [rises $sweeps]] == 0}}]
    dict set result rises [dict map {name sweeps} $all {rises $sweeps}]

    ::margintune::util::write_file [file join $folder sweeps.tcl] "# generated by margintune varactor\n$all\n"
    ::margintune::util::write_file [file join $folder sizes.tcl] "# generated by margintune varactor, do not edit\n[list varactor $sizes]\n"
    ::margintune::util::write_file [file join $folder design.tcl] "# generated by margintune varactor\n$result\n"
    ::margintune::util::write_file [file join $folder sweeps.md] [sweep_table $spec $all]
    puts [sweep_table $spec $all]
    return $result
}

# the chosen unit's figures scaled to the cell at VTUNE 0, VDD/2 and VDD
proc ::margintune::varactor::predict {spec sweeps count} {
    variable unit_fingers
    variable points
    set scale [expr {double($count) / $unit_fingers}]
    set middle [expr {($points - 1) / 2}]
    set result [dict create]
    dict for {corner by_swing} $sweeps {
        set swing_sweeps [dict values $by_swing]
        foreach {label index} [list 0 0 mid $middle vdd [expr {$points - 1}]] {
            set first [lindex $swing_sweeps 0]
            set entry [dict create vtune [lindex [dict get $first vtune] $index] \
                c_ac [expr {$scale * [lindex [dict get $first c_ac] $index]}] q_ac [lindex [dict get $first q_ac] $index]]
            if {[dict exists $first c_rf]} {
                dict set entry c_rf [expr {$scale * [lindex [dict get $first c_rf] $index]}]
                dict set entry q_rf [lindex [dict get $first q_rf] $index]
            }
            dict for {swing sweep} $by_swing {
                dict set entry c_tran $swing [expr {$scale * [lindex [dict get $sweep c_tran] $index]}]
                dict set entry q_tran $swing [lindex [dict get $sweep q_tran] $index]
            }
            dict set result $corner $label $entry
        }
        lassign [least_range $by_swing] swing least
        dict set result $corner range [expr {$scale * $least}]
        dict set result $corner range_swing $swing
    }
    return $result
}

proc ::margintune::varactor::load {out} {
    return [::margintune::util::read_dict [file join $out varactor design.tcl] "varactor design"]
}

proc ::margintune::varactor::read_sizes {out} {
    set path [file join $out varactor sizes.tcl]
    set body [::margintune::util::read_dict $path "varactor sizes"]
    if {![dict exists $body varactor]} {
        fail "varactor sizes $path are garbled"
    }
    set sizes [dict get $body varactor]
    foreach key {w l ng} {
        if {![dict exists $sizes $key] || ![string is double -strict [dict get $sizes $key]] || [dict get $sizes $key] <= 0} {
            fail "varactor sizes $path have no $key"
        }
    }
    if {![dict exists $sizes form] || [dict get $sizes form] ne "inversion_nmos"} {
        fail "varactor sizes $path name a form the cell is not drawn for"
    }
    return $sizes
}

# per form and corner: C and Q at VTUNE 0, VDD/2 and VDD, AC and each swing
proc ::margintune::varactor::sweep_table {spec all} {
    variable points
    variable unit_fingers
    variable finger
    set middle [expr {($points - 1) / 2}]
    set text "Per output, unit of $unit_fingers fingers of [format %.0f [expr {$finger * 1e6}]] um. C in fF at VTUNE 0, VDD/2 and VDD.\n\n"
    append text "| form | corner | sweep | C at 0 | C at VDD/2 | C at VDD | range | Q at 0 | Q at VDD | falls |\n|---|---|---|---|---|---|---|---|---|---|\n"
    dict for {name by_corner} $all {
        foreach corner [dict get $spec corners] {
            set by_swing [dict get $by_corner $corner]
            set first [lindex [dict values $by_swing] 0]
            set rows [list [list AC [dict get $first c_ac] [dict get $first q_ac]]]
            dict for {swing sweep} $by_swing {
                lappend rows [list "$swing V" [dict get $sweep c_tran] [dict get $sweep q_tran]]
            }
            foreach row $rows {
                lassign $row label c q
                append text [format "| %s | %s | %s | %.1f | %.1f | %.1f | %.1f | %.0f | %.0f | %s |\n" $name $corner $label \
                    [expr {[lindex $c 0] * 1e15}] [expr {[lindex $c $middle] * 1e15}] [expr {[lindex $c end] * 1e15}] \
                    [expr {[range $c] * 1e15}] [lindex $q 0] [lindex $q end] [expr {[rise $c] < 0 ? "yes" : "no"}]]
            }
        }
    }
    return $text
}
