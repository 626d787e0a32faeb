package require md5

namespace eval ::margintune::gmid {
    namespace import ::margintune::util::fail

    # lengths in metres, voltages in volts, step is the VGS step
    variable sweeps {
        full    {l {1.3e-07 1.8e-07 2.6e-07 5e-07 1e-06} vds {0.001 0.002 0.005 0.01 0.03 0.1 0.3 0.6 0.9} vsb {0 0.05 0.1 0.2} step 0.01}
        reduced {l {1.3e-07 1.8e-07} vds {0.001 0.002 0.01 0.1 0.6} vsb {0 0.2} step 0.02}
    }
    variable width 1e-05
    variable fingers 2
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
    variable format 1

    # every operating-point parameter the sweep saves, in column order
    variable parameters {ids gm gmb gds vth vdss fug cgg cgsol cgdol cgd cdd cjd sid sfl}
    variable quantities {id_w gm_id gds_id gmb_id vth vdsat ft cgg_w cgd_w cdd_w sid_w sfl_w}

    variable runs 0
    variable digests [dict create]
    variable loaded [dict create]
}

proc ::margintune::gmid::model {device} {
    variable models
    foreach {model name} $models {
        if {$name eq $device} {
            return $model
        }
    }
    fail "gm/ID device '$device' is neither nmos nor pmos"
}

proc ::margintune::gmid::name {device corner} {
    model $device
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            fail "gm/ID corner has no '$key': $corner"
        }
    }
    return [format %s_%s_%.2f_%g $device [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
}

proc ::margintune::gmid::path {out device corner} {
    return [file join $out gmid [name $device $corner].tcl]
}

proc ::margintune::gmid::sweep {reduced} {
    variable sweeps
    return [dict get $sweeps [expr {$reduced ? "reduced" : "full"}]]
}

proc ::margintune::gmid::gate_points {vdd step} {
    set count [expr {int(floor($vdd / $step + 1e-6)) + 1}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [format %.6g [expr {$index * $step}]]
    }
    return $points
}

# The pMOS is swept with its source at ground and negative gate and drain
# voltages. PSP reports a pMOS's ids, vgs, vds, vth, vdss, gm, gds and gmb in
# the n-type sense, so they come out positive and the table holds magnitudes.
# VSB is the reverse body bias for both types (bulk above the source for pMOS).
proc ::margintune::gmid::deck {device corner sweep} {
    variable width
    variable fingers
    set model [model $device]
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set gates [gate_points [dict get $corner vdd] [dict get $sweep step]]

    set lines [list "* gm/ID sweep of $model at [dict get $corner process], [dict get $corner vdd] V, [dict get $corner temp] C"]
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vd d 0 0" "vg g 0 0" "vs s 0 0" "vb b 0 0"
    set index 0
    foreach l [dict get $sweep l] {
        incr index
        lappend lines "XM$index d g s b $model w=$width l=$l ng=$fingers"
    }

    lappend lines .control
    for {set index 1} {$index <= [llength [dict get $sweep l]]} {incr index} {
        lappend lines "save v(d) v(b) [vectors $model $index]"
    }
    lappend lines "set wr_singlescale" "set appendwrite"
    set drains {}
    foreach vds [dict get $sweep vds] {
        lappend drains [expr {$sign * $vds}]
    }
    set bulks {}
    foreach vsb [dict get $sweep vsb] {
        lappend bulks [expr {-$sign * $vsb}]
    }
    lappend lines "foreach drain [join $drains]"
    lappend lines "  foreach bulk [join $bulks]"
    lappend lines "    alter vd dc = \$drain"
    lappend lines "    alter vb dc = \$bulk"
    lappend lines "    dc vg 0 [expr {$sign * [lindex $gates end]}] [expr {$sign * [dict get $sweep step]}]"

    # one file per length keeps each wrdata line short
    for {set index 1} {$index <= [llength [dict get $sweep l]]} {incr index} {
        lappend lines "    wrdata sweep_$index.dat v(d) v(b) [vectors $model $index]"
    }
    lappend lines "    destroy all" "  end" "end"
    lappend lines "echo gmid_done = 1" .endc .end
    return "[join $lines \n]\n"
}

# the saved operating-point vectors of the device on one length
proc ::margintune::gmid::vectors {model index} {
    variable parameters
    set vectors {}
    foreach parameter $parameters {
        lappend vectors "@n.xm$index.n$model\[$parameter\]"
    }
    return [join $vectors]
}

proc ::margintune::gmid::digest {path} {
    variable digests
    if {![file readable $path]} {
        fail "gm/ID model file $path cannot be read"
    }
    set stamp [list $path [file size $path] [file mtime $path]]
    if {![dict exists $digests $stamp]} {
        set channel [open $path rb]
        set data [read $channel]
        close $channel
        dict set digests $stamp [md5::md5 -hex $data]
    }
    return [dict get $digests $stamp]
}

proc ::margintune::gmid::key {device corner sweep deck} {
    variable format
    variable width
    variable fingers
    set kit [::margintune::ngspice::kit_root]
    set parts [list format $format device $device width $width fingers $fingers]
    foreach key {process vdd temp} {
        lappend parts $key [dict get $corner $key]
    }
    lappend parts sweep $sweep
    foreach file {models/cornerMOSlv.lib models/sg13g2_moslv_mod.lib models/sg13g2_moslv_parm.lib osdi/psp103.osdi} {
        lappend parts $file [digest [file join $kit libs.tech ngspice $file]]
    }
    lappend parts spiceinit [::margintune::ngspice::spiceinit] deck $deck
    return [string tolower [md5::md5 -hex [join $parts \n]]]
}

# a stored table is reused when its key matches and it parses as a dict
proc ::margintune::gmid::current {path key} {
    if {![file exists $path]} {
        return 0
    }
    if {[catch {strip [::margintune::util::read_file $path]} text]} {
        return 0
    }
    if {[catch {dict get $text key} stored]} {
        return 0
    }
    return [expr {$stored eq $key}]
}

proc ::margintune::gmid::strip {text} {
    while {[string index $text 0] eq "#"} {
        set end [string first \n $text]
        if {$end < 0} {
            return ""
        }
        set text [string range $text [expr {$end + 1}] end]
    }
    return $text
}

proc ::margintune::gmid::build {spec out reduced} {
    variable runs
    set sweep [sweep $reduced]
    set folder [file join $out gmid]

    # distinct process, vdd and temp
    set corners [dict create]
    foreach corner_name [dict get $spec corners] {
        set corner [::margintune::spec::corner $spec $corner_name]
        set short [dict create process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp]]
        dict set corners [name nmos $short] $short
    }

    set paths {}
    set jobs {}
    set pending {}
    foreach device {nmos pmos} {
        foreach corner [dict values $corners] {
            set table_name [name $device $corner]
            set table_path [file join $folder $table_name.tcl]
            lappend paths $table_path
            set deck [deck $device $corner $sweep]
            set key [key $device $corner $sweep $deck]
            if {[current $table_path $key]} {
                continue
            }
            set rundir [file join $folder runs $table_name]
            lappend jobs [list $rundir $deck gmid_done]
            lappend pending [list $table_path $rundir $device $corner $key]
        }
    }

    if {[llength $jobs]} {
        incr runs [llength $jobs]
        ::margintune::ngspice::run_pool $jobs
    }
    foreach item $pending {
        lassign $item table_path rundir device corner key
        set text [collect $rundir $device $corner $sweep $key [expr {$reduced ? "reduced" : "full"}]]
        set temporary $table_path.new
        ::margintune::util::write_file $temporary $text
        file rename -force $temporary $table_path
    }
    return $paths
}

proc ::margintune::gmid::near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * max(1.0, abs($expected))}
}

# The totals are
#   Cgg = cgg + cgsol + cgdol   (intrinsic gate plus both overlaps with fringe)
#   Cgd = cgd + cgdol
#   Cdd = cdd + cgdol + cjd     (intrinsic drain, drain overlap, drain junction)
# fT is PSP's fug, which is gm / (2 pi Cgg) with the total Cgg above.
# sid is the thermal noise current density in A^2/Hz. sfl is the flicker
# density at 1 Hz, and the lv models' flicker exponent is 1, so sfl / 1e6 is
# the density at 1 MHz. Both noise densities and all three capacitances are
# stored per metre of width, ID/W in A/m.
proc ::margintune::gmid::collect {rundir device corner sweep key set_name} {
    variable width
    variable fingers
    variable parameters
    variable quantities
    variable format
    set sign [expr {$device eq "nmos" ? 1 : -1}]
    set gates [gate_points [dict get $corner vdd] [dict get $sweep step]]
    set drains [dict get $sweep vds]
    set bulks [dict get $sweep vsb]
    set count [expr {[llength $drains] * [llength $bulks] * [llength $gates]}]
    set columns [expr {3 + [llength $parameters]}]

    set curves {}
    set index 0
    foreach l [dict get $sweep l] {
        incr index
        set file [file join $rundir sweep_$index.dat]
        if {[catch {::margintune::ngspice::read_wrdata $file} rows]} {
            fail "ngspice run in $rundir: [regsub {^margintune: } $rows {}]"
        }
        if {[llength $rows] != $count} {
            fail "ngspice run in $rundir wrote [llength $rows] rows to sweep_$index.dat, expected $count"
        }

        set by_drain {}
        set row_index 0
        foreach vds $drains {
            set by_bulk {}
            foreach vsb $bulks {
                set curve [dict create]
                foreach quantity $quantities {
                    dict set curve $quantity {}
                }
                foreach vgs $gates {
                    set row [lindex $rows $row_index]
                    incr row_index
                    if {[llength $row] != $columns} {
                        fail "ngspice run in $rundir: row $row_index of sweep_$index.dat has [llength $row] columns, expected $columns"
                    }
                    set values [lassign $row gate drain bulk]
                    if {![near $gate [expr {$sign * $vgs}]] || ![near $drain [expr {$sign * $vds}]] || ![near $bulk [expr {-$sign * $vsb}]]} {
                        fail "ngspice run in $rundir: row $row_index of sweep_$index.dat is at vg $gate, vd $drain, vb $bulk, expected VGS $vgs, VDS $vds, VSB $vsb"
                    }
                    foreach parameter $parameters value $values {
                        set $parameter $value
                    }
                    if {$ids <= 0} {
                        fail "ngspice run in $rundir: drain current $ids at L $l, VGS $vgs, VDS $vds, VSB $vsb is not positive"
                    }
                    dict lappend curve id_w [format %.6g [expr {$ids / $width}]]
                    dict lappend curve gm_id [format %.6g [expr {$gm / $ids}]]
                    dict lappend curve gds_id [format %.6g [expr {$gds / $ids}]]
                    dict lappend curve gmb_id [format %.6g [expr {$gmb / $ids}]]
                    dict lappend curve vth [format %.6g $vth]
                    dict lappend curve vdsat [format %.6g $vdss]
                    dict lappend curve ft [format %.6g $fug]
                    dict lappend curve cgg_w [format %.6g [expr {($cgg + $cgsol + $cgdol) / $width}]]
                    dict lappend curve cgd_w [format %.6g [expr {($cgd + $cgdol) / $width}]]
                    dict lappend curve cdd_w [format %.6g [expr {($cdd + $cgdol + $cjd) / $width}]]
                    dict lappend curve sid_w [format %.6g [expr {$sid / $width}]]
                    dict lappend curve sfl_w [format %.6g [expr {$sfl / 1e6 / $width}]]
                }
                lappend by_bulk $curve
            }
            lappend by_drain $by_bulk
        }
        lappend curves $by_drain
    }

    set text "# generated by margintune/gmid.tcl from the ngspice run in [file tail $rundir]\n"
    append text "format $format\nkey $key\n"
    append text "device $device\nmodel [model $device]\n"
    foreach name {process vdd temp} {
        append text "$name [dict get $corner $name]\n"
    }
    append text "set $set_name\nwidth $width\nfingers $fingers\n"
    append text "quantities [list $quantities]\n"
    foreach name {l vds vsb} {
        append text "$name [list [dict get $sweep $name]]\n"
    }
    append text "vgs [list $gates]\n"
    append text "curves \{\n"
    foreach by_drain $curves {
        append text " \{\n"
        foreach by_bulk $by_drain {
            append text "  \{\n"
            foreach curve $by_bulk {
                append text "   [list $curve]\n"
            }
            append text "  \}\n"
        }
        append text " \}\n"
    }
    append text "\}\n"
    return $text
}

proc ::margintune::gmid::table {out device corner} {
    variable loaded
    set table_path [path $out $device $corner]
    if {![file exists $table_path]} {
        fail "gm/ID table $table_path is missing, build it with 'margintune gmid'"
    }
    set stamp [list [file size $table_path] [file mtime $table_path]]
    if {[dict exists $loaded $table_path] && [dict get $loaded $table_path stamp] eq $stamp} {
        return [dict get $loaded $table_path table]
    }
    set table [load $table_path]
    if {[dict get $table device] ne $device} {
        fail "gm/ID table $table_path holds [dict get $table device], not $device"
    }
    if {[dict get $table process] ne [dict get $corner process]
        || abs([dict get $table vdd] - [dict get $corner vdd]) > 1e-9
        || abs([dict get $table temp] - [dict get $corner temp]) > 1e-9} {
        fail "gm/ID table $table_path holds [dict get $table process], [dict get $table vdd] V, [dict get $table temp] C, not the corner asked for"
    }
    dict set loaded $table_path [dict create stamp $stamp table $table]
    return $table
}

proc ::margintune::gmid::garbled {table_path message} {
    fail "gm/ID table $table_path is garbled ($message), delete it and rebuild"
}

# The usable branch of each curve runs from the gm/ID maximum toward higher
# VGS for as long as gm/ID does not rise. Below the maximum lies the
# subthreshold plateau, where one gm/ID maps to two VGS. Near the maximum two
# neighbouring points can be equal in the stored six digits, so equal steps
# do not end the branch.
proc ::margintune::gmid::branch {values} {
    set start 0
    set best [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value > $best} {
            set best $value
            set start $index
        }
        incr index
    }
    set end $start
    while {$end + 1 < [llength $values] && [lindex $values $end+1] <= [lindex $values $end]} {
        incr end
    }
    return [list $start $end]
}

proc ::margintune::gmid::load {table_path} {
    variable quantities
    if {[catch {strip [::margintune::util::read_file $table_path]} table]} {
        fail "gm/ID table $table_path cannot be read: $table"
    }
    if {[catch {dict size $table}]} {
        garbled $table_path "not a dict"
    }
    foreach key {key device process vdd temp width l vds vsb vgs curves quantities} {
        if {![dict exists $table $key]} {
            garbled $table_path "no '$key'"
        }
    }
    foreach key {vdd temp width} {
        if {![string is double -strict [dict get $table $key]]} {
            garbled $table_path "'$key' is not a number"
        }
    }
    foreach key {l vds vsb vgs} {
        set previous ""
        foreach value [dict get $table $key] {
            if {![string is double -strict $value] || ($previous ne "" && $value <= $previous)} {
                garbled $table_path "grid '$key' is not a rising list of numbers"
            }
            set previous $value
        }
        if {[llength [dict get $table $key]] == 0} {
            garbled $table_path "grid '$key' is empty"
        }
    }
    if {[dict get $table quantities] ne $quantities} {
        garbled $table_path "quantities differ from this version's"
    }

    set points [llength [dict get $table vgs]]
    set curves [dict get $table curves]
    set branches {}
    if {[llength $curves] != [llength [dict get $table l]]} {
        garbled $table_path "[llength $curves] lengths, grid has [llength [dict get $table l]]"
    }
    foreach by_drain $curves {
        if {[llength $by_drain] != [llength [dict get $table vds]]} {
            garbled $table_path "a length holds [llength $by_drain] VDS curves"
        }
        set branch_drain {}
        foreach by_bulk $by_drain {
            if {[llength $by_bulk] != [llength [dict get $table vsb]]} {
                garbled $table_path "a VDS holds [llength $by_bulk] VSB curves"
            }
            set branch_bulk {}
            foreach curve $by_bulk {
                if {[catch {dict size $curve}]} {
                    garbled $table_path "a curve is not a dict"
                }
                foreach quantity $quantities {
                    if {![dict exists $curve $quantity] || [llength [dict get $curve $quantity]] != $points} {
                        garbled $table_path "a curve's '$quantity' does not hold $points values"
                    }
                    foreach value [dict get $curve $quantity] {
                        if {![string is double -strict $value]} {
                            garbled $table_path "'$value' in '$quantity' is not a number"
                        }
                    }
                }
                lappend branch_bulk [branch [dict get $curve gm_id]]
            }
            lappend branch_drain $branch_bulk
        }
        lappend branches $branch_drain
    }
    dict set table branches $branches
    dict set table path $table_path
    return $table
}

proc ::margintune::gmid::number {label value} {
    if {![string is double -strict $value]} {
        fail "gm/ID look-up: $label '$value' is not a number"
    }
    return $value
}

# grid neighbours of a value with their weights
proc ::margintune::gmid::locate {table label grid value} {
    set first [lindex $grid 0]
    set last [lindex $grid end]
    set slack [expr {1e-6 * max(abs($first), abs($last))}]
    if {$value < $first - $slack || $value > $last + $slack} {
        fail "gm/ID look-up: $label $value lies outside the table ($first to $last) in [file tail [dict get $table path]]"
    }
    set index 0
    foreach point $grid {
        if {abs($value - $point) <= $slack} {
            return [list [list $index 1.0]]
        }
        incr index
    }
    for {set index 0} {$index + 1 < [llength $grid]} {incr index} {
        set low [lindex $grid $index]
        set high [lindex $grid $index+1]
        if {$value > $low && $value < $high} {
            set weight [expr {($value - $low) / ($high - $low)}]
            return [list [list $index [expr {1.0 - $weight}]] [list [expr {$index + 1}] $weight]]
        }
    }
    fail "gm/ID look-up: $label $value could not be placed in $grid"
}

proc ::margintune::gmid::neighbours {table l vds vsb} {
    set found {}
    foreach {label key value} [list L l $l VDS vds $vds VSB vsb $vsb] {
        lappend found [locate $table $label [dict get $table $key] [number $label $value]]
    }
    lassign $found by_length by_drain by_bulk
    set corners {}
    foreach length $by_length {
        foreach drain $by_drain {
            foreach bulk $by_bulk {
                set weight [expr {[lindex $length 1] * [lindex $drain 1] * [lindex $bulk 1]}]
                lappend corners [list [lindex $length 0] [lindex $drain 0] [lindex $bulk 0] $weight]
            }
        }
    }
    return $corners
}

# every quantity at a fractional VGS index of one curve
proc ::margintune::gmid::sample {table curve position} {
    variable quantities
    set low [expr {int(floor($position))}]
    set last [expr {[llength [dict get $table vgs]] - 1}]
    if {$low >= $last} {
        set low [expr {$last - 1}]
    }
    set weight [expr {$position - $low}]
    set result [dict create]
    foreach quantity [concat vgs $quantities] {
        if {$quantity eq "vgs"} {
            set values [dict get $table vgs]
        } else {
            set values [dict get $curve $quantity]
        }
        set y0 [lindex $values $low]
        set y1 [lindex $values $low+1]
        dict set result $quantity [expr {$y0 + ($y1 - $y0) * $weight}]
    }
    return $result
}

proc ::margintune::gmid::blend {table corners script argument} {
    variable quantities
    set result [dict create]
    foreach corner $corners {
        lassign $corner length drain bulk weight
        set curve [lindex [dict get $table curves] $length $drain $bulk]
        set branch [lindex [dict get $table branches] $length $drain $bulk]
        dict for {quantity value} [apply $script $argument $table $curve $branch] {
            if {[dict exists $result $quantity]} {
                set value [expr {[dict get $result $quantity] + $weight * $value}]
            } else {
                set value [expr {$weight * $value}]
            }
            dict set result $quantity $value
        }
    }
    return $result
}

# L is in metres. Between grid values of L, VDS and VSB the look-up is linear
# in each of them, which is coarse in L between 0.26, 0.5 and 1 um, and the
# usable gm/ID range is the overlap of the neighbouring curves' branches.
# Along one curve it is linear between VGS steps.
proc ::margintune::gmid::at {table l vds vsb gm_id} {
    set gm_id [number gm/ID $gm_id]
    set corners [neighbours $table $l $vds $vsb]

    # usable range common to the neighbouring curves
    set high Inf
    set low -Inf
    foreach corner $corners {
        lassign $corner length drain bulk
        set values [dict get [lindex [dict get $table curves] $length $drain $bulk] gm_id]
        lassign [lindex [dict get $table branches] $length $drain $bulk] start end
        set high [expr {min($high, [lindex $values $start])}]
        set low [expr {max($low, [lindex $values $end])}]
    }
    set slack [expr {1e-9 * abs($high)}]
    if {$low >= $high || $gm_id > $high + $slack || $gm_id < $low - $slack} {
        fail "gm/ID look-up: gm/ID $gm_id lies outside the usable range ($low to $high) at L $l, VDS $vds, VSB $vsb in [file tail [dict get $table path]]"
    }

    set result [blend $table $corners {{gm_id table curve branch} {
        lassign $branch start end
        set values [dict get $curve gm_id]
        set position $end
        for {set index $start} {$index < $end} {incr index} {
            set upper [lindex $values $index]
            set lower [lindex $values $index+1]
            if {$gm_id <= $upper && $gm_id >= $lower} {
                if {$upper == $lower} {
                    set position $index
                } else {
                    set position [expr {$index + ($upper - $gm_id) / ($upper - $lower)}]
                }
                break
            }
        }
        if {$gm_id >= [lindex $values $start]} {
            set position $start
        }
        ::margintune::gmid::sample $table $curve $position
    }} $gm_id]
    return [dict merge [dict create l $l vds $vds vsb $vsb] $result]
}

proc ::margintune::gmid::at_vgs {table l vds vsb vgs} {
    set vgs [number VGS $vgs]
    set corners [neighbours $table $l $vds $vsb]
    set gates [dict get $table vgs]
    set first [lindex $gates 0]
    set last [lindex $gates end]
    set slack [expr {1e-6 * abs($last)}]
    if {$vgs < $first - $slack || $vgs > $last + $slack} {
        fail "gm/ID look-up: VGS $vgs lies outside the table ($first to $last) in [file tail [dict get $table path]]"
    }
    set step [expr {($last - $first) / ([llength $gates] - 1)}]
    set position [expr {min([llength $gates] - 1, max(0.0, ($vgs - $first) / $step))}]
    set result [blend $table $corners {{position table curve branch} {
        ::margintune::gmid::sample $table $curve $position
    }} $position]
    return [dict merge [dict create l $l vds $vds vsb $vsb] $result]
}
