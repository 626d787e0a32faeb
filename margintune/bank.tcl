namespace eval ::margintune::bank {
    namespace import ::margintune::util::fail
    variable bits 5
    variable frequency 2.45e9

    # The core's loop gain was closed on the plan's bank Q of 30, so each
    # output keeps at least that at every code and corner. A wider switch or
    # a stronger pull-up would buy Q with more code-0 capacitance.
    variable q_target 30
    variable margin 1.03

    # drawing limits: the kit's MIM rules, its 5 nm grid and the smallest
    # contacted finger that the generator draws without a dogbone
    variable grid 5e-9
    variable mim_min 1.14e-6
    variable mim_max 75e-6
    variable length_min 0.13e-6
    variable narrow_width 0.15e-6
    variable switch_fingers 2

    # the complement and drive inverters, the same in every bit
    variable inverters {
        complement {n {w 0.5e-6 l 0.13e-6} p {w 1.0e-6 l 0.13e-6}}
        drive      {n {w 1.0e-6 l 0.13e-6} p {w 2.0e-6 l 0.13e-6}}
    }


    variable ports {{OUTP inout} {OUTN inout} {B0 in} {B1 in} {B2 in} {B3 in} {B4 in} {VDD inout} {VSS inout}}
    variable states {switch_on switch_off down_on down_off up_on up_off}
}

proc ::margintune::bank::omega {} {
    variable frequency
    return [expr {2.0 * 3.14159265358979 * $frequency}]
}

proc ::margintune::bank::on_grid {value {grid ""}} {
    if {$grid eq ""} {
        set grid $::margintune::bank::grid
    }
    return [expr {$grid * ceil($value / $grid - 1e-6)}]
}

# area and perimeter coefficients of the kit's MIM model at a cap corner
proc ::margintune::bank::mim_coefficients {kit corner} {
    set models [file join $kit libs.tech ngspice models]
    set path [file join $models capacitors_mod.lib]
    if {![file readable $path]} {
        fail "bank: the kit's MIM model $path cannot be read"
    }
    set text [::margintune::util::read_file $path]
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $text -> body]
        || ![regexp -nocase {CJSW\s*=\s*([0-9.eE+-]+)} $body -> perimeter]
        || ![string is double -strict $perimeter]} {
        fail "bank: the kit's MIM model in $path gives no perimeter coefficient"
    }
    set factor [::margintune::tank::mim_factor $kit $corner]
    set typical [file join $models cornerCAP.lib]
    set area_typ ""
    set section ""
    foreach line [split [::margintune::util::read_file $typical] \n] {
        regexp -nocase {^\s*\.lib\s+cap_(\w+)\s*$} $line -> section
        if {$section eq "typ" && [regexp -nocase {^\s*\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)\s*$} $line -> value]} {
            set area_typ $value
        }
    }
    if {![string is double -strict $area_typ] || $area_typ <= 0} {
        fail "bank: the kit's MIM corners $typical give no typical area coefficient"
    }
    return [dict create area [expr {$factor * $area_typ}] perimeter $perimeter]
}

# capacitance of a MIM unit from the kit's model, temperature left out
proc ::margintune::bank::mim_unit {coefficients w l} {
    return [expr {[dict get $coefficients area] * $w * $l * 1e12 + [dict get $coefficients perimeter] * 2.0 * ($w + $l) * 1e6}]
}

# the side of a square unit for a capacitance, on the grid and within the rules
proc ::margintune::bank::unit_side {coefficients capacitance} {
    variable mim_min
    variable mim_max
    set a [expr {[dict get $coefficients area] * 1e12}]
    set p [expr {4.0 * [dict get $coefficients perimeter] * 1e6}]
    set side [expr {(-$p + sqrt($p * $p + 4.0 * $a * $capacitance)) / (2.0 * $a)}]
    set side [on_grid $side]
    if {$side < $mim_min || $side * $side < 1.3e-12} {
        fail "bank: a MIM unit of [format %.2f [expr {$capacitance * 1e15}]] fF is under the kit's smallest MIM ([format %.2f [expr {$mim_min * 1e6}]] um and 1.3 um2)"
    }
    if {$side > $mim_max} {
        fail "bank: a MIM unit of [format %.1f [expr {$capacitance * 1e15}]] fF is over the kit's largest MIM"
    }
    return $side
}

# every device of the cell as {name model pins w l ng}, bit by bit
proc ::margintune::bank::devices {sizes} {
    variable bits
    variable inverters
    check_sizes $sizes
    set result {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set scale [expr {1 << $bit}]
        set switch [dict get $sizes switch]
        set down [dict get $sizes pulldown]
        set up [dict get $sizes pullup]
        lappend result [list MS$bit sg13_lv_nmos [list BP$bit G$bit BN$bit VSS] \
            [expr {$scale * [dict get $switch w]}] [dict get $switch l] [expr {$scale * [dict get $switch ng]}]]
        foreach side {P N} {
            lappend result [list MD$side$bit sg13_lv_nmos [list B$side$bit G$bit VSS VSS] \
                [expr {$scale * [dict get $down w]}] [dict get $down l] 1]
            lappend result [list MU$side$bit sg13_lv_pmos [list B$side$bit G$bit VDD VDD] \
                [expr {$scale * [dict get $up w]}] [dict get $up l] 1]
        }
        foreach {stage in out} [list complement B$bit NB$bit drive NB$bit G$bit] {
            set n [dict get $inverters $stage n]
            set p [dict get $inverters $stage p]
            set prefix [expr {$stage eq "complement" ? "MI" : "MR"}]
            lappend result [list ${prefix}N$bit sg13_lv_nmos [list $out $in VSS VSS] [dict get $n w] [dict get $n l] 1]
            lappend result [list ${prefix}P$bit sg13_lv_pmos [list $out $in VDD VDD] [dict get $p w] [dict get $p l] 1]
        }
    }
    return $result
}

# MIM units as {name top bottom}: the top plate on the output, 2^bit on each side
proc ::margintune::bank::capacitors {} {
    variable bits
    set result {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        for {set unit 0} {$unit < (1 << $bit)} {incr unit} {
            lappend result [list CP${bit}_$unit OUTP BP$bit] [list CN${bit}_$unit OUTN BN$bit]
        }
    }
    return $result
}

proc ::margintune::bank::check_sizes {sizes} {
    variable length_min
    variable narrow_width
    if {[catch {dict size $sizes}]} {
        fail "bank sizes are garbled"
    }
    foreach {group keys} {unit {w l} switch {w l ng} pulldown {w l} pullup {w l}} {
        foreach key $keys {
            if {![dict exists $sizes $group $key]} {
                fail "bank sizes have no $group $key"
            }
            set value [dict get $sizes $group $key]
            if {![string is double -strict $value] || $value <= 0} {
                fail "bank size $group $key is '$value', not a positive number"
            }
            if {$key in {w l} && $value > 1e-3} {
                fail "bank size $group $key is $value, not in metres"
            }
            if {$key eq "l" && $group ne "unit" && $value < $length_min - 1e-12} {
                fail "bank size $group l is $value, under the kit's 0.13 um"
            }
            if {$key eq "w" && $group ne "unit" && $value < $narrow_width - 1e-12} {
                fail "bank size $group w is $value, under the kit's 0.15 um"
            }
        }
    }
    set ng [dict get $sizes switch ng]
    if {![string is integer -strict $ng]} {
        fail "bank size switch ng is '$ng', not a whole number"
    }
}

# complex admittances as {re im}
proc ::margintune::bank::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc ::margintune::bank::cscale {a k} {
    return [list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]]
}

proc ::margintune::bank::cinverse {a} {
    lassign $a re im
    set magnitude [expr {$re * $re + $im * $im}]
    if {$magnitude == 0} {
        fail "bank: an admittance of zero has no impedance"
    }
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# two admittances in series
proc ::margintune::bank::series {a b} {
    return [cinverse [cadd [cinverse $a] [cinverse $b]]]
}

# The characterisation deck: each bit's switch, pull-down and pull-up in both
# states at the cell's DC bias, and one MIM unit, each driven alone at 2.45 GHz.
# The switch sees the two outputs' antiphase drive on its two sides, as in
# the QVCO, so its half admittance carries the virtual ground at its middle.
proc ::margintune::bank::characterisation_deck {sizes corner} {
    variable bits
    variable frequency
    set lines [list "* bank device characterisation at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"]
    lappend lines [::margintune::spec::libraries $corner]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines "vsupply vdd 0 {vdd}"
    set names {}
    set devices [devices $sizes]
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach device $devices {
            lassign $device name model pins w l ng
            set size "w=[format %.6g $w] l=[format %.6g $l] ng=$ng"
            switch -glob -- $name "MS$bit" {
                foreach {state gate bias} {switch_on vdd 0 switch_off 0 {{vdd}}} {
                    set node ${state}_$bit
                    lappend lines "v${node}_a ${node}_a 0 dc $bias ac 1" "v${node}_b ${node}_b 0 dc $bias ac 1 180"
                    lappend lines "x$node ${node}_a $gate ${node}_b 0 $model $size"
                    lappend names $node
                }
            } "MDP$bit" {
                foreach {state gate bias} {down_on vdd 0 down_off 0 {{vdd}}} {
                    set node ${state}_$bit
                    lappend lines "v${node}_a ${node}_a 0 dc $bias ac 1"
                    lappend lines "x$node ${node}_a $gate 0 0 $model $size"
                    lappend names $node
                }
            } "MUP$bit" {
                foreach {state gate bias} {up_on 0 {{vdd}} up_off vdd 0} {
                    set node ${state}_$bit
                    lappend lines "v${node}_a ${node}_a 0 dc $bias ac 1"
                    lappend lines "x$node ${node}_a $gate vdd vdd $model $size"
                    lappend names $node
                }
            }
        }
    }
    lappend lines "vmim_a mim_a 0 dc 0 ac 1"
    lappend lines "xmim mim_a 0 cap_cmim w=[format %.6g [dict get $sizes unit w]] l=[format %.6g [dict get $sizes unit l]]"
    lappend names mim
    lappend lines ".control" "ac lin 1 $frequency $frequency"
    foreach name $names {
        lappend lines "let y_$name = -i(v${name}_a)" "let re_$name = real(y_$name)" "let im_$name = imag(y_$name)" "print re_$name im_$name"
    }
    lappend lines "echo characterised = 1" ".endc" ".end"
    return [list [join $lines \n]\n $names]
}

proc ::margintune::bank::characterise {spec sizes folder} {
    set jobs {}
    foreach name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $name]
        lassign [characterisation_deck $sizes $corner] deck names
        set expect {characterised}
        foreach item $names {
            lappend expect re_$item im_$item
        }
        lappend jobs [list [file join $folder $name] $deck $expect]
    }
    set results [::margintune::ngspice::run_pool $jobs]
    set table [dict create]
    foreach name [dict get $spec corners] values $results {
        set entry [dict create]
        foreach item $names {
            dict set entry $item [list [dict get $values re_$item] [dict get $values im_$item]]
        }
        dict set table $name $entry
    }
    return $table
}

# one bit's admittance on each output in one state, from the devices' figures
proc ::margintune::bank::bit_admittance {figures bit on} {
    if {$on} {
        set parts [list switch_on_$bit down_on_$bit up_off_$bit]
    } else {
        set parts [list switch_off_$bit down_off_$bit up_on_$bit]
    }
    set node {0.0 0.0}
    foreach part $parts {
        if {![dict exists $figures $part]} {
            fail "bank: the characterisation has no figure '$part'"
        }
        set node [cadd $node [dict get $figures $part]]
    }
    if {![dict exists $figures mim]} {
        fail "bank: the characterisation has no figure 'mim'"
    }
    set mim [cscale [dict get $figures mim] [expr {1 << $bit}]]
    return [series $mim $node]
}

proc ::margintune::bank::figure {admittance} {
    lassign $admittance re im
    if {$re <= 0 || $im <= 0} {
        fail "bank: an output admittance of $re + j$im is not a lossy capacitance"
    }
    return [dict create c [expr {$im / [omega]}] q [expr {$im / $re}]]
}

# capacitance and Q of each output at every code of one corner
proc ::margintune::bank::codes {figures} {
    variable bits
    set result [dict create]
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set total {0.0 0.0}
        for {set bit 0} {$bit < $bits} {incr bit} {
            set total [cadd $total [bit_admittance $figures $bit [expr {($code >> $bit) & 1}]]]
        }
        dict set result $code [figure $total]
    }
    return $result
}

# each bit's step over code 0, and its margin over the sum of the lower steps
proc ::margintune::bank::margins {table} {
    variable bits
    set result {}
    set lower 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        foreach code [list 0 [expr {1 << $bit}]] {
            if {![dict exists $table $code c] || ![string is double -strict [dict get $table $code c]]} {
                fail "bank: the table has no capacitance at code $code"
            }
        }
        set step [expr {[dict get $table [expr {1 << $bit}] c] - [dict get $table 0 c]}]
        lappend result [dict create bit $bit step $step lower $lower margin [expr {$step - $lower}]]
        set lower [expr {$lower + $step}]
    }
    return $result
}

# largest capacitance between neighbouring codes
proc ::margintune::bank::largest_step {table} {
    variable bits
    set largest ""
    for {set code 1} {$code < (1 << $bits)} {incr code} {
        foreach key [list $code [expr {$code - 1}]] {
            if {![dict exists $table $key c]} {
                fail "bank: the table has no capacitance at code $key"
            }
        }
        set step [expr {[dict get $table $code c] - [dict get $table [expr {$code - 1}] c]}]
        if {$largest eq "" || $step > $largest} {
            set largest $step
        }
    }
    return $largest
}

# the corner with the least range from code 0 to code 31
proc ::margintune::bank::least_range {tables} {
    variable bits
    set least ""
    set where ""
    set top [expr {(1 << $bits) - 1}]
    dict for {name table} $tables {
        set range [expr {[dict get $table $top c] - [dict get $table 0 c]}]
        if {$least eq "" || $range < $least} {
            set least $range
            set where $name
        }
    }
    if {$where eq ""} {
        fail "bank: no corner to take the range from"
    }
    return [list $where $least]
}

proc ::margintune::bank::least_q {tables} {
    set least ""
    set where ""
    dict for {name table} $tables {
        dict for {code entry} $table {
            if {$least eq "" || [dict get $entry q] < $least} {
                set least [dict get $entry q]
                set where [list $name $code]
            }
        }
    }
    return [list $where $least]
}

# the checks that must close, each a failure naming its figure
proc ::margintune::bank::problems {spec plan tables} {
    variable q_target
    set problems {}
    set span [expr {[dict get $plan total_low] - [dict get $plan total_high]}]

    # 31 steps over the span at the lowest-capacitance corner
    lassign [least_range $tables] corner range
    if {$range < $span} {
        lappend problems [format "the 31 steps cover %.1f fF at %s, under the span's %.1f fF" [expr {$range * 1e15}] $corner [expr {$span * 1e15}]]
    }

    # each bit's step over the sum of the lower ones, off-state included
    dict for {name table} $tables {
        foreach row [margins $table] {
            if {[dict get $row bit] > 0 && [dict get $row margin] <= 0} {
                lappend problems [format "bit %d steps %.2f fF at %s, not over the lower bits' %.2f fF" \
                    [dict get $row bit] [expr {[dict get $row step] * 1e15}] $name [expr {[dict get $row lower] * 1e15}]]
            }
        }
    }

    # Q at every code and corner
    lassign [least_q $tables] where least
    if {$least < $q_target} {
        lappend problems [format "Q of %.1f at %s code %s, under %d" $least [lindex $where 0] [lindex $where 1] $q_target]
    }
    return $problems
}

# The unit covers the span at the lowest-capacitance corner, the switch
# gives the on-state Q, and the pull-up's length the off-state Q. Each pass
# characterises the devices at every corner and rescales the three.
proc ::margintune::bank::design {spec out plan} {
    variable q_target
    variable margin
    variable switch_fingers
    variable narrow_width
    variable length_min
    variable bits
    set kit [dict get $spec kit]
    set span [expr {[dict get $plan total_low] - [dict get $plan total_high]}]
    set steps [expr {(1 << $bits) - 1}]
    set nominal [mim_coefficients $kit typ]

    # first guesses: a sixth of the unit lost to the off state, 900 ohm um
    set unit [expr {1.2 * $span / $steps / 0.9}]
    set switch_width [expr {900e-6 * [omega] * $unit * $q_target}]
    set pullup_length 5e-6
    set history {}
    for {set pass 0} {$pass < 8} {incr pass} {
        set side [unit_side $nominal $unit]
        set finger [on_grid [expr {$switch_width / $switch_fingers}]]
        set sizes [dict create \
            unit [dict create w $side l $side] \
            switch [dict create w [expr {$finger * $switch_fingers}] l $length_min ng $switch_fingers] \
            pulldown [dict create w $narrow_width l $length_min] \
            pullup [dict create w $narrow_width l [on_grid $pullup_length 10e-9]]]
        set figures [characterise $spec $sizes [file join $out bank runs pass$pass]]
        set tables [dict create]
        set q_on Inf
        set q_off Inf
        dict for {name entry} $figures {
            dict set tables $name [codes $entry]
            for {set bit 0} {$bit < $bits} {incr bit} {
                set q_on [expr {min($q_on, [dict get [figure [bit_admittance $entry $bit 1]] q])}]
                set q_off [expr {min($q_off, [dict get [figure [bit_admittance $entry $bit 0]] q])}]
            }
        }
        lassign [least_range $tables] corner range
        lappend history [list $side [dict get $sizes switch w] [dict get $sizes pullup l] $range $q_on $q_off]
        set grow [expr {$span * $margin / $range}]
        set widen [expr {$q_target * $margin / $q_on}]
        set lengthen [expr {($q_target * $margin / $q_off) ** 0.6}]
        if {abs($grow - 1.0) < 0.015 && abs($widen - 1.0) < 0.015 && abs($lengthen - 1.0) < 0.015} {
            break
        }
        set unit [expr {$unit * $grow}]
        set switch_width [expr {$switch_width * $widen * $grow}]
        set pullup_length [expr {$pullup_length * $lengthen}]
    }
    return [dict create sizes $sizes figures $figures tables $tables history $history span $span]
}

proc ::margintune::bank::format_sizes {sizes} {
    variable inverters
    set text "# generated by margintune bank, do not edit\nbank \{\n"
    foreach group {unit switch pulldown pullup} {
        set entry {}
        dict for {key value} [dict get $sizes $group] {
            lappend entry $key [expr {$key eq "ng" ? $value : [format %.6g $value]}]
        }
        append text "    $group [list $entry]\n"
    }
    append text "\}\n"
    return $text
}

proc ::margintune::bank::read_sizes {out} {
    set path [file join $out bank sizes.tcl]
    if {![file readable $path]} {
        fail "bank sizes $path are missing, run 'margintune bank' first"
    }
    set body [::margintune::util::read_dict $path "bank sizes"]
    if {![dict exists $body bank] || [catch {dict size [dict get $body bank]}]} {
        fail "bank sizes $path are garbled"
    }
    set sizes [dict get $body bank]
    check_sizes $sizes
    return $sizes
}

proc ::margintune::bank::read_predictions {out} {
    set path [file join $out bank predictions.tcl]
    set body [::margintune::util::read_dict $path "bank predictions"]
    if {![dict exists $body corner]} {
        fail "bank predictions $path are garbled"
    }
    return $body
}

# the bank step: sizes, predictions and the table of both
proc ::margintune::bank::size {spec out} {
    set design [::margintune::util::read_dict [file join $out plan design.tcl] design]
    if {![dict exists $design plan total_low] || ![dict exists $design plan total_high]} {
        fail "bank: the size step's design has no plan"
    }
    set plan [dict get $design plan]
    set result [design $spec $out $plan]
    set sizes [dict get $result sizes]
    set tables [dict get $result tables]
    set problems [problems $spec $plan $tables]
    if {[llength $problems]} {
        fail "bank: a figure does not close: [join $problems {; }]"
    }
    set predictions [dict create span [dict get $result span] budget_off [dict get $plan bank_off] \
        budget_on [dict get $plan bank_on] \
        history [dict get $result history] figures [dict get $result figures] corner $tables]
    set folder [file join $out bank]
    ::margintune::util::write_file [file join $folder sizes.tcl] [format_sizes $sizes]
    ::margintune::util::write_file [file join $folder predictions.tcl] "# generated by margintune bank\n$predictions\n"
    ::margintune::util::write_file [file join $folder bank.md] [summary $spec $sizes $predictions]
    file delete -force [file join $folder runs]
    puts [summary $spec $sizes $predictions]
    return $predictions
}

proc ::margintune::bank::fF {value} {
    return [format %.1f [expr {$value * 1e15}]]
}

proc ::margintune::bank::um {value} {
    return [format %.3g [expr {$value * 1e6}]]
}

# the step's table: sizes, then C and Q per code at every corner, then margins
proc ::margintune::bank::summary {spec sizes predictions} {
    variable bits
    variable inverters
    set text "# Bank\n\n| device | W/um | L/um | in bit 0 | doubled each bit |\n|---|---|---|---|---|\n"
    set unit [dict get $sizes unit]
    append text "| MIM unit | [um [dict get $unit w]] | [um [dict get $unit l]] | 1 on each output | units |\n"
    foreach {label group} {switch switch pull-down pulldown pull-up pullup} {
        set entry [dict get $sizes $group]
        set ng [expr {[dict exists $entry ng] ? [dict get $entry ng] : 1}]
        append text "| $label | [um [dict get $entry w]] | [um [dict get $entry l]] | $ng finger(s) | width |\n"
    }
    foreach stage {complement drive} {
        foreach type {n p} {
            set entry [dict get $inverters $stage $type]
            append text "| $stage inverter $type | [um [dict get $entry w]] | [um [dict get $entry l]] | 1 | no |\n"
        }
    }
    set codes {0 1 2 4 8 15 16 31}
    append text "\n| corner | figure |[join [lmap code $codes {string cat " $code "}] |]|\n|---|---|[string repeat ---| [llength $codes]]\n"
    dict for {name table} [dict get $predictions corner] {
        append text "| $name | C/fF |[join [lmap code $codes {string cat " " [fF [dict get $table $code c]] " "}] |]|\n"
        append text "| $name | Q |[join [lmap code $codes {format " %.1f " [dict get $table $code q]}] |]|\n"
    }
    append text "\n| corner | step of bit 0 to 4 over code 0/fF | least margin over the lower steps/fF |\n|---|---|---|\n"
    dict for {name table} [dict get $predictions corner] {
        set rows [margins $table]
        set least [lindex [lsort -real [lmap row [lrange $rows 1 end] {dict get $row margin}]] 0]
        append text "| $name | [join [lmap row $rows {fF [dict get $row step]}] {, }] | [fF $least] |\n"
    }
    append text [format "\nThe span needs %s fF. The varactor step sizes the varactor on the largest step between neighbouring codes.\n" [fF [dict get $predictions span]]]
    return $text
}

proc ::margintune::bank::micron {value} {
    return "[format %.6g [expr {$value * 1e6}]]u"
}

# the schematic's instances: kit MOS and MIM symbols, one instance per unit
proc ::margintune::bank::instances {sizes} {
    set result {}
    foreach device [devices $sizes] {
        lassign $device name model pins w l ng
        set type [string range $model end-3 end]
        lassign $pins d g s b
        lappend result [dict create symbol sg13g2_pr/sg13_lv_$type.sym name $name \
            props [list model $model spiceprefix X w [micron $w] l [micron $l] ng $ng m 1] \
            pins [dict create D $d G $g S $s B $b]]
    }
    set unit [dict get $sizes unit]
    foreach capacitor [capacitors] {
        lassign $capacitor name top bottom
        lappend result [dict create symbol sg13g2_pr/cap_cmim.sym name $name \
            props [list model cap_cmim spiceprefix X w [micron [dict get $unit w]] l [micron [dict get $unit l]] m 1] \
            pins [dict create c0 $top c1 $bottom]]
    }
    return $result
}

# the lines that LVS matches the layout against
proc ::margintune::bank::expected {sizes} {
    variable ports
    set lines [list ".subckt bank [join [lmap port $ports {lindex $port 0}]]"]
    foreach device [devices $sizes] {
        lassign $device name model pins w l ng
        lappend lines "X$name [join $pins] $model w=[micron $w] l=[micron $l] ng=$ng m=1"
    }
    set unit [dict get $sizes unit]
    foreach capacitor [capacitors] {
        lassign $capacitor name top bottom
        lappend lines "X$name $top $bottom cap_cmim w=[micron [dict get $unit w]] l=[micron [dict get $unit l]] m=1"
    }
    lappend lines .ends
    return $lines
}

proc ::margintune::bank::views {out folder} {
    variable ports
    set sizes [read_sizes $out]
    set spice [file join $out views netlist bank.spice]
    ::margintune::xschem::symbol [file join $folder bank.sym] bank $ports
    ::margintune::xschem::schematic [file join $folder bank.sch] $ports [instances $sizes]
    ::margintune::xschem::netlist [file join $folder bank.sch] $spice 1
    ::margintune::xschem::expect_lines bank $spice [expected $sizes]
    return [list $spice [file join $folder bank.sym] [file join $folder bank.sch]]
}

# The bank alone at 2.45 GHz: the outputs driven in antiphase about the
# core's output voltage, each code set through the bit sources, the bottom
# plates biased by the cell's own pull devices as in the QVCO.
proc ::margintune::bank::bench {} {
    variable bits
    set instances [list \
        [dict create symbol vsource name Vsupply props {value {{vdd}}} pins {p vdd m 0}] \
        [dict create symbol vsource name Vp props {value {dc {vcm} ac 1}} pins {p outp m 0}] \
        [dict create symbol vsource name Vn props {value {dc {vcm} ac 1 180}} pins {p outn m 0}]]
    set pins [dict create OUTP outp OUTN outn VDD vdd VSS 0]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend instances [dict create symbol vsource name Vb$bit props [list value "{b$bit*vdd}"] pins [list p b$bit m 0]]
        dict set pins B$bit b$bit
    }
    lappend instances [dict create symbol bank name X1 pins $pins]
    set control ".include corner.inc\n.control\nlet w = 2*pi*$::margintune::bank::frequency\n"
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            append control "alterparam b$bit = [expr {($code >> $bit) & 1}]\n"
        }
        append control "reset\nac lin 1 $::margintune::bank::frequency $::margintune::bank::frequency\n"
        append control "let yp = -i(vp)\nlet yn = i(vn)\n"
        append control "let cp_$code = imag(yp)/w\nlet qp_$code = imag(yp)/real(yp)\n"
        append control "let cn_$code = imag(yn)/w\nlet qn_$code = imag(yn)/real(yn)\n"
        append control "print cp_$code qp_$code cn_$code qn_$code\n"
    }
    append control "echo bank_done = 1\n.endc\n"
    return [list tb_bank $instances [list control $control]]
}

proc ::margintune::bank::write_bench {out} {
    lassign [bench] name instances code
    return [::margintune::xschem::bench_deck $out $name $instances $code]
}

proc ::margintune::bank::bench_include {spec name vout} {
    variable bits
    set corner [::margintune::spec::corner $spec $name]
    set lines [list "* corner include written by margintune check"]
    lappend lines [::margintune::spec::libraries $corner]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines [format ".param vdd=%.4f vcm=%.4f" [dict get $corner vdd] $vout]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines ".param b$bit=0"
    }
    return "[join $lines \n]\n"
}

# the bank bench at every corner; the outputs sit at the core's predicted voltage
proc ::margintune::bank::measure {spec out folder} {
    variable bits
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set deck [::margintune::util::read_file [file join $out views decks tb_bank.spice]]
    set jobs {}
    set expect {bank_done}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        lappend expect cp_$code qp_$code cn_$code qn_$code
    }
    foreach name [dict get $spec corners] {
        set vout [dict get $predictions corner $name vout]
        lappend jobs [list [file join $folder runs $name.bank] $deck $expect [dict create corner.inc [bench_include $spec $name $vout]]]
    }
    set results [::margintune::ngspice::run_pool $jobs]
    set measured [dict create]
    foreach name [dict get $spec corners] values $results {
        for {set code 0} {$code < (1 << $bits)} {incr code} {
            foreach output {p n} {
                dict set measured $name $output $code [dict create c [dict get $values c${output}_$code] q [dict get $values q${output}_$code]]
            }
        }
    }
    ::margintune::util::write_file [file join $folder bank.tcl] "# generated by margintune check\n$measured\n"
    return $measured
}

# prediction against the bench, each output at each code and corner
proc ::margintune::bank::compare {predictions measured {c_tolerance 0.03} {q_tolerance 0.10}} {
    set rows {}
    dict for {name table} [dict get $predictions corner] {
        dict for {code predicted} $table {
            foreach output {p n} {
                if {![dict exists $measured $name $output $code c] || ![dict exists $measured $name $output $code q]} {
                    fail "bank: the bench has no figure of output $output at code $code at $name"
                }
                foreach figure {c q} tolerance [list $c_tolerance $q_tolerance] {
                    set value [dict get $measured $name $output $code $figure]
                    set expected [dict get $predicted $figure]
                    if {![string is double -strict $value]} {
                        fail "bank: the bench's $figure of output $output at code $code at $name is '$value'"
                    }
                    lappend rows [dict create corner $name code $code output $output figure $figure \
                        predicted $expected measured $value tolerance $tolerance \
                        pass [::margintune::core::within $expected $value $tolerance]]
                }
            }
        }
    }
    return $rows
}

# codes whose measured capacitance does not rise over the code below
proc ::margintune::bank::falls {measured} {
    set found {}
    dict for {name outputs} $measured {
        dict for {output table} $outputs {
            set codes [lsort -integer [dict keys $table]]
            foreach code [lrange $codes 1 end] {
                set below [expr {$code - 1}]
                if {![dict exists $table $below c]} {
                    fail "bank: the bench has no capacitance at code $below at $name"
                }
                if {[dict get $table $code c] <= [dict get $table $below c]} {
                    lappend found "$name output $output code $code"
                }
            }
        }
    }
    return $found
}
