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

# The control section shared by the unit sweeps and the cell's bench, which
# set vtop and amplitude with .csparam. At each VTUNE point the AC
# capacitance of OUTP, then the transient with the differential swing, read
# from the fundamental of the current over whole periods. A second pair of
# sources (rf) is read when the deck has one.
proc ::margintune::varactor::control {{rf 0}} {
    variable frequency
    variable points
    variable periods
    variable read_periods
    variable time_step
    set stop [format %.9g [expr {$periods / $frequency}]]
    set from [format %.9g [expr {($periods - $read_periods) / $frequency}]]
    set span [format %.9g [expr {$read_periods / $frequency}]]
    set f [format %.6g $frequency]
    set text ".control\n"
    append text "let w = 2*pi*$f\n"
    append text "let index = 0\n"
    append text "while index < $points\n"
    append text "  let vt = index*vtop/[expr {$points - 1}]\n"
    append text "  alter vt dc = \$&vt\n"
    append text "  ac lin 1 $f $f\n"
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
    append text "  tran [format %.6g $time_step] $stop 0 [format %.6g $time_step]\n"
    append text "  let ic = -i(vp)*cos(w*time)\n"
    append text "  let is = -i(vp)*sin(w*time)\n"
    append text "  meas tran a1 integ ic from=$from to=$stop\n"
    append text "  meas tran b1 integ is from=$from to=$stop\n"
    append text "  let c_tran = 2*a1/$span/(amplitude*w)\n"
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

# the corner, the common mode and the swing, as the bench and the unit decks read them
proc ::margintune::varactor::corner_include {corner vcm swing} {
    set lines [list [::margintune::spec::libraries $corner] ".temp [dict get $corner temp]"]
    lappend lines [format ".param vdd=%.4f vcm=%.4f amplitude=%.6g" [dict get $corner vdd] $vcm [expr {$swing / 2.0}]]
    lappend lines [format ".csparam vtop=%.4f amplitude=%.6g" [dict get $corner vdd] [expr {$swing / 2.0}]]
    return "[join $lines \n]\n"
}

# the two outputs in antiphase about the common mode
proc ::margintune::varactor::sources {{suffix ""}} {
    variable frequency
    set f [format %.6g $frequency]
    return [list \
        "Vp$suffix outp$suffix 0 dc {vcm} ac 1 sin({vcm} {amplitude} $f 0 0 0)" \
        "Vn$suffix outn$suffix 0 dc {vcm} ac 1 180 sin({vcm} {amplitude} $f 0 0 180)"]
}

# the unit deck of one form at one corner and swing; the inversion-mode
# form carries a second pair in the kit's RF mode for its loss
proc ::margintune::varactor::unit_deck {name corner vcm swing} {
    variable unit_fingers
    set rf [expr {$name eq "inversion_nmos"}]
    set lines [list "* varactor unit sweep, $name" [string trimright [corner_include $corner $vcm $swing]]]
    lappend lines "Vdd vdd 0 {vdd}" "Vt vtune 0 dc 0" {*}[sources]
    lappend lines {*}[unit_lines $name $unit_fingers outp p] {*}[unit_lines $name $unit_fingers outn n]
    if {$rf} {
        lappend lines {*}[sources rf]
        lappend lines {*}[unit_lines $name $unit_fingers outprf prf " rfmode=1"] {*}[unit_lines $name $unit_fingers outnrf nrf " rfmode=1"]
    }
    return "[join $lines \n]\n[control $rf].end\n"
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

# the largest step between neighbouring codes of the bank step's
# predictions at a corner
proc ::margintune::varactor::largest_step {bank name} {
    if {![dict exists $bank corner $name]} {
        fail "varactor: the bank step's predictions have no corner $name"
    }
    return [::margintune::bank::largest_step [dict get $bank corner $name]]
}

# fingers of the chosen form for the range, from its least range per finger
proc ::margintune::varactor::fingers_for {need per_finger} {
    if {$per_finger <= 0} {
        fail "varactor: the unit's range is [format %.3g $per_finger] F per finger, not positive"
    }
    return [expr {max(2, int(ceil($need / $per_finger - 1e-9)))}]
}

# The tank's common mode at a corner: the mean of the oscillation's at codes
# 0 and 31 where the plan measured it, the core's predicted operating point
# otherwise. With the full swing the common mode sits tens of millivolts
# under the operating point, which moves the varactor's range.
proc ::margintune::varactor::common_mode {predictions name {swing ""}} {
    if {[dict exists $swing $name common_0] && [dict exists $swing $name common_31]} {
        return [expr {([dict get $swing $name common_0] + [dict get $swing $name common_31]) / 2.0}]
    }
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
    set predictions [::margintune::util::read_dict [file join $out plan predictions.tcl] predictions]
    set design [::margintune::util::read_dict [file join $out plan design.tcl] design]
    set swing_figures [expr {[dict exists $design swing] ? [dict get $design swing] : ""}]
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
            set vcm [common_mode $predictions $corner_name $swing_figures]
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

    # the fingers for the rule at every corner, the most of them kept
    set chosen [choose $all]
    set bank [::margintune::bank::read_predictions $out]
    set needs [dict create]
    set count 0
    foreach name [dict get $spec corners] {
        set corner_step [largest_step $bank $name]
        set corner_need [expr {[::margintune::tank::budget varactor_margin] * $corner_step}]
        lassign [least_range [dict get $all $chosen $name]] corner_swing corner_range
        dict set needs $name $corner_need
        set corner_count [fingers_for $corner_need [expr {$corner_range / $unit_fingers}]]
        if {$corner_count > $count} {
            set count $corner_count
            set governing $name
        }
    }
    set mim [::margintune::tank::mim_factor [dict get $spec kit] [dict get [::margintune::spec::corner $spec $governing] cap]]
    set step [largest_step $bank $governing]
    set need [dict get $needs $governing]
    lassign [least_range [dict get $all $chosen $governing]] swing unit_range
    set sizes [dict create form $chosen w [expr {$count * $finger}] l [dict get $forms $chosen l] ng $count]
    set result [dict create sizes $sizes governing $governing needs $needs step $step need $need mim $mim swing $swing \
        unit_range $unit_range range [expr {$unit_range * $count / $unit_fingers}] \
        vcm [dict map {name point} [dict get $predictions corner] {common_mode $predictions $name $swing_figures}]]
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

# device name and the output its gate sits on
proc ::margintune::varactor::devices {} {
    return {MV1 OUTP MV2 OUTN}
}

proc ::margintune::varactor::expected_lines {sizes} {
    variable ports
    set lines [list ".subckt varactor [join [lmap port $ports {lindex $port 0}]]"]
    foreach {name out} [devices] {
        lappend lines "X$name VTUNE $out VTUNE VSS sg13_lv_nmos w=[micron [dict get $sizes w]] l=[micron [dict get $sizes l]] ng=[dict get $sizes ng] m=1"
    }
    lappend lines .ends
    return $lines
}

proc ::margintune::varactor::instances {sizes} {
    set instances {}
    foreach {name out} [devices] {
        lappend instances [dict create symbol sg13g2_pr/sg13_lv_nmos.sym name $name \
            props [list model sg13_lv_nmos spiceprefix X w [micron [dict get $sizes w]] l [micron [dict get $sizes l]] ng [dict get $sizes ng] m 1] \
            pins [dict create D VTUNE G $out S VTUNE B VSS]]
    }
    return $instances
}

# symbol, schematic and netlist of the cell, and its C-V bench
proc ::margintune::varactor::views {spec out} {
    variable ports
    variable frequency
    set sizes [read_sizes $out]
    set folder [file join $out views xschem]
    set spice [file join $out views netlist varactor.spice]
    file mkdir $folder
    ::margintune::xschem::symbol [file join $folder varactor.sym] varactor $ports
    ::margintune::xschem::schematic [file join $folder varactor.sch] $ports [instances $sizes]
    ::margintune::xschem::netlist [file join $folder varactor.sch] $spice 1

    # the netlist must say what LVS expects, line for line
    set found {}
    foreach line [split [::margintune::util::read_file $spice] \n] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {[regexp {^(\.subckt|\.ends|X)} $line]} {
            lappend found $line
        }
    }
    set expected [expected_lines $sizes]
    if {$found ne $expected} {
        fail "varactor netlist $spice reads '[join $found {; }]', not '[join $expected {; }]'"
    }

    set f [format %.6g $frequency]
    set instances [list \
        [dict create symbol varactor name Xvar pins {OUTP outp OUTN outn VTUNE vtune VSS 0}] \
        [dict create symbol vsource name Vt props {value {dc 0}} pins {p vtune m 0}] \
        [dict create symbol vsource name Vp props [list value "dc {vcm} ac 1 sin({vcm} {amplitude} $f 0 0 0)"] pins {p outp m 0}] \
        [dict create symbol vsource name Vn props [list value "dc {vcm} ac 1 180 sin({vcm} {amplitude} $f 0 0 180)"] pins {p outn m 0}]]
    set deck [::margintune::xschem::bench_deck $out tb_varactor_cv $instances [list control ".include corner.inc\n[control]"]]
    return [list $spice [file join $folder varactor.sym] [file join $folder varactor.sch] $deck]
}

# the cell's bench at every corner: the plan's two swings and a small one
proc ::margintune::varactor::check {spec out} {
    variable swings
    variable small_swing
    set design [load $out]
    set deck [::margintune::util::read_file [file join $out views decks tb_varactor_cv.spice]]
    set folder [file join $out check]
    set jobs {}
    set keys {}
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        foreach swing [concat $small_swing $swings] {
            set include [corner_include $corner [dict get $design vcm $name] $swing]
            lappend jobs [list [file join $folder runs $name.varactor$swing] $deck [expected] [dict create corner.inc $include]]
            lappend keys [list $name $swing]
        }
    }
    set measured [dict create]
    foreach key $keys values [::margintune::ngspice::run_pool $jobs] {
        dict set measured {*}$key [sweep_of $values]
    }
    set rows [compare $spec $design $measured]
    ::margintune::util::write_file [file join $folder varactor.tcl] "# generated by margintune check\n[list measured $measured rows $rows]\n"
    ::margintune::util::write_file [file join $folder varactor.md] [check_table $rows]
    puts [check_table $rows]
    return $rows
}

# The predicted capacitance, the unit's AC figure scaled to the cell, against
# the cell's transient at a small swing; the cell's fall with VTUNE at the
# plan's swings; its least range at every corner against the need there.
proc ::margintune::varactor::compare {spec design measured {tolerance 0.10}} {
    variable points
    variable small_swing
    variable swings
    set middle [expr {($points - 1) / 2}]
    set rows {}
    foreach name [dict get $spec corners] {
        set small [dict get $measured $name $small_swing]
        foreach {label index} [list 0 0 mid $middle vdd [expr {$points - 1}]] {
            set predicted [dict get $design predictions $name $label c_ac]
            set found [lindex [dict get $small c_tran] $index]
            lappend rows [dict create corner $name figure capacitance vtune $label predicted $predicted measured $found \
                limit $tolerance pass [::margintune::core::within $predicted $found $tolerance]]
        }
        set by_swing [dict create]
        foreach swing $swings {
            dict set by_swing $swing [dict get $measured $name $swing]
        }
        set problems [rises [dict create $name $by_swing]]
        lappend rows [dict create corner $name figure falls vtune - predicted 1 measured [expr {[llength $problems] == 0}] \
            limit 1 pass [expr {[llength $problems] == 0}] details $problems]
        lassign [least_range $by_swing] swing least
        set need [dict get $design needs $name]
        lappend rows [dict create corner $name figure range vtune - predicted $need measured $least \
            limit $need pass [expr {$least >= $need}]]
    }
    return $rows
}

proc ::margintune::varactor::check_table {rows} {
    set text "| corner | figure | VTUNE | predicted | ngspice | limit | result |\n|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        dict with row {}
        switch -- $figure {
            capacitance {
                set values [list [format "%.2f fF" [expr {$predicted * 1e15}]] [format "%.2f fF" [expr {$measured * 1e15}]] [format "%.0f %%" [expr {100 * $limit}]]]
            }
            range {
                set values [list [format "%.2f fF" [expr {$predicted * 1e15}]] [format "%.2f fF" [expr {$measured * 1e15}]] [format "at least %.2f fF" [expr {$limit * 1e15}]]]
            }
            default {
                set values [list yes [expr {$measured ? "yes" : "no"}] "no rise"]
            }
        }
        append text "| $corner | $figure | $vtune | [join $values { | }] | [expr {$pass ? "pass" : "miss"}] |\n"
    }
    return $text
}

# failing rows under the names that tests/misses would list them by
proc ::margintune::varactor::misses {rows} {
    set found [dict create]
    foreach row $rows {
        if {![dict get $row pass]} {
            dict lappend found varactor-[dict get $row figure]-[dict get $row corner] \
                [format "VTUNE %s: predicted %.4g, ngspice %.4g" [dict get $row vtune] [dict get $row predicted] [dict get $row measured]]
        }
    }
    return $found
}
