namespace eval ::margintune::spiral_layout {
    namespace import ::margintune::util::fail
    variable order {inductor metal6 metal7 via6 psd psc m1}

    # Layers that must not appear under the marker. The winding and its leads
    # are all on TopMetal1 and TopMetal2, so the drawing has no exit below them.
    variable below {
        Activ 1 GatPoly 5 Cont 6 nSD 7 Metal1 8 Metal2 10 pSD 14 Via1 19 Via2 29 Metal3 30
        NWell 31 MIM 36 Via3 49 Metal4 50 Via4 66 Metal5 67 TopVia1 125
    }
}

# The default design's geometry in metres, as the spiral step writes it, and
# drawing values in nm. The via figures are those with which the kit's Magic
# output cuts a TopVia2 area (squares-grid 500 900 1060). The clearance holds
# both TopMetal2 (TM2.b, 2.0 um) and TopMetal1 (TM1.b, 1.64 um) spacing
# between a crossing and the track ends beside it.
proc ::margintune::spiral_layout::defaults {} {
    return {
        w 15.5e-6
        s 2e-6
        d 125.24e-6
        nr_r 4
        grid 5
        clearance 2500
        stub 500
        margin 20000
        exit 4000
        via_length 10500
        via_border 500
        via_size 900
        via_space 1060
        metal7_width 2000
        metal7_space 2000
        width_max 30000
        tie_gap 3000
        tie_length 10000
        tie_height 600
        tie_inset 170
    }
}

proc ::margintune::spiral_layout::snap {value} {
    set grid [dict get [defaults] grid]
    return [expr {$grid * round(double($value) / $grid)}]
}

proc ::margintune::spiral_layout::snap_up {value} {
    set grid [dict get [defaults] grid]
    return [expr {$grid * int(ceil(double($value) / $grid - 1e-9))}]
}

# Geometry in metres to whole nm, checked against what the generator draws.
# Returns the parameters for draw.
proc ::margintune::spiral_layout::check {geometry} {
    set rules [defaults]
    set grid [dict get $rules grid]
    set sizes [dict create]
    foreach key {w s d nr_r} {
        if {![dict exists $geometry $key] || ![string is double -strict [dict get $geometry $key]]} {
            fail "spiral layout: geometry needs a number for '$key': $geometry"
        }
    }
    set turns [dict get $geometry nr_r]
    if {$turns != round($turns) || $turns < 1} {
        fail "spiral layout: nr_r must be a whole number of at least 1, got $turns"
    }
    dict set sizes nr_r [expr {int(round($turns))}]
    foreach key {w s d} {
        set value [expr {[dict get $geometry $key] * 1e9}]
        set whole [expr {round($value)}]
        if {abs($value - $whole) > 0.01} {
            fail "spiral layout: $key [dict get $geometry $key] is not a whole number of nm"
        }
        dict set sizes $key $whole
    }
    dict with sizes {}
    if {$w < [dict get $rules metal7_width] || $w > [dict get $rules width_max]} {
        fail "spiral layout: width [expr {$w / 1e3}] um lies outside [expr {[dict get $rules metal7_width] / 1e3}] to [expr {[dict get $rules width_max] / 1e3}] um"
    }
    if {$s < [dict get $rules metal7_space]} {
        fail "spiral layout: spacing [expr {$s / 1e3}] um is under [expr {[dict get $rules metal7_space] / 1e3}] um"
    }
    foreach key {w s} {
        if {[set $key] % (2 * $grid)} {
            fail "spiral layout: $key [expr {[set $key] / 1e3}] um is not a multiple of [expr {2 * $grid}] nm"
        }
    }
    if {$d % (2 * $grid)} {
        fail "spiral layout: d [expr {$d / 1e3}] um is not a multiple of [expr {2 * $grid}] nm"
    }

    # the inner flat holds the crossing and a via block on each side
    set reach [expr {[crossing_half $w $s] + [dict get $rules via_length]}]
    set flat [expr {$d / 2.0 * tan(acos(-1) / 8.0)}]
    if {$turns > 1 && $flat < $reach} {
        fail [format "spiral layout: inner diameter %.2f um leaves a flat of %.2f um each side, under the %.2f um that a crossing and its vias need" \
            [expr {$d / 1e3}] [expr {$flat / 1e3}] [expr {$reach / 1e3}]]
    }
    return [dict merge $rules $sizes]
}

# half the length of a crossing along the flat, in nm: the single-metal
# stretch ends where the far track's diagonal is one clearance away
proc ::margintune::spiral_layout::crossing_half {w s} {
    set rules [defaults]
    set root2 [expr {sqrt(2.0)}]
    set c [dict get $rules clearance]
    set spaced [expr {$c * $root2 + $w / $root2 - $s / 2.0}]
    set stubbed [expr {$w / $root2 + $s / 2.0 + [dict get $rules stub]}]
    return [snap_up [expr {max($spaced, $stubbed)}]]
}

proc ::margintune::spiral_layout::via_count {length width} {
    set rules [defaults]
    set pitch [expr {[dict get $rules via_size] + [dict get $rules via_space]}]
    set free [expr {[dict get $rules via_space] - 2 * [dict get $rules via_border]}]
    set across [expr {int(floor(double($length + $free) / $pitch))}]
    set along [expr {int(floor(double($width + $free) / $pitch))}]
    return [expr {max(0, $across) * max(0, $along)}]
}

# the side (1 top, -1 bottom) of the crossing between turn j and turn j - 1;
# the outermost crossing is on top, opposite the leads
proc ::margintune::spiral_layout::side {turns j} {
    return [expr {($turns - 1 - $j) % 2 ? -1 : 1}]
}

# Half the flat side of an octagon on the grid. An inner edge rounds up and
# an outer edge down, so that rounding never brings two turns' diagonal sides
# closer than the spacing.
proc ::margintune::spiral_layout::half_side {apothem {edge outer}} {
    set grid [dict get [defaults] grid]
    set exact [expr {$apothem * tan(acos(-1) / 8.0) / $grid}]
    if {$edge eq "inner"} {
        return [expr {$grid * int(ceil($exact - 1e-9))}]
    }
    return [expr {$grid * int(floor($exact + 1e-9))}]
}

# The plan of the drawing in nm: every shape, the segments that are shunted
# and those on one metal, the via blocks and the figures that the model and
# the read-back compare.
proc ::margintune::spiral_layout::plan {parameters} {
    set rules [defaults]
    set sizes [dict filter $parameters key w s d nr_r]
    dict with sizes {}
    set turns $nr_r
    set pitch [expr {$w + $s}]
    set half [expr {$pitch / 2}]
    set cross [crossing_half $w $s]
    set miter [snap [expr {$w * (sqrt(2.0) - 1.0) / 2.0}]]
    set gap $s
    set margin [dict get $rules margin]
    set via_length [dict get $rules via_length]

    set inner {}
    for {set k 0} {$k < $turns} {incr k} {
        lappend inner [expr {$d / 2 + $k * $pitch}]
    }
    set outer_apothem [expr {[lindex $inner end] + $w}]
    set marker_apothem [expr {$outer_apothem + $margin}]

    # cuts of each turn at the top and bottom: crossing, leads or none
    for {set k 0} {$k < $turns} {incr k} {
        set cut($k,1) 0
        set cut($k,-1) 0
    }
    set crossings {}
    for {set j 1} {$j < $turns} {incr j} {
        set sign [side $turns $j]
        set cut($j,$sign) $cross
        set cut([expr {$j - 1}],$sign) $cross
        lappend crossings [list $j $sign]
    }
    set last [expr {$turns - 1}]
    set cut($last,-1) [expr {$gap / 2}]

    set metal7 {}
    set metal6 {}
    set shunted {}
    set single {}

    # half turns, left then right
    for {set k 0} {$k < $turns} {incr k} {
        set a [lindex $inner $k]
        set b [expr {$a + $w}]
        set ta [half_side $a inner]
        set tb [half_side $b]
        set top $cut($k,1)
        set bottom $cut($k,-1)
        if {$top >= $ta || $bottom >= $ta} {
            fail "spiral layout: turn $k has no flat left beside its cut"
        }
        set left [list -$top $b -$tb $b -$b $tb -$b -$tb -$tb -$b -$bottom -$b \
            -$bottom -$a -$ta -$a -$a -$ta -$a $ta -$ta $a -$top $a]
        set right {}
        foreach {x y} $left {
            lappend right [expr {-$x}] $y
        }
        foreach {name points} [list turn${k}_left $left turn${k}_right $right] {
            set points [lmap value $points {expr {$value + 0}}]
            lappend metal7 $points
            lappend metal6 $points
            lappend shunted [list $name $points]
        }
    }

    # crossings: left outer to right inner on TopMetal2, left inner to right
    # outer on the TopMetal1 underpass
    set windows {}
    foreach item $crossings {
        lassign $item j sign
        set middle [expr {[lindex $inner $j] - $s / 2}]
        set w2 [expr {$w / 2}]
        set over [list -$cross [expr {$half + $w2}] [expr {-$half + $miter}] [expr {$half + $w2}] \
            [expr {$half + $miter}] [expr {-$half + $w2}] $cross [expr {-$half + $w2}] \
            $cross [expr {-$half - $w2}] [expr {$half - $miter}] [expr {-$half - $w2}] \
            [expr {-$half - $miter}] [expr {$half - $w2}] -$cross [expr {$half - $w2}]]
        set placed_over {}
        set placed_under {}
        foreach {x y} $over {
            lappend placed_over $x [expr {$sign * ($middle + $y)}]
            lappend placed_under [expr {-$x}] [expr {$sign * ($middle + $y)}]
        }
        lappend metal7 $placed_over
        lappend metal6 $placed_under
        lappend single [list crossing${j}_over TopMetal2 $placed_over]
        lappend single [list crossing${j}_under TopMetal1 $placed_under]
        set y0 [expr {$sign * ($middle - $half - $w2)}]
        set y1 [expr {$sign * ($middle + $half + $w2)}]
        lappend windows [list $j -$cross [expr {min($y0, $y1)}] $cross [expr {max($y0, $y1)}]]
    }

    # Leads from the outer turn to the marker's edge, P on the left. The kit's
    # recognition gives no net to metal under the marker, so each lead ends in
    # a TopMetal2 stub outside it that carries the port.
    set leads {}
    set pins {}
    set exit [dict get $rules exit]
    foreach {name x0 x1} [list P [expr {-$gap / 2 - $w}] [expr {-$gap / 2}] M [expr {$gap / 2}] [expr {$gap / 2 + $w}]] {
        set box [list $x0 -$marker_apothem $x1 -[lindex $inner end]]
        lappend metal7 $box
        lappend metal6 $box
        lappend metal7 [list $x0 [expr {-$marker_apothem - $exit}] $x1 -$marker_apothem]
        lappend shunted [list lead_$name [list $x0 -$marker_apothem $x1 -$marker_apothem $x1 -[lindex $inner end] $x0 -[lindex $inner end]]]
        dict set leads $name [list $x0 [expr {-$marker_apothem - $exit}] $x1 -$marker_apothem]
        dict set pins $name [list $x0 -$marker_apothem $x1 [expr {-$marker_apothem + $w}]]
    }

    # via blocks beside each crossing and at each lead's end
    set vias {}
    foreach item $crossings {
        lassign $item j sign
        foreach k [list $j [expr {$j - 1}]] {
            set a [lindex $inner $k]
            set y0 [expr {$sign > 0 ? $a : -$a - $w}]
            set y1 [expr {$y0 + $w}]
            lappend vias [list -[expr {$cross + $via_length}] $y0 -$cross $y1]
            lappend vias [list $cross $y0 [expr {$cross + $via_length}] $y1]
        }
    }
    foreach name {P M} {
        lassign [dict get $pins $name] x0 y0 x1
        lappend vias [list $x0 $y0 $x1 [expr {$y0 + $via_length}]]
    }
    set count 0
    foreach box $vias {
        lassign $box x0 y0 x1 y1
        incr count [via_count [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }

    # marker, an octagon one margin beyond the winding
    set tm [half_side $marker_apothem]
    set am $marker_apothem
    set marker [list -$tm $am $tm $am $am $tm $am -$tm $tm -$am -$tm -$am -$am -$tm -$am $tm]

    # substrate tie below the marker, right of the M lead
    set tie_top [expr {-$am - [dict get $rules tie_gap]}]
    set tie_x0 [expr {$gap / 2 + $w + [dict get $rules tie_gap]}]
    set tie [list $tie_x0 [expr {$tie_top - [dict get $rules tie_height]}] \
        [expr {$tie_x0 + [dict get $rules tie_length]}] $tie_top]

    set single_length [expr {2.0 * $cross + $pitch * (sqrt(2.0) - 1.0)}]
    return [dict create sizes $sizes cross $cross gap $gap margin $margin inner $inner \
        outer [expr {2 * $outer_apothem}] marker $marker marker_apothem $am \
        metal7 $metal7 metal6 $metal6 vias $vias via_count $count \
        shunted $shunted single $single windows $windows leads $leads pins $pins tie $tie \
        crossings [llength $crossings] single_length $single_length lead_length [expr {$margin + $exit}] exit $exit]
}

# the plan's shapes in magic::shapes, and its labels
proc ::margintune::spiral_layout::paint {plan} {
    set ::margintune::magic::shapes {}
    foreach points [dict get $plan metal7] {
        shape metal7 $points
    }
    foreach points [dict get $plan metal6] {
        shape metal6 $points
    }
    foreach box [dict get $plan vias] {
        ::margintune::magic::rect via6 {*}$box
    }
    ::margintune::magic::polygon inductor [dict get $plan marker]

    # tie: p+ diffusion, contacts and metal1
    set inset [dict get [defaults] tie_inset]
    lassign [dict get $plan tie] x0 y0 x1 y1
    ::margintune::magic::tap p $x0 $y0 $x1 $y1 $inset $inset
    ::margintune::magic::rect m1 $x0 $y0 $x1 $y1

    set labels {}
    foreach name {P M} {
        lappend labels [list $name {*}[dict get $plan leads $name] metal7]
    }
    lappend labels [list B $x0 $y0 $x1 $y1 m1]
    dict set plan labels $labels
    dict set plan shapes $::margintune::magic::shapes
    return $plan
}

proc ::margintune::spiral_layout::shape {layer points} {
    if {[llength $points] == 4} {
        ::margintune::magic::rect $layer {*}$points
    } else {
        ::margintune::magic::polygon $layer $points
    }
}

# the Magic script of the cell
proc ::margintune::spiral_layout::draw {parameters {source "the spiral geometry"}} {
    variable order
    set plan [paint [plan $parameters]]
    dict with plan {}
    set comments [list [format "spiral: w %.2f um, s %.2f um, d %.2f um, %d turns, %.2f um outer, %d TopVia2" \
        [expr {[dict get $sizes w] / 1e3}] [expr {[dict get $sizes s] / 1e3}] [expr {[dict get $sizes d] / 1e3}] \
        [dict get $sizes nr_r] [expr {$outer / 1e3}] $via_count]]
    return [::margintune::magic::script spiral $source $comments $order $shapes $labels]
}

# one run of the GDS script in KLayout's batch mode; its printed lines
proc ::margintune::spiral_layout::klayout {gds action args} {
    if {[auto_execok klayout] eq ""} {
        fail "spiral layout: klayout is not installed"
    }
    if {![file readable $gds]} {
        fail "spiral layout: $gds is missing"
    }
    set script [file join $::margintune::root margintune spiral_gds.py]
    set options [list -rd gds=[file normalize $gds] -rd action=$action]
    foreach {key value} $args {
        lappend options -rd $key=$value
    }
    if {[catch {exec klayout -b -r $script {*}$options 2>@1} output]} {
        fail "spiral layout: klayout $action of $gds failed: [string range $output 0 400]"
    }
    return $output
}

# the plan's segments and windows for the read-back, in nm
proc ::margintune::spiral_layout::plan_text {plan} {
    set lines [list "w [dict get $plan sizes w]"]
    foreach item [dict get $plan shunted] {
        lassign $item name points
        lappend lines "shunted $name [join $points]"
    }
    foreach item [dict get $plan windows] {
        lappend lines "window [lindex $item 0] [join [lrange $item 1 end]]"
    }
    return "[join $lines \n]\n"
}

# the read-back's lines as a dict; a line it does not know is garbled
proc ::margintune::spiral_layout::parse {text} {
    set result [dict create shunt {} crossing {} lead {} below {} label {} kit_label {}]
    set ended 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set rest [lrange $words 1 end]
        set numbers [expr {[llength $rest] > 0}]
        switch -- [lindex $words 0] {
            markers - pieces - kit_pins {
                set numbers [expr {[llength $rest] == 1 && [string is integer -strict [lindex $rest 0]]}]
                dict set result [lindex $words 0] [lindex $rest 0]
            }
            tracks7 - tracks6 {
                set pieces {}
                foreach item $rest {
                    if {![regexp {^(-?\d+):(-?\d+)$} $item -> left right]} {
                        set numbers 0
                        break
                    }
                    lappend pieces [list $left $right]
                }
                dict set result [lindex $words 0] $pieces
            }
            marker - lead {
                set numbers [expr {[llength $rest] == 4}]
                foreach value $rest {
                    if {![string is integer -strict $value]} {
                        set numbers 0
                    }
                }
                if {[lindex $words 0] eq "marker"} {
                    dict set result marker $rest
                } else {
                    dict lappend result lead $rest
                }
            }
            vias {
                set numbers [expr {[llength $rest] == 2 && [string is integer -strict [lindex $rest 0]]
                    && [string is integer -strict [lindex $rest 1]]}]
                dict set result vias [lindex $rest 0]
                dict set result vias_outside [lindex $rest 1]
            }
            shunt - crossing {
                set numbers [expr {[llength $rest] == 3 && [string is double -strict [lindex $rest 1]]
                    && [string is double -strict [lindex $rest 2]]}]
                dict set result [lindex $words 0] [lindex $rest 0] [lrange $rest 1 2]
            }
            below {
                dict lappend result below [join $rest]
            }
            label - kit_label {
                dict lappend result [lindex $words 0] [lindex $rest 0]
            }
            end {
                set numbers [expr {![llength $rest]}]
                set ended 1
            }
            default {
                set numbers 0
            }
        }
        if {!$numbers} {
            fail "spiral read-back: garbled line '$line'"
        }
    }
    if {!$ended} {
        fail "spiral read-back: the output ended early"
    }
    foreach key {markers pieces tracks7 tracks6 marker vias kit_pins} {
        if {![dict exists $result $key]} {
            fail "spiral read-back: no '$key' line"
        }
    }
    return $result
}

# the read-back against the plan; returns the geometry read back in metres
proc ::margintune::spiral_layout::compare {plan found} {
    set sizes [dict get $plan sizes]
    set turns [dict get $sizes nr_r]
    set grid [dict get [defaults] grid]
    set problems {}

    if {[dict get $found markers] != 1} {
        lappend problems "[dict get $found markers] inductor markers, 1 drawn"
    }
    if {[dict get $found pieces] != $turns} {
        lappend problems "[dict get $found pieces] TopMetal2 pieces under the marker, one for each of $turns turns"
    }

    # tracks on the left and right flats
    set tracks [dict get $found tracks7]
    if {[llength $tracks] != 2 * $turns} {
        lappend problems "[llength $tracks] TopMetal2 tracks across the centre, [expr {2 * $turns}] drawn"
        set widths {}
        set spaces {}
        set d 0
    } else {
        set widths [lmap piece $tracks {expr {[lindex $piece 1] - [lindex $piece 0]}}]
        set spaces {}
        for {set index 1} {$index < 2 * $turns} {incr index} {
            if {$index != $turns} {
                lappend spaces [expr {[lindex $tracks $index 0] - [lindex $tracks [expr {$index - 1}] 1]}]
            }
        }
        set d [expr {[lindex $tracks $turns 0] - [lindex $tracks [expr {$turns - 1}] 1]}]
    }
    foreach width $widths {
        if {abs($width - [dict get $sizes w]) > $grid} {
            lappend problems "a track is $width nm wide, [dict get $sizes w] nm drawn"
        }
    }
    foreach space $spaces {
        if {abs($space - [dict get $sizes s]) > $grid} {
            lappend problems "tracks are $space nm apart, [dict get $sizes s] nm drawn"
        }
    }
    if {abs($d - [dict get $sizes d]) > $grid} {
        lappend problems "the inner diameter is $d nm, [dict get $sizes d] nm drawn"
    }
    if {[dict get $found tracks6] ne $tracks} {
        lappend problems "TopMetal1 does not shunt the tracks across the centre"
    }

    # shunts, vias, crossings and leads
    foreach item [dict get $plan shunted] {
        set name [lindex $item 0]
        if {![dict exists $found shunt $name]} {
            lappend problems "no coverage of $name"
            continue
        }
        lassign [dict get $found shunt $name] six seven
        if {$six < 0.999 || $seven < 0.999} {
            lappend problems [format "%s is %.1f %% on TopMetal1 and %.1f %% on TopMetal2, both drawn whole" $name \
                [expr {100.0 * $six}] [expr {100.0 * $seven}]]
        }
    }
    if {[dict get $found vias] != [dict get $plan via_count] || [dict get $found vias_outside]} {
        lappend problems "[dict get $found vias] TopVia2, [dict get $found vias_outside] of them outside both metals, [dict get $plan via_count] drawn"
    }
    set length [dict get $plan single_length]
    set single {}
    foreach item [dict get $plan windows] {
        set name [lindex $item 0]
        if {![dict exists $found crossing $name]} {
            lappend problems "no read-back of crossing $name"
            continue
        }
        lassign [dict get $found crossing $name] under over
        lappend single $under $over
        foreach value [list $under $over] metal {TopMetal1 TopMetal2} {
            if {abs($value - $length) > 0.005 * $length} {
                lappend problems [format "crossing %s has %.0f nm on %s alone, %.0f nm drawn" $name $value $metal $length]
            }
        }
    }
    set leads [dict get $found lead]
    set lead_lengths {}
    if {[llength $leads] != 2} {
        lappend problems "[llength $leads] leads below the winding, 2 drawn"
    } else {
        set bottom [expr {[lindex [dict get $found marker] 1] - [dict get $plan exit]}]
        foreach lead $leads {
            lassign $lead x0 y0 x1 y1
            lappend lead_lengths [expr {$y1 - $y0}]
            if {$y0 != $bottom || abs($y1 - $y0 - [dict get $plan lead_length]) > $grid || abs($x1 - $x0 - [dict get $sizes w]) > $grid} {
                lappend problems "a lead runs from $y0 to $y1 nm and is [expr {$x1 - $x0}] nm wide, [dict get $plan lead_length] nm long from $bottom drawn"
            }
        }
    }
    foreach item [dict get $found below] {
        lappend problems "under the marker: [lindex $item 2] shapes of [lindex $item 0] (datatype [lindex $item 1])"
    }
    if {[lsort [dict get $found label]] ne {M P}} {
        lappend problems "TopMetal2 labels [dict get $found label], P and M drawn"
    }
    if {[lsort [dict get $found kit_label]] ne {LA LB} || [dict get $found kit_pins] != 2} {
        lappend problems "the kit's inductor pins and texts are missing"
    }
    if {[llength $problems]} {
        fail "spiral read-back: [join [lrange $problems 0 5] {; }]"
    }
    return [dict create w [expr {[lindex $widths 0] * 1e-9}] s [expr {[lindex $spaces 0] * 1e-9}] \
        d [expr {$d * 1e-9}] nr_r [dict get $found pieces] vias [dict get $found vias] \
        single [expr {[llength $single] ? [::tcl::mathfunc::max {*}$single] * 1e-9 : 0.0}] \
        lead [expr {[::tcl::mathfunc::max {*}$lead_lengths] * 1e-9}]]
}

proc ::margintune::spiral_layout::measure {gds plan folder} {
    variable below
    set path [::margintune::util::write_file [file join $folder spiral.plan] [plan_text $plan]]
    set output [klayout $gds read plan [file normalize $path] \
        below_names [join [dict keys $below] ,] below_numbers [join [dict values $below] ,]]
    return [parse $output]
}

proc ::margintune::spiral_layout::read_back {gds plan folder} {
    return [compare $plan [measure $gds $plan $folder]]
}

proc ::margintune::spiral_layout::mark {gds plan} {
    set options {}
    foreach name {P M} {
        lappend options pin_$name [join [dict get $plan pins $name] ,]
    }
    klayout $gds mark {*}$options
}

# The cell: Magic's script in one folder, its GDS in another with the kit's
# inductor pins and texts, and the read-back. Returns the plan with the
# geometry read back.
proc ::margintune::spiral_layout::cell {geometry scripts folder rc source} {
    set parameters [check $geometry]
    set plan [plan $parameters]
    set gds [::margintune::magic::build [draw $parameters $source] $scripts $folder $rc spiral]
    mark $gds $plan
    dict set plan read [read_back $gds $plan $folder]
    dict set plan gds $gds
    return $plan
}

# Magic's capacitances of the GDS as {a b farads}. Magic sees one metal from
# P to M, so it warns that the two ports are shorted.
proc ::margintune::spiral_layout::capacitances {gds rc folder} {
    if {![file readable $gds]} {
        fail "spiral layout: $gds is missing"
    }
    set netlist [file join $folder spiral_magic.spice]
    file delete -force $netlist
    set text "gds read [file normalize $gds]\nload spiral\nselect top cell\nextract all\n"
    append text "ext2spice cthresh 0\next2spice -o spiral_magic.spice\nquit -noprompt\n"
    set path [::margintune::util::write_file [file join $folder spiral_extract.tcl] $text]
    ::margintune::magic::execute [file normalize $path] $rc $folder spiral_extract {{Ports "M" and "P" are electrically shorted}}
    if {![file readable $netlist]} {
        fail "spiral layout: magic wrote no $netlist"
    }
    return [magic_capacitances [::margintune::util::read_file $netlist]]
}

proc ::margintune::spiral_layout::magic_capacitances {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} {
            if {[catch {::margintune::util::si $value} farads] || $farads <= 0} {
                fail "spiral layout: Magic's capacitor line '$line' has no positive value"
            }
            lappend found [list $a $b $farads]
        }
    }
    if {![llength $found]} {
        fail "spiral layout: Magic extracted no capacitance"
    }
    return $found
}

proc ::margintune::spiral_layout::micron {value} {
    return "[format %.6g [expr {$value * 1e6}]]u"
}

# The project's extraction of the cell: the kit's inductor2 with the sizes
# read back, and Magic's capacitance to the substrate, half at each end.
proc ::margintune::spiral_layout::netlist {read capacitances source} {
    foreach key {w s d nr_r} {
        if {![dict exists $read $key] || ![string is double -strict [dict get $read $key]] || [dict get $read $key] <= 0} {
            fail "spiral layout: the read-back has no positive '$key'"
        }
    }
    set total 0.0
    foreach item $capacitances {
        lassign $item a b farads
        if {![string is double -strict $farads] || $farads <= 0} {
            fail "spiral layout: capacitance '$item' is not a positive number"
        }
        set total [expr {$total + $farads}]
    }
    dict with read {}
    set half [format %.6g [expr {$total / 2.0 * 1e15}]]
    set lines [list "* generated by margintune views from $source, do not edit" \
        "* the spiral as read back from the GDS, and Magic's capacitance to the substrate" \
        ".subckt spiral P M B" \
        "XL1 P M B inductor2 w=[micron $w] s=[micron $s] d=[micron $d] nr_r=[expr {int(round($nr_r))}]" \
        "C1 P B ${half}f" \
        "C2 M B ${half}f" \
        ".ends spiral" ""]
    return [join $lines \n]
}

proc ::margintune::spiral_layout::views {spec out} {
    set spiral [::margintune::spiral::load $out]
    set rc [::margintune::magic::kit_rc $spec]
    set folder [file join $out views gds]
    set plan [cell [dict get $spiral geometry] [file join $out views magic] $folder $rc "the spiral geometry"]
    set extracted [file join $out views extracted]
    set capacitances [capacitances [dict get $plan gds] $rc $extracted]
    set text [netlist [dict get $plan read] $capacitances spiral.gds]
    ::margintune::util::write_file [file join $extracted spiral.spice] $text
    ::margintune::util::write_file [file join $out views gds spiral.read.tcl] \
        "# generated by margintune views, do not edit\n[dict get $plan read]\n"
    return [dict get $plan gds]
}
