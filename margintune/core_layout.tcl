namespace eval ::margintune::core_layout {
    namespace import ::margintune::util::fail
    namespace import ::margintune::magic::*

    # drawing rules in nm, from the SG13G2 layout rules with some slack
    variable rule {
        contact 160
        active_contact 70
        gate_contact 110
        gate_extension 180
        island_space 300
        bridge_gap 110
        bridge_height 300
        column_end 20
        bar_start 180
        bar_height 400
        metal1_space 180
        rail_height 800
        track_height 600
        metal3_space 300
        row_space 300
        ring_width 600
        ring_margin 500
        well_enclosure 400
        well_space 800
        strap_space 400
        pad_width 300
        pad_height 500
        finger_min 520
        metal2_area 144000
        grid 5
    }

    # straps from the rows outwards, with their widths in nm
    variable straps {
        OUTP 1000 OUTN 1000 SP 600 SN 600 CP 400 CN 400 DP 400 DN 400 VSS 1500 TAIL 1500
    }
    variable ports {TAIL OUTP OUTN CP CN DP DN VSS}

    # the right side swaps each pair, so both nets of a pair run equal lengths
    variable mirror {OUTP OUTN OUTN OUTP SP SN SN SP CP CN CN CP DP DN DN DP VSS VSS TAIL TAIL}
    variable paired {pmos nmos coupling delayed}
    variable devices {pmos nmos coupling delayed tailcap}
}

# The default design's sizes in metres, as the size step writes them, and
# the drawing rules in nm.
proc ::margintune::core_layout::defaults {} {
    variable rule
    return [dict merge $rule {
        pmos {w 165.07e-6 l 0.13e-6 ng 34}
        nmos {w 100.21e-6 l 0.26e-6 ng 22}
        coupling {w 250.38e-6 l 0.18e-6 ng 52}
        delayed {w 57.78e-6 l 0.18e-6 ng 12}
        tailcap {w 161.16e-6 l 1e-6 ng 34}
    }]
}

# Each device's sizes checked against what the generator can draw. Returns
# the parameters for draw, each device as w, l, ng and finger in nm.
proc ::margintune::core_layout::check {sizes} {
    variable devices
    variable paired
    if {[catch {dict size $sizes}]} {
        fail "layout: the core sizes are not a dict"
    }
    set parameters [defaults]
    foreach name $devices {
        set device [expr {[dict exists $sizes $name] ? [dict get $sizes $name] : {}}]
        dict set parameters $name [fingers $device core.$name [dict get $parameters grid] \
            [dict get $parameters finger_min] [expr {$name in $paired}]]
    }
    return $parameters
}

# ABBA order, common-centroid when each device has an even number of units
proc ::margintune::core_layout::sequence {count} {
    set result {}
    for {set index 0} {$index < 2 * $count} {incr index} {
        lappend result [lindex {A B B A} [expr {$index % 4}]]
    }
    return $result
}

# a dummy unit at each end of a row, so the outer units see the same
# neighbours as the inner ones
proc ::margintune::core_layout::dummied {units} {
    return [list D {*}$units D]
}

# split count units into rows of at most limit, as evenly as the count allows
proc ::margintune::core_layout::share {count rows} {
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [expr {($count * ($row + 1)) / $rows - ($count * $row) / $rows}]
    }
    return $result
}

# columns of a row of two-finger units (source, gate, drain, gate, source);
# neighbouring units share a source column when their sources are one net
proc ::margintune::core_layout::columns {units nets l} {
    variable rule
    set contact [dict get $rule contact]
    set space [dict get $rule gate_contact]
    set edge [dict get $rule active_contact]
    set islands {}
    set sources {}
    set drains {}
    set gates {}
    set spans {}
    set x 0
    set start 0
    set previous ""
    set column ""
    foreach unit $units {
        set source [dict get $nets $unit source]
        if {$previous ne "" && $source ne $previous} {
            set end [expr {$column + $contact + $edge}]
            lappend islands [list $start $end]
            set start [expr {$end + [dict get $rule island_space]}]
            set column ""
        }
        if {$column eq ""} {
            set column [expr {$start + $edge}]
            lappend sources [list $column $unit]
        }
        set gate1 [expr {$column + $contact + $space}]
        set drain [expr {$gate1 + $l + $space}]
        set gate2 [expr {$drain + $contact + $space}]
        set column [expr {$gate2 + $l + $space}]
        set first [lindex $sources end 0]
        lappend gates [list $gate1 $gate2 $drain $unit]
        lappend drains [list $drain $unit]
        lappend sources [list $column $unit]
        lappend spans [list $unit $first $column]
        set previous $source
    }
    lappend islands [list $start [expr {$column + $contact + $edge}]]
    return [dict create islands $islands sources $sources drains $drains gates $gates \
        spans $spans width [expr {$column + $contact + $edge}]]
}

# contact, metal1 and via1 of one source or drain column
proc ::margintune::core_layout::column {kind x y0 finger} {
    variable rule
    set contact [dict get $rule contact]
    set edge [dict get $rule active_contact]
    set end [dict get $rule column_end]
    contact $kind $x $contact [expr {$y0 + $edge}] [expr {$y0 + $finger - $edge}] \
        [expr {$y0 + $end}] [expr {$y0 + $finger - $end}]

    # short fingers need a wider metal2 column for the minimum area
    set length [expr {$finger - 2 * $end}]
    set width [expr {max(210, 10 * int(ceil([dict get $rule metal2_area] / double($length) / 10)))}]
    set left [expr {$x + $contact / 2 - $width / 2}]
    rect m2 $left [expr {$y0 + $end}] [expr {$left + $width}] [expr {$y0 + $finger - $end}]
    rect via1 [expr {$x - 20}] [expr {$y0 + 65}] [expr {$x + $contact + 20}] [expr {$y0 + $finger - 65}]
}

# column metal2 carried from the finger to a via at height y (centre)
proc ::margintune::core_layout::riser {x y0 finger y {layers {via2}}} {
    variable rule
    set contact [dict get $rule contact]
    if {$y > $y0} {
        set top [expr {$y + 150}]
        rect m2 [expr {$x - 25}] [expr {$y0 + $finger / 2}] [expr {$x + $contact + 25}] $top
    } else {
        set bottom [expr {$y - 150}]
        rect m2 [expr {$x - 25}] $bottom [expr {$x + $contact + 25}] [expr {$y0 + $finger / 2}]
    }
    foreach layer $layers {
        via $layer [expr {$x + $contact / 2}] $y
    }
}

# via1 and via2 on a metal2 pad, from a metal1 bar to the metal3 rail above it
proc ::margintune::core_layout::stack {x y} {
    variable rule
    set half [expr {[dict get $rule pad_width] / 2}]
    set tall [expr {[dict get $rule pad_height] / 2}]
    rect m2 [expr {$x - $half}] [expr {$y - $tall}] [expr {$x + $half}] [expr {$y + $tall}]
    via via1 $x $y
    via via2 $x $y
}

# bar heights of one side of a row: metal1 bar, metal3 rail and the via line
proc ::margintune::core_layout::bar {side y0 finger} {
    variable rule
    set start [dict get $rule bar_start]
    set height [dict get $rule bar_height]
    set rail [dict get $rule rail_height]
    if {$side eq "top"} {
        set base [expr {$y0 + $finger + $start}]
        return [dict create m1 [list $base [expr {$base + $height}]] \
            m3 [list $base [expr {$base + $rail}]] via [expr {$base + 270}]]
    }
    set base [expr {$y0 - $start}]
    return [dict create m1 [list [expr {$base - $height}] $base] \
        m3 [list [expr {$base - $rail}] $base] via [expr {$base - 270}]]
}

# one row of two-finger units of a pair. Each device's gates are joined over
# its drain and contacted on the side given in 'gate', and the bar on that
# side is the gate net. Drains reach the bar of their own net, sources a strip
# over the fingers or tracks beyond the bars. A dummy unit D has its gate
# contact, drain and sources joined by a metal1 plate, which reaches the
# substrate tap beyond its gate side where its net's route is 'tap'. Returns
# the rails for strapping.
proc ::margintune::core_layout::pair_row {kind units nets gate finger l y0 route} {
    variable rule
    set contact [dict get $rule contact]
    set layout [columns $units $nets $l]
    set x0 [expr {-[dict get $layout width] / 2}]
    set x1 [expr {$x0 + [dict get $layout width]}]
    set rails {}

    # diffusion and columns
    foreach island [dict get $layout islands] {
        lassign $island start end
        rect ${kind}diff [expr {$x0 + $start}] $y0 [expr {$x0 + $end}] [expr {$y0 + $finger}]
    }
    foreach item [concat [dict get $layout sources] [dict get $layout drains]] {
        column $kind [expr {$x0 + [lindex $item 0]}] $y0 $finger
    }

    # gates and their bridges
    set bridge_gap [dict get $rule bridge_gap]
    set bridge_top [expr {$bridge_gap + [dict get $rule bridge_height]}]
    set extension [dict get $rule gate_extension]
    foreach item [dict get $layout gates] {
        lassign $item gate1 gate2 drain unit
        set gate1 [expr {$x0 + $gate1}]
        set gate2 [expr {$x0 + $gate2}]
        set drain [expr {$x0 + $drain}]
        if {[dict get $gate $unit] eq "top"} {
            set low [expr {$y0 - $extension}]
            set high [expr {$y0 + $finger + $bridge_top}]
            rect poly $gate1 [expr {$y0 + $finger + $bridge_gap}] [expr {$gate2 + $l}] $high
            rect pc $drain [expr {$y0 + $finger + 180}] [expr {$drain + 160}] [expr {$y0 + $finger + 340}]
        } else {
            set low [expr {$y0 - $bridge_top}]
            set high [expr {$y0 + $finger + $extension}]
            rect poly $gate1 $low [expr {$gate2 + $l}] [expr {$y0 - $bridge_gap}]
            rect pc $drain [expr {$y0 - 340}] [expr {$drain + 160}] [expr {$y0 - 180}]
        }
        rect poly $gate1 $low [expr {$gate1 + $l}] $high
        rect poly $gate2 $low [expr {$gate2 + $l}] $high
    }

    # dummy plates, with the gate bars stopping short of them
    set metal1_space [dict get $rule metal1_space]
    set bar_x0 $x0
    set bar_x1 $x1
    set dummies {}
    foreach span [dict get $layout spans] {
        lassign $span unit first last
        if {$unit ne "D"} {
            continue
        }
        set first [expr {$x0 + $first}]
        set last [expr {$x0 + $last}]
        lappend dummies [list $first $last]
        set left [expr {$first - 25}]
        set right [expr {$last + $contact + 25}]
        set side [dict get $gate D]
        set reach [expr {$side eq "top" ? $finger + 390 : -390}]
        if {[dict get $route source [dict get $nets D source]] eq "tap"} {
            set reach ""
            dict for {net y} [dict get $route track] {
                if {($side eq "top") == ($y > $y0)} {
                    set reach [expr {$y - $y0 + ($side eq "top" ? 200 : -200)}]
                }
            }
            if {$reach eq ""} {
                fail "layout: a dummy row has no tap on its gate side"
            }
        }
        if {$side eq "top"} {
            rect m1 $left [expr {$y0 + $finger - 100}] $right [expr {$y0 + $reach}]
        } else {
            rect m1 $left [expr {$y0 + $reach}] $right [expr {$y0 + 100}]
        }
        if {$right < 0} {
            set bar_x0 [expr {max($bar_x0, $right + $metal1_space)}]
        } else {
            set bar_x1 [expr {min($bar_x1, $left - $metal1_space)}]
        }
    }

    # gate bars with their rails
    foreach side {top bottom} {
        set heights [bar $side $y0 $finger]
        set net [dict get $route $side]
        rect m1 $bar_x0 {*}[lindex [dict get $heights m1] 0] $bar_x1 [lindex [dict get $heights m1] 1]
        lappend rails [list $net $x0 $x1 {*}[dict get $heights m3]]
    }

    # drains to the bar of their own net, to the strip or to a track
    set strip ""
    foreach item [dict get $layout drains] {
        lassign $item x unit
        set x [expr {$x0 + $x}]
        set net [dict get $nets $unit drain]
        set target [dict get $route drain $net]
        if {$target in {top bottom}} {
            riser $x $y0 $finger [dict get [bar $target $y0 $finger] via] {via1 via2}
        } elseif {$target eq "strip"} {
            rect via2 [expr {$x - 20}] [expr {$y0 + 115}] [expr {$x + 180}] [expr {$y0 + $finger - 115}]
            set strip $net
        } elseif {$target ne "tap"} {
            riser $x $y0 $finger [dict get $route track $target]
        }
    }

    # sources to the strip over the fingers, or to a track
    foreach item [dict get $layout sources] {
        lassign $item x unit
        set x [expr {$x0 + $x}]
        set net [dict get $nets $unit source]
        set target [dict get $route source $net]
        if {$target eq "strip"} {
            rect via2 [expr {$x - 20}] [expr {$y0 + 115}] [expr {$x + 180}] [expr {$y0 + $finger - 115}]
            set strip $net
        } elseif {$target ne "tap"} {
            riser $x $y0 $finger [dict get $route track $target]
        }
    }
    if {$strip ne ""} {
        lappend rails [list $strip $x0 $x1 [expr {$y0 + 70}] [expr {$y0 + $finger - 70}]]
    }

    # bars whose gates no drain reaches get via stacks over the sources
    # that no dummy plate covers
    foreach side {top bottom} {
        if {[dict get $route $side] in [dict get $route stacked]} {
            set y [dict get [bar $side $y0 $finger] via]
            foreach item [dict get $layout sources] {
                set x [expr {$x0 + [lindex $item 0]}]
                set covered 0
                foreach dummy $dummies {
                    lassign $dummy first last
                    if {$x >= $first && $x <= $last} {
                        set covered 1
                    }
                }
                if {!$covered} {
                    stack [expr {$x + 80}] $y
                }
            }
        }
    }

    # tracks, with a substrate tap under each so no nMOS finger is far from one
    set taps {}
    if {[dict exists $route track]} {
        set half [expr {[dict get $rule track_height] / 2}]
        dict for {net y} [dict get $route track] {
            lappend rails [list $net $x0 $x1 [expr {$y - $half}] [expr {$y + $half}]]
            if {$kind eq "n"} {
                tap p $x0 [expr {$y - 200}] $x1 [expr {$y + 200}] 170 120
                lappend taps $y
            }
        }
    }
    return [dict create rails $rails taps $taps x0 $x0 x1 $x1]
}

# one row of single-finger tail capacitor units, sources and drains on VSS,
# gates joined by poly heads on both sides
proc ::margintune::core_layout::tail_row {count finger l x0 y0} {
    variable rule
    set contact [dict get $rule contact]
    set space [dict get $rule gate_contact]
    set edge [dict get $rule active_contact]
    set x [expr {$x0 + $edge}]
    set gates {}
    column n $x $y0 $finger
    set first [expr {$x + $contact + $space}]
    for {set index 0} {$index < $count} {incr index} {
        set gate [expr {$x + $contact + $space}]
        lappend gates $gate
        set x [expr {$gate + $l + $space}]
        column n $x $y0 $finger
    }
    set x1 [expr {$x + $contact + $edge}]
    set last [expr {[lindex $gates end] + $l}]
    rect ndiff $x0 $y0 $x1 [expr {$y0 + $finger}]

    # gates and heads
    set gap [dict get $rule bridge_gap]
    set height [dict get $rule bridge_height]
    set high [expr {$gap + $height}]
    foreach gate $gates {
        rect poly $gate [expr {$y0 - $high}] [expr {$gate + $l}] [expr {$y0 + $finger + $high}]
    }
    bridge top $first $last [expr {$y0 + $finger}] $gap $height
    bridge bottom $first $last $y0 $gap $height

    # sources and drains to the strip
    set x [expr {$x0 + $edge}]
    for {set index 0} {$index <= $count} {incr index} {
        rect via2 [expr {$x - 20}] [expr {$y0 + 115}] [expr {$x + 180}] [expr {$y0 + $finger - 115}]
        set x [expr {$x + $contact + 2 * $space + $l}]
    }

    # bars, rails and via stacks over each gate
    set rails {}
    foreach side {top bottom} {
        set heights [bar $side $y0 $finger]
        rect m1 $x0 {*}[lindex [dict get $heights m1] 0] $x1 [lindex [dict get $heights m1] 1]
        lappend rails [list TAIL $x0 $x1 {*}[dict get $heights m3]]
        foreach gate $gates {
            stack [expr {$gate + $l / 2}] [dict get $heights via]
        }
    }
    lappend rails [list VSS $x0 $x1 [expr {$y0 + 70}] [expr {$y0 + $finger - 70}]]
    return [dict create rails $rails x0 $x0 x1 $x1]
}

# heights of a row below and above its fingers, with tracks beyond each bar
proc ::margintune::core_layout::row_extent {finger {top 0} {bottom 0}} {
    variable rule
    set reach [expr {[dict get $rule bar_start] + [dict get $rule rail_height]}]
    set pitch [expr {[dict get $rule metal3_space] + [dict get $rule track_height]}]
    return [list [expr {-$reach - $bottom * $pitch}] [expr {$finger + $reach + $top * $pitch}]]
}

# centres of the tracks beyond a bar, nearest first
proc ::margintune::core_layout::track_centres {y0 finger side count} {
    variable rule
    set reach [expr {[dict get $rule bar_start] + [dict get $rule rail_height]}]
    set space [dict get $rule metal3_space]
    set height [dict get $rule track_height]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {$reach + $space + $height / 2 + $index * ($space + $height)}]
        if {$side eq "top"} {
            lappend result [expr {$y0 + $finger + $offset}]
        } else {
            lappend result [expr {$y0 - $offset}]
        }
    }
    return $result
}

proc ::margintune::core_layout::bounds {rails} {
    set y0 ""
    set y1 ""
    foreach rail $rails {
        lassign $rail net x0 x1 low high
        if {$y0 eq "" || $low < $y0} {
            set y0 $low
        }
        if {$y1 eq "" || $high > $y1} {
            set y1 $high
        }
    }
    return [list $y0 $y1]
}

# the geometry of the cell in magic::shapes; returns ports, outline and area
proc ::margintune::core_layout::plan {parameters} {
    variable rule
    variable straps
    variable devices
    set ::margintune::magic::shapes {}
    foreach name $devices {
        set device($name) [dict get $parameters $name]
    }
    set space [dict get $rule row_space]

    # the rows of each pair; a pair whose single row would be longer than
    # the pMOS row is split into rows of equal units
    set unit_pitch(pmos) [expr {2 * ([dict get $device(pmos) l] + 380)}]
    set target [expr {max(10000, min(30000, [dict get $device(pmos) ng] * $unit_pitch(pmos)))}]
    foreach name {pmos nmos coupling delayed} {
        set count [expr {[dict get $device($name) ng] / 2}]
        set pitch [expr {2 * ([dict get $device($name) l] + 380)}]
        set rows($name) [expr {max(1, int(ceil(2.0 * $count * $pitch / $target)))}]
        set rows($name) [expr {min($rows($name), $count)}]
        set counts($name) [share $count $rows($name)]
    }

    # pMOS pair: MP1 is A, MP2 is B, dummies D on the well's net
    set nets_p {
        A {drain OUTP gate OUTN source TAIL} B {drain OUTN gate OUTP source TAIL}
        D {drain TAIL gate TAIL source TAIL}
    }
    set route_p {
        top OUTN bottom OUTP drain {OUTP bottom OUTN top TAIL strip} source {TAIL strip} stacked {}
    }
    set finger [dict get $device(pmos) finger]
    set y 0
    set rails {}
    set row_x 0
    set orders {}
    foreach count [lreverse $counts(pmos)] {
        lassign [row_extent $finger] below above
        set y0 [expr {$y - $below}]
        set units [dummied [sequence $count]]
        set row [pair_row p $units $nets_p {A top B bottom D top} $finger \
            [dict get $device(pmos) l] $y0 $route_p]
        lappend orders [list pmos $units]
        lappend rails {*}[dict get $row rails]
        set row_x [expr {max($row_x, [dict get $row x1])}]
        set y [expr {$y0 + $above + $space}]
    }
    set pmos_rails $rails
    set pmos_top [expr {$y - $space}]
    set pmos_x $row_x

    # n-well ring tied to TAIL around the pMOS rows
    set margin [dict get $rule ring_margin]
    set nring [ring n [expr {-$pmos_x - $margin}] [expr {-$margin}] \
        [expr {$pmos_x + $margin}] [expr {$pmos_top + $margin}] [dict get $rule ring_width]]
    set enclosure [dict get $rule well_enclosure]
    lassign $nring nx0 ny0 nx1 ny1
    rect nwell [expr {$nx0 - $enclosure}] [expr {$ny0 - $enclosure}] \
        [expr {$nx1 + $enclosure}] [expr {$ny1 + $enclosure}]
    foreach rail $pmos_rails {
        lassign $rail net x0 x1 low high
        if {$net eq "TAIL"} {
            set middle [expr {($low + $high) / 2}]
            stack [expr {$nx0 + 300}] $middle
            stack [expr {$nx1 - 300}] $middle
        }
    }

    # nMOS rows below the well: pair rows then coupling rows. The pair's
    # dummies stand on their own diffusion, as each A and B group there does,
    # because their VSS sources cannot share a column with SP or SN.
    set y [expr {$ny0 - $enclosure - [dict get $rule well_space]}]
    set nets_n {
        A {drain OUTP gate OUTN source SP} B {drain OUTN gate OUTP source SN}
        D {drain VSS gate VSS source VSS}
    }
    set finger [dict get $device(nmos) finger]
    set row_x 0
    set nmos_rails {}
    set taps {}
    foreach count $counts(nmos) {
        lassign [row_extent $finger 1 1] below above
        set y0 [expr {$y - $above}]
        set route [dict create top OUTN bottom OUTP drain {OUTP bottom OUTN top VSS tap} \
            source {SP SP SN SN VSS tap} stacked {} track [dict create \
            SN [track_centres $y0 $finger top 1] SP [track_centres $y0 $finger bottom 1]]]
        set units [dummied [sequence $count]]
        set row [pair_row n $units $nets_n {A top B bottom D top} $finger \
            [dict get $device(nmos) l] $y0 $route]
        lappend orders [list nmos $units]
        lappend nmos_rails {*}[dict get $row rails]
        lappend taps {*}[dict get $row taps]
        set row_x [expr {max($row_x, [dict get $row x1])}]
        set y [expr {$y0 + $below - $space}]
    }
    # coupling rows, then the delayed share's rows on their own gates
    foreach {name gate_p gate_n} {coupling CP CN delayed DP DN} {
        set nets_c [list A [list drain SP gate $gate_p source VSS] B [list drain SN gate $gate_n source VSS] \
            D {drain VSS gate VSS source VSS}]
        set finger [dict get $device($name) finger]
        foreach count $counts($name) {
            lassign [row_extent $finger 1 1] below above
            set y0 [expr {$y - $above}]
            set route [dict create top $gate_p bottom $gate_n drain {SP SP SN SN VSS strip} source {VSS strip} \
                stacked [list $gate_p $gate_n] track [dict create \
                SP [track_centres $y0 $finger top 1] SN [track_centres $y0 $finger bottom 1]]]
            set units [dummied [sequence $count]]
            set row [pair_row n $units $nets_c {A top B bottom D top} $finger \
                [dict get $device($name) l] $y0 $route]
            lappend orders [list $name $units]
            lappend nmos_rails {*}[dict get $row rails]
            lappend taps {*}[dict get $row taps]
            set row_x [expr {max($row_x, [dict get $row x1])}]
            set y [expr {$y0 + $below - $space}]
        }
    }
    set nmos_bottom [expr {$y + $space}]

    # straps on both sides, outside the rows and the n-well
    variable mirror
    variable ports
    set strap_x [expr {max($row_x, $pmos_x) + $margin + [dict get $rule ring_width] + $enclosure}]
    set strap_x [expr {max($strap_x, $nx1 + $enclosure + [dict get $rule strap_space])}]
    set strap_space [dict get $rule strap_space]
    set x $strap_x
    dict for {net width} $straps {
        set slot($net) [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $strap_space}]
    }
    foreach net [dict keys $straps] {
        lassign $slot($net) a b
        set strap($net,-1) [list [expr {-$b}] [expr {-$a}]]
        set strap($net,1) $slot([dict get $mirror $net])
    }
    set straps_end [expr {$x - $strap_space}]

    # tail capacitor units in rows on both sides, over the height of both blocks
    set finger_t [dict get $device(tailcap) finger]
    set l_t [dict get $device(tailcap) l]
    set count_t [dict get $device(tailcap) ng]
    set side_count [list [expr {($count_t + 1) / 2}] [expr {$count_t / 2}]]
    lassign [row_extent $finger_t] below_t above_t
    set height_t [expr {$above_t - $below_t}]
    set tail_top [expr {$ny1 + $enclosure}]
    set room [expr {$tail_top - $nmos_bottom}]
    set rows_t [expr {max(1, round(double($room + $space) / ($height_t + $space)))}]
    set rows_t [expr {min($rows_t, [lindex $side_count 0])}]
    set per_row [expr {int(ceil(double([lindex $side_count 0]) / $rows_t))}]
    set tail_x0 [expr {$straps_end + $margin}]
    set tail_width [expr {2 * 70 + 160 + $per_row * ($l_t + 160 + 2 * 110)}]
    set tail_rails {}
    foreach side {1 -1} units $side_count {
        set y $tail_top
        while {$units > 0} {
            set here [expr {min($units, $per_row)}]
            set y0 [expr {$y - $above_t}]
            if {$side > 0} {
                set x0 $tail_x0
            } else {
                set x0 [expr {-$tail_x0 - 2 * 70 - 160 - $here * ($l_t + 160 + 2 * 110)}]
            }
            set row [tail_row $here $finger_t $l_t $x0 $y0]
            foreach rail [dict get $row rails] {
                lappend tail_rails [linsert $rail 0 $side]
            }
            set y [expr {$y0 + $below_t - $space}]
            incr units -$here
        }
        set nmos_bottom [expr {min($nmos_bottom, $y + $space)}]
    }

    # p+ ring on VSS around the whole cell
    set px1 [expr {$tail_x0 + $tail_width + $margin}]
    set ring_top [expr {max($tail_top + $margin, $tail_top + [dict get $rule well_space])}]
    set pring [ring p [expr {-$px1}] [expr {$nmos_bottom - $margin}] $px1 $ring_top [dict get $rule ring_width]]
    lassign $pring px0 py0 px1 py1

    # rails out to their straps, joined by via3
    set joined {}
    foreach rail [concat $pmos_rails $nmos_rails] {
        lassign $rail net x0 x1 low high
        rect m3 [lindex $strap($net,-1) 0] $low [lindex $strap($net,1) 1] $high
        dict lappend joined $net [list $low $high]
    }
    foreach rail $tail_rails {
        lassign $rail side net x0 x1 low high
        lassign $strap($net,$side) s0 s1
        set ring_x [expr {$side > 0 ? $px1 - 300 : $px0 + 300}]

        # gate rails go in to the TAIL strap, strips out to the ring
        if {$net eq "VSS"} {
            if {$side > 0} {
                rect m3 $x0 $low [expr {$ring_x + 250}] $high
            } else {
                rect m3 [expr {$ring_x - 250}] $low $x1 $high
            }
            stack $ring_x [expr {($low + $high) / 2}]
            continue
        }
        if {$side > 0} {
            rect m3 $s0 $low $x1 $high
        } else {
            rect m3 $x0 $low $s1 $high
        }
        dict lappend joined $net [list $low $high]
    }

    # row taps out to the VSS straps in metal1
    foreach y $taps {
        rect m1 [lindex $strap(VSS,-1) 0] [expr {$y - 200}] [lindex $strap(VSS,1) 1] [expr {$y + 200}]
        foreach side {1 -1} {
            lassign $strap(VSS,$side) a b
            rect m2 $a [expr {$y - 200}] $b [expr {$y + 200}]
            rect m3 $a [expr {$y - 200}] $b [expr {$y + 200}]
            rect via1 [expr {$a + 60}] [expr {$y - 140}] [expr {$b - 60}] [expr {$y + 140}]
            rect via2 [expr {$a + 60}] [expr {$y - 140}] [expr {$b - 60}] [expr {$y + 140}]
        }
        dict lappend joined VSS [list [expr {$y - 200}] [expr {$y + 200}]]
    }

    # VSS straps down to the bottom of the p+ ring
    set ring_middle [expr {$py0 + 300}]
    dict lappend joined VSS [list [expr {$ring_middle - 250}] [expr {$ring_middle + 250}]]
    foreach side {1 -1} {
        lassign $strap(VSS,$side) s0 s1
        set x [expr {($s0 + $s1) / 2}]
        set half [expr {($s1 - $s0) / 2}]
        rect m3 [expr {$x - $half}] [expr {$ring_middle - 250}] [expr {$x + $half}] [expr {$ring_middle + 250}]
        rect m2 [expr {$x - $half}] [expr {$ring_middle - 250}] [expr {$x + $half}] [expr {$ring_middle + 250}]
        rect via1 [expr {$x - $half + 60}] [expr {$ring_middle - 200}] [expr {$x + $half - 60}] [expr {$ring_middle + 200}]
        rect via2 [expr {$x - $half + 60}] [expr {$ring_middle - 200}] [expr {$x + $half - 60}] [expr {$ring_middle + 200}]
    }

    # straps and via3 where each rail meets its strap
    set label_y {}
    dict for {net spans} $joined {
        lassign [bounds [lmap span $spans {list $net 0 0 {*}$span}]] low high
        foreach side {1 -1} {
            lassign $strap($net,$side) a b
            rect m4 $a $low $b $high
            foreach span $spans {
                lassign $span y0 y1
                rect via3 [expr {$a + 60}] [expr {$y0 + 60}] [expr {$b - 60}] [expr {$y1 - 60}]
            }
        }
        dict set label_y $net [lindex $spans 0]
    }

    # port labels on the left straps
    set labels {}
    foreach net $ports {
        lassign $strap($net,-1) x0 x1
        lassign [dict get $label_y $net] y0 y1
        lappend labels [list $net $x0 $y0 $x1 $y1]
    }

    set width [expr {$px1 - $px0}]
    set height [expr {$py1 - $py0}]
    return [dict create labels $labels box [list $px0 $py0 $px1 $py1] width $width height $height orders $orders \
        rows [dict create pmos $rows(pmos) nmos $rows(nmos) coupling $rows(coupling) delayed $rows(delayed) tailcap $rows_t]]
}

# the Magic script of the cell
proc ::margintune::core_layout::draw {parameters} {
    set cell [plan $parameters]
    set comments [list "core: [um [dict get $cell width]] um by [um [dict get $cell height]] um"]
    foreach row [dict get $cell orders] {
        lassign $row name units
        lappend comments "$name row: [join $units]"
    }
    set labels [lmap label [dict get $cell labels] {concat $label m4}]
    return [::margintune::magic::script core "the core sizes" $comments $::margintune::magic::order \
        $::margintune::magic::shapes $labels]
}

proc ::margintune::core_layout::views {spec out} {
    set text [draw [check [::margintune::core::read_sizes $out]]]
    return [::margintune::magic::build $text [file join $out views magic] [file join $out views gds] \
        [::margintune::magic::kit_rc $spec] core]
}
