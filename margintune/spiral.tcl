namespace eval ::margintune::spiral {
    namespace import ::margintune::util::fail
    variable pi 3.14159265358979
    variable mu0 [expr {4e-7 * 3.14159265358979}]
    variable eps0 8.8541878128e-12

    # From the kit's SG13G2 Process Specification Rev. 1.2, section 2.13
    # Resistances, Line Width Deltas, Temperature Coefficients (RSTM1, RSTM2,
    # TC1RSTM1, TC1RSTM2, RSBLK) and note A.af (T0 of 300 K). The document is a
    # PDF, so the figures are stated here. The typical sheet resistance comes
    # from the process file. Substrate resistivity is in ohm m.
    variable process {
        TopMetal1 {rpsq_min 0.015 rpsq_max 0.021 tc1 3700e-6}
        TopMetal2 {rpsq_min 0.0075 rpsq_max 0.0145 tc1 3800e-6}
        reference_temp 26.85
        substrate_resistivity 0.50
    }

    # the widest metal without slits, rule Slt.c of the SG13G2 Layout Rules
    # Rev. 0.4, section 7.3 Metal Slits
    variable width_max 30e-6

    # The substrate branch needs a relative permittivity, which the kit does not
    # state (public value), and a depth for the substrate current, which is an
    # assumption of this model.
    variable silicon_er 11.9
    variable substrate_depth 100e-6

    # the plan's tank target
    variable target {inductance 3.3e-9 outer_max 300e-6}

    variable grid 10e-9
    variable spread_limit 0.10
    variable agreement_limit 0.01
    variable drawn_limit 0.10
    variable res_corners {bcs -1 typ 0 wcs 1}
    variable stacks [dict create]
}

proc ::margintune::spiral::itf_path {} {
    return [file join [::margintune::ngspice::kit_root] libs.tech parasitics itf sg13g2_typ.itf]
}

# layers of an ITF process file, top first, in metres
proc ::margintune::spiral::stack {{path ""}} {
    if {$path eq ""} {
        set path [itf_path]
    }
    if {![file readable $path]} {
        fail "process file $path cannot be read"
    }
    set layers {}
    set vias [dict create]
    set number 0
    foreach line [split [::margintune::util::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "\$"} {
            continue
        }
        if {[regexp {^TECHNOLOGY\s*=\s*\S+$} $text]} {
            continue
        }
        if {![regexp {^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^\}]*)\}$} $text -> kind name body]} {
            fail "$path line $number: unparsed line '$text'"
        }
        set fields [dict create]
        foreach item $body {
            if {![regexp {^([A-Z_]+)=(\S+)$} $item -> key value]} {
                fail "$path line $number: unparsed field '$item'"
            }
            dict set fields $key $value
        }
        if {$kind eq "VIA"} {
            if {[dict exists $fields RPV]} {
                if {![string is double -strict [dict get $fields RPV]] || [dict get $fields RPV] <= 0} {
                    fail "$path line $number: via $name has no positive RPV"
                }
                dict set vias $name [expr {double([dict get $fields RPV])}]
            }
            continue
        }
        set need [expr {$kind eq "DIELECTRIC" ? {THICKNESS ER} : {THICKNESS RPSQ WMIN SMIN}}]
        foreach key $need {
            if {![dict exists $fields $key] || ![string is double -strict [dict get $fields $key]]
                || [dict get $fields $key] <= 0} {
                fail "$path line $number: $name has no positive $key"
            }
        }
        set layer [dict create kind [string tolower $kind] name $name \
            thickness [expr {[dict get $fields THICKNESS] * 1e-6}]]
        if {$kind eq "DIELECTRIC"} {
            dict set layer er [expr {double([dict get $fields ER])}]
        } else {
            dict set layer rpsq [expr {double([dict get $fields RPSQ])}]
            foreach key {WMIN SMIN} {
                dict set layer [string tolower $key] [expr {[dict get $fields $key] * 1e-6}]
            }
        }
        lappend layers $layer
    }

    # Dielectrics stack up from the bottom of the list. A conductor sits on the
    # dielectric listed below it and is embedded in the one above. The
    # passivation oxide is listed twice on purpose, so names are not unique.
    set bottoms {}
    set height 0.0
    foreach layer [lreverse $layers] {
        set bottoms [linsert $bottoms 0 $height]
        if {[dict get $layer kind] eq "dielectric"} {
            set height [expr {$height + [dict get $layer thickness]}]
        }
    }
    set dielectrics {}
    set conductors [dict create]
    foreach layer $layers bottom $bottoms {
        set name [dict get $layer name]
        dict set layer bottom $bottom
        if {[dict get $layer kind] eq "dielectric"} {
            lappend dielectrics [dict remove $layer kind]
            continue
        }
        if {[dict exists $conductors $name]} {
            fail "$path: conductor $name is listed twice"
        }
        dict set conductors $name [dict remove $layer kind name]
    }
    foreach name {TopMetal1 TopMetal2} {
        if {![dict exists $conductors $name]} {
            fail "$path: no CONDUCTOR $name"
        }
    }
    if {![dict exists $vias TopVia2]} {
        fail "$path: no VIA TopVia2 with its RPV"
    }
    return [dict create path $path conductors $conductors dielectrics $dielectrics vias $vias]
}

proc ::margintune::spiral::kit_stack {} {
    variable stacks
    set path [itf_path]
    if {![dict exists $stacks $path]} {
        dict set stacks $path [stack $path]
    }
    return [dict get $stacks $path]
}

# sum of thickness over permittivity between two heights
proc ::margintune::spiral::insulation {stack low high} {
    set total 0.0
    foreach layer [dict get $stack dielectrics] {
        set bottom [dict get $layer bottom]
        set top [expr {$bottom + [dict get $layer thickness]}]
        set part [expr {min($top, $high) - max($bottom, $low)}]
        if {$part > 0} {
            set total [expr {$total + $part / [dict get $layer er]}]
        }
    }
    if {$total <= 0} {
        fail "no dielectric between [format %.3g $low] m and [format %.3g $high] m"
    }
    return $total
}

proc ::margintune::spiral::conductor {stack name key} {
    return [dict get $stack conductors $name $key]
}

# the figures of the stack that the model uses
proc ::margintune::spiral::figures {stack} {
    variable eps0
    set top1 [expr {[conductor $stack TopMetal1 bottom] + [conductor $stack TopMetal1 thickness]}]
    set top2 [expr {[conductor $stack TopMetal2 bottom] + [conductor $stack TopMetal2 thickness]}]
    set figures [dict create]
    foreach name {TopMetal1 TopMetal2} {
        foreach key {thickness rpsq bottom} {
            dict set figures $name $key [conductor $stack $name $key]
        }
    }
    dict set figures crossing_area_cap [expr {$eps0 / [insulation $stack $top1 [conductor $stack TopMetal2 bottom]]}]
    dict set figures oxide_area_cap [expr {$eps0 / [insulation $stack 0 [conductor $stack TopMetal1 bottom]]}]
    dict set figures stack_height [expr {$top2 - [conductor $stack TopMetal1 bottom]}]
    dict set figures width_min [expr {max([conductor $stack TopMetal1 wmin], [conductor $stack TopMetal2 wmin])}]
    dict set figures space_min [expr {max([conductor $stack TopMetal1 smin], [conductor $stack TopMetal2 smin])}]
    dict set figures via_res [dict get $stack vias TopVia2]
    return $figures
}

proc ::margintune::spiral::res_level {corner} {
    variable res_corners
    foreach key {temp res} {
        if {![dict exists $corner $key]} {
            fail "spiral corner has no '$key': $corner"
        }
    }
    set res [dict get $corner res]
    if {![dict exists $res_corners $res]} {
        fail "spiral corner res '$res' is none of [join [dict keys $res_corners] {, }]"
    }
    if {![string is double -strict [dict get $corner temp]]} {
        fail "spiral corner temperature '[dict get $corner temp]' is not a number"
    }
    return [dict get $res_corners $res]
}

# the line that sets a res corner other than the kit library's
proc ::margintune::spiral::spice_parameter {corner} {
    return ".param spiral_res = [res_level $corner]"
}

# rsh_rsil of the kit's res_bcs, res_typ and res_wcs sections
proc ::margintune::spiral::kit_res_values {{path ""}} {
    if {$path eq ""} {
        set path [file join [::margintune::ngspice::kit_root] libs.tech ngspice models cornerRES.lib]
    }
    if {![file readable $path]} {
        fail "kit library $path cannot be read"
    }
    set values [dict create]
    set section ""
    foreach line [split [::margintune::util::read_file $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
            set section [string tolower $name]
        } elseif {[regexp -nocase {^\s*\.endl} $line]} {
            set section ""
        } elseif {$section in {res_bcs res_typ res_wcs}
                  && [regexp {^\s*\.param\s+rsh_rsil\s*=\s*(\S+)\s*$} $line -> value]} {
            if {![string is double -strict $value]} {
                fail "$path: rsh_rsil of $section is '$value'"
            }
            dict set values $section $value
        }
    }
    foreach section {res_bcs res_typ res_wcs} {
        if {![dict exists $values $section]} {
            fail "$path: no rsh_rsil in $section"
        }
    }
    dict with values {}
    if {!($res_bcs < $res_typ && $res_typ < $res_wcs)} {
        fail "$path: rsh_rsil does not rise from res_bcs to res_wcs"
    }
    return [list $res_bcs $res_typ $res_wcs]
}

# least, typical and greatest sheet resistance of one metal
proc ::margintune::spiral::sheet_range {stack name} {
    variable process
    set typical [conductor $stack $name rpsq]
    set low [dict get $process $name rpsq_min]
    set high [dict get $process $name rpsq_max]
    if {$typical <= $low || $typical >= $high} {
        fail "$name sheet resistance $typical of the process file lies outside the process specification's $low to $high"
    }
    return [list $low $typical $high]
}

# sheet resistance of one metal at the corner's res level and temperature
proc ::margintune::spiral::sheet {stack name corner} {
    variable process
    set level [res_level $corner]
    set base [lindex [sheet_range $stack $name] [expr {$level + 1}]]
    set coefficient [dict get $process $name tc1]
    set rise [expr {[dict get $corner temp] - [dict get $process reference_temp]}]
    return [expr {$base * (1.0 + $coefficient * $rise)}]
}

proc ::margintune::spiral::check {geometry stack} {
    variable width_max
    variable pi
    foreach key {w s d nr_r} {
        if {![dict exists $geometry $key] || ![string is double -strict [dict get $geometry $key]]} {
            fail "spiral geometry needs a number for '$key': $geometry"
        }
    }
    dict with geometry {}
    set figures [figures $stack]
    if {$w < [dict get $figures width_min] || $w > $width_max} {
        fail "spiral width $w lies outside [dict get $figures width_min] to $width_max"
    }
    if {$s < [dict get $figures space_min]} {
        fail "spiral spacing $s is under [dict get $figures space_min]"
    }
    if {$nr_r != round($nr_r) || $nr_r < 1} {
        fail "spiral turns nr_r must be a whole number of at least 1, got $nr_r"
    }

    # The crossings sit on the flat sides of the turns, so the innermost side
    # must hold a crossing with its via blocks.
    set side [expr {$d * tan($pi / 8.0)}]
    if {$d <= 0 || $side < [room $w $s $nr_r]} {
        fail "spiral inner diameter $d is too small for $nr_r turns of width $w and spacing $s"
    }
}

# the length of flat side that the innermost turn needs: a crossing of two
# pitches and one track width, and in the drawn form the crossing and a via
# block on each side of it
proc ::margintune::spiral::room {w s turns} {
    if {$turns <= 1} {
        return $w
    }
    set drawn [drawn [dict create w $w s $s d 0 nr_r $turns]]
    return [expr {max(3.0 * $w + 2.0 * $s, 2.0 * ([dict get $drawn cross] + [dict get $drawn via_length]))}]
}

# The drawn form's lengths in metres, from the layout generator's values. The
# winding is the centre line of the closed octagons with each crossing's jog,
# less the port gap of the outer turn, with the leads to the marker's edge.
# Each crossing puts one path on TopMetal2 alone and one on TopMetal1 alone
# over the length single. Beyond the marker each lead ends in a TopMetal2
# stub of length exit.
proc ::margintune::spiral::drawn {geometry} {
    variable pi
    set rules [::margintune::spiral_layout::defaults]
    foreach key {clearance stub margin exit via_length via_border via_size via_space} {
        set $key [expr {[dict get $rules $key] * 1e-9}]
    }
    dict with geometry {}
    set root2 [expr {sqrt(2.0)}]
    set pitch [expr {$w + $s}]
    set crossings [expr {$nr_r - 1}]
    set cross [expr {max($clearance * $root2 + $w / $root2 - $s / 2.0, $w / $root2 + $s / 2.0 + $stub)}]
    set single [expr {2.0 * $cross + $pitch * ($root2 - 1.0)}]
    set octagons [expr {8.0 * tan($pi / 8.0) * ($nr_r * ($d + $w) + $pitch * $nr_r * ($nr_r - 1))}]
    set winding [expr {$octagons + 2.0 * $crossings * $pitch * ($root2 - 1.0) - $s - $w + 2.0 * ($margin + $w / 2.0)}]
    set pitch_via [expr {$via_size + $via_space}]
    set free [expr {$via_space - 2.0 * $via_border}]
    set block [expr {floor(($via_length + $free) / $pitch_via + 1e-9) * floor(($w + $free) / $pitch_via + 1e-9)}]
    return [dict create cross $cross single $single winding $winding shunted [expr {$winding - 2.0 * $crossings * $single}] \
        exit $exit margin $margin via_length $via_length block $block \
        vias [expr {(4 * $crossings + 2) * $block}] octagons $octagons]
}

# d is the inner diameter across the flats, as in the kit's PCell and LVS deck
proc ::margintune::spiral::diameters {geometry} {
    dict with geometry {}
    set outer [expr {$d + 2.0 * $nr_r * $w + 2.0 * ($nr_r - 1) * $s}]
    set average [expr {($outer + $d) / 2.0}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    return [dict create inner $d outer $outer average $average fill $fill]
}

proc ::margintune::spiral::current_sheet {geometry} {
    variable mu0
    set n [dict get $geometry nr_r]
    set sizes [diameters $geometry]
    dict with sizes {}
    return [expr {$mu0 * $n * $n * $average * 1.07 / 2.0 * (log(2.29 / $fill) + 0.19 * $fill * $fill)}]
}

proc ::margintune::spiral::wheeler {geometry} {
    variable mu0
    set n [dict get $geometry nr_r]
    set sizes [diameters $geometry]
    dict with sizes {}
    return [expr {2.25 * $mu0 * $n * $n * $average / (1.0 + 3.55 * $fill)}]
}

# closed octagons on the centre lines of the turns, eight segments each
proc ::margintune::spiral::segments {geometry} {
    variable pi
    dict with geometry {}
    set segments {}
    for {set turn 0} {$turn < $nr_r} {incr turn} {
        set flats [expr {$d + $w + 2.0 * $turn * ($w + $s)}]
        set radius [expr {$flats / 2.0 / cos($pi / 8.0)}]
        set corners {}
        for {set index 0} {$index <= 8} {incr index} {
            set angle [expr {$pi / 8.0 + $index * $pi / 4.0}]
            lappend corners [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
        }
        for {set index 0} {$index < 8} {incr index} {
            lappend segments [concat [lindex $corners $index] [lindex $corners [expr {$index + 1}]]]
        }
    }
    return $segments
}

# integral of 1/r along segment a..b seen from point p
proc ::margintune::spiral::potential {ax ay bx by px py} {
    set length [expr {hypot($bx - $ax, $by - $ay)}]
    set ux [expr {($bx - $ax) / $length}]
    set uy [expr {($by - $ay) / $length}]
    set along [expr {$ux * ($px - $ax) + $uy * ($py - $ay)}]
    set to_a [expr {hypot($px - $ax, $py - $ay)}]
    set to_b [expr {hypot($px - $bx, $py - $by)}]

    # two equal forms; the second avoids cancellation past the far end
    if {$along < $length / 2.0} {
        return [expr {log(($length - $along + $to_b) / ($to_a - $along))}]
    }
    return [expr {log(($along + $to_a) / ($along - $length + $to_b))}]
}

proc ::margintune::spiral::gauss {} {
    return {
        -0.9894009349916499 0.0271524594117541 -0.9445750230732326 0.0622535239386479
        -0.8656312023878318 0.0951585116824928 -0.7554044083550030 0.1246289712555339
        -0.6178762444026438 0.1495959888165767 -0.4580167776572274 0.1691565193950025
        -0.2816035507792589 0.1826034150449236 -0.0950125098376374 0.1894506104550685
         0.0950125098376374 0.1894506104550685  0.2816035507792589 0.1826034150449236
         0.4580167776572274 0.1691565193950025  0.6178762444026438 0.1495959888165767
         0.7554044083550030 0.1246289712555339  0.8656312023878318 0.0951585116824928
         0.9445750230732326 0.0622535239386479  0.9894009349916499 0.0271524594117541
    }
}

# Greenhouse segment sum with Neumann mutual terms
proc ::margintune::spiral::greenhouse {geometry {stack ""}} {
    variable mu0
    variable pi
    if {$stack eq ""} {
        set stack [kit_stack]
    }
    set width [dict get $geometry w]
    set height [dict get [figures $stack] stack_height]
    set segments [segments $geometry]
    set count [llength $segments]
    set total 0.0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $segments $i] ax ay bx by
        set length [expr {hypot($bx - $ax, $by - $ay)}]
        set total [expr {$total + $mu0 / (2.0 * $pi) * $length * (log(2.0 * $length / ($width + $height))
            + 0.50049 + ($width + $height) / (3.0 * $length))}]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $segments $j] cx cy ex ey
            set other [expr {hypot($ex - $cx, $ey - $cy)}]
            set cosine [expr {(($bx - $ax) * ($ex - $cx) + ($by - $ay) * ($ey - $cy)) / ($length * $other)}]
            if {abs($cosine) < 1e-9} {
                continue
            }
            set sum 0.0
            foreach {x weight} [gauss] {
                set fraction [expr {(1.0 + $x) / 2.0}]
                set px [expr {$cx + $fraction * ($ex - $cx)}]
                set py [expr {$cy + $fraction * ($ey - $cy)}]
                set sum [expr {$sum + $weight * [potential $ax $ay $bx $by $px $py]}]
            }
            set mutual [expr {$mu0 / (4.0 * $pi) * $cosine * $sum * $other / 2.0}]
            set total [expr {$total + 2.0 * $mutual}]
        }
    }
    return $total
}

# series resistance per metre of one metal with the skin effect
proc ::margintune::spiral::per_metre {stack name corner frequency width} {
    variable pi
    variable mu0
    set thickness [conductor $stack $name thickness]
    set resistivity [expr {[sheet $stack $name $corner] * $thickness}]
    set depth [expr {sqrt($resistivity / ($pi * $frequency * $mu0))}]
    return [expr {$resistivity / ($width * $depth * (1.0 - exp(-$thickness / $depth)))}]
}

proc ::margintune::spiral::model {geometry corner frequency} {
    variable pi
    variable eps0
    variable silicon_er
    variable substrate_depth
    variable process
    if {![string is double -strict $frequency] || $frequency <= 0} {
        fail "spiral model frequency must be positive, got '$frequency'"
    }
    set stack [kit_stack]
    check $geometry $stack
    set figures [figures $stack]
    dict with geometry {}

    # lengths of the drawn form
    set drawn [drawn $geometry]
    set crossings [expr {$nr_r - 1}]
    set length [expr {[dict get $drawn winding] + 2.0 * [dict get $drawn exit]}]

    # series branch: shunted winding, single-metal crossings, the stubs beyond
    # the marker, and the via blocks where the current changes metal
    set inductance [current_sheet $geometry]
    set r1 [per_metre $stack TopMetal1 $corner $frequency $w]
    set r2 [per_metre $stack TopMetal2 $corner $frequency $w]
    set parallel [expr {$r1 * $r2 / ($r1 + $r2)}]
    set share1 [expr {$r2 / ($r1 + $r2)}]
    set share2 [expr {$r1 / ($r1 + $r2)}]
    set single [dict get $drawn single]
    set block [expr {[dict get $figures via_res] / [dict get $drawn block]}]
    set rs_wire [expr {$parallel * [dict get $drawn shunted] + $crossings * $single * ($r1 + $r2)
        + 2.0 * [dict get $drawn exit] * $r2}]
    set rs_via [expr {$block * (2.0 * $share1 * $share1 + $crossings * 2.0 * ($share1 * $share1 + $share2 * $share2))}]
    set rs [expr {$rs_wire + $rs_via}]
    set cs [expr {$crossings * $w * $w * [dict get $figures crossing_area_cap]}]

    # substrate branch, one for each end
    set area [expr {$length * $w}]
    set cox [expr {$area * [dict get $figures oxide_area_cap] / 2.0}]
    set csub [expr {$area * $eps0 * $silicon_er / $substrate_depth / 2.0}]
    set rsub [expr {2.0 * [dict get $process substrate_resistivity] * $substrate_depth / $area}]

    # differential admittance at the frequency
    set omega [expr {2.0 * $pi * $frequency}]
    set series [complex_inverse $rs [expr {$omega * $inductance}]]
    lassign [complex_inverse [expr {1.0 / $rsub}] [expr {$omega * $csub}]] substrate_re substrate_im
    set shunt [complex_inverse $substrate_re [expr {$substrate_im - 1.0 / ($omega * $cox)}]]
    set y_re [expr {[lindex $series 0] + [lindex $shunt 0] / 2.0}]
    set y_im [expr {[lindex $series 1] + $omega * $cs + [lindex $shunt 1] / 2.0}]
    lassign [complex_inverse $y_re $y_im] z_re z_im

    set result [dict create L $inductance Rs $rs Cs $cs Cox $cox Csub $csub Rsub $rsub]
    dict set result Q [expr {$z_im / $z_re}]
    dict set result Rp [expr {1.0 / $y_re}]
    dict set result Lp [expr {-1.0 / ($omega * [lindex $series 1])}]
    dict set result Cout [expr {2.0 * $cs + [lindex $shunt 1] / $omega}]
    dict set result z_mag [expr {hypot($z_re, $z_im)}]
    dict set result z_phase [expr {atan2($z_im, $z_re)}]
    dict set result length $length
    dict set result Rs_via $rs_via
    dict set result outer [dict get [diameters $geometry] outer]
    return $result
}

proc ::margintune::spiral::complex_inverse {re im} {
    set magnitude [expr {$re * $re + $im * $im}]
    return [list [expr {$re / $magnitude}] [expr {-$im / $magnitude}]]
}

# inner diameter on the grid that gives the inductance, or "" if none fits
proc ::margintune::spiral::solve_diameter {w s turns inductance outer_max stack} {
    variable grid
    variable pi
    set geometry [dict create w $w s $s d 0 nr_r $turns]
    set low [expr {[room $w $s $turns] / tan($pi / 8.0) + $grid}]
    set high [expr {$outer_max - 2.0 * $turns * $w - 2.0 * ($turns - 1) * $s}]
    if {$high <= $low} {
        return ""
    }
    foreach {edge sign} [list $low 1 $high -1] {
        dict set geometry d $edge
        if {$sign * ([current_sheet $geometry] - $inductance) > 0} {
            return ""
        }
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        dict set geometry d $middle
        if {[current_sheet $geometry] < $inductance} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set d [expr {round($low / $grid) * $grid}]
    if {$d + 2.0 * $turns * $w + 2.0 * ($turns - 1) * $s > $outer_max} {
        set d [expr {floor($low / $grid) * $grid}]
    }
    return $d
}

# the typical corner of a specification, for the geometry search
proc ::margintune::spiral::typical_corner {spec} {
    dict for {name corner} [dict get $spec corner] {
        if {[dict get $corner process] eq "tt" && [dict get $corner res] eq "typ"} {
            return $corner
        }
    }
    fail "the specification has no corner with process tt and res typ for the spiral search"
}

# the {geometry q} candidate of greatest Q
proc ::margintune::spiral::best {candidates} {
    set chosen ""
    foreach candidate $candidates {
        lassign $candidate geometry q
        if {![string is double -strict $q]} {
            fail "spiral candidate $geometry has no Q"
        }
        if {$chosen eq "" || $q > [lindex $chosen 1]} {
            set chosen $candidate
        }
    }
    if {$chosen eq ""} {
        fail "no spiral candidate to choose from"
    }
    return [lindex $chosen 0]
}

# geometries over turns, width and spacing that reach the target inductance
proc ::margintune::spiral::search {spec {inductance ""}} {
    variable target
    variable width_max
    set stack [kit_stack]
    set figures [figures $stack]
    set frequency [dict get $spec centre_frequency]
    set corner [typical_corner $spec]
    if {$inductance eq ""} {
        set inductance [dict get $target inductance]
    }
    set outer_max [dict get $target outer_max]
    set space_min [dict get $figures space_min]
    set candidates {}
    for {set turns 1} {$turns <= 6} {incr turns} {
        for {set w [dict get $figures width_min]} {$w <= $width_max + 1e-12} {set w [expr {$w + 0.5e-6}]} {
            foreach s [list $space_min [expr {$space_min + 1e-6}] [expr {$space_min + 2e-6}]] {
                set d [solve_diameter $w $s $turns $inductance $outer_max $stack]
                if {$d eq ""} {
                    continue
                }
                set geometry [dict create w [expr {round($w * 1e8) / 1e8}] s [expr {round($s * 1e8) / 1e8}] d $d nr_r $turns]
                lappend candidates [list $geometry [dict get [model $geometry $corner $frequency] Q]]
            }
        }
    }
    if {![llength $candidates]} {
        fail "no spiral within an outer diameter of $outer_max m reaches $inductance H"
    }
    return [list [best $candidates] [llength $candidates]]
}

# largest distance between the three inductance expressions, over the least
proc ::margintune::spiral::spread {values} {
    if {[llength $values] < 2} {
        fail "an inductance spread needs two values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value <= 0} {
            fail "an inductance must be a positive number, got '$value'"
        }
    }
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / [lindex $sorted 0]}]
}

proc ::margintune::spiral::inductances {geometry} {
    variable spread_limit
    set values [dict create current_sheet [current_sheet $geometry] wheeler [wheeler $geometry] \
        greenhouse [greenhouse $geometry]]
    set apart [spread [dict values $values]]
    if {$apart > $spread_limit} {
        fail [format "current-sheet, modified Wheeler and Greenhouse inductances of %s are %.1f %% apart, over %.0f %%" \
            $geometry [expr {100.0 * $apart}] [expr {100.0 * $spread_limit}]]
    }
    dict set values spread $apart
    return $values
}

# The size step chooses the geometry, because the inductance follows from the
# fixed capacitance that the core's devices put on the tank. This step states
# that geometry's model at every corner and writes its SPICE form.
proc ::margintune::spiral::design {spec out} {
    set frequency [dict get $spec centre_frequency]
    set stack [kit_stack]
    set chosen [::margintune::core::spiral_design $out]
    set geometry [dict get $chosen geometry]
    set tried [dict get $chosen tried]

    set corners [dict create]
    foreach name [dict get $spec corners] {
        dict set corners $name [model $geometry [dict get $spec corner $name] $frequency]
    }
    set result [dict create geometry $geometry frequency $frequency tried $tried \
        outer [dict get [diameters $geometry] outer] {*}[inductances $geometry] \
        stack [figures $stack] corners $corners]

    set folder [file join $out spiral]
    set source [file tail [dict get $spec file]]

    # update_views copies every file of the models folder into design/qvco,
    # so a model left there by an older build would be committed beside this one.
    file delete -force [file join $folder models]
    ::margintune::util::write_file [file join $folder spiral.tcl] \
        "# generated by margintune spiral from $source, do not edit\n$result\n"
    ::margintune::util::write_file [file join $folder models spiral.spice] [library $geometry $frequency $stack $source]
    puts [summary $result]
    return $result
}

# the dict that design wrote
proc ::margintune::spiral::load {out} {
    set path [file join $out spiral spiral.tcl]
    if {![file readable $path]} {
        fail "spiral result $path is missing, run the spiral step first"
    }
    set result [::margintune::util::read_dict $path "spiral result"]
    if {![dict exists $result geometry]} {
        fail "spiral result $path is not a dict with a geometry"
    }
    return $result
}

proc ::margintune::spiral::summary {result} {
    set lines {}
    dict with result {}
    lappend lines [format "spiral: w %.2f um, s %.2f um, d %.2f um inner, %.2f um outer, %d turns, %d geometries tried" \
        [expr {[dict get $geometry w] * 1e6}] [expr {[dict get $geometry s] * 1e6}] \
        [expr {[dict get $geometry d] * 1e6}] [expr {$outer * 1e6}] [dict get $geometry nr_r] $tried]
    lappend lines [format "inductance: current sheet %.4f nH, modified Wheeler %.4f nH, Greenhouse %.4f nH, %.1f %% apart" \
        [expr {$current_sheet * 1e9}] [expr {$wheeler * 1e9}] [expr {$greenhouse * 1e9}] [expr {100.0 * $spread}]]
    foreach name {TopMetal2 TopMetal1} {
        lappend lines [format "stack: %s %.3f um thick, %.4f ohm/sq, bottom %.3f um" $name \
            [expr {[dict get $stack $name thickness] * 1e6}] [dict get $stack $name rpsq] \
            [expr {[dict get $stack $name bottom] * 1e6}]]
    }
    lappend lines [format "stack: TopMetal1 to substrate %.3f aF/um2, TopMetal2 to TopMetal1 %.3f aF/um2" \
        [expr {[dict get $stack oxide_area_cap] * 1e6}] [expr {[dict get $stack crossing_area_cap] * 1e6}]]
    lappend lines [format "%-12s %8s %8s %8s %8s %8s %8s" corner L/nH Rs/ohm Q Rp/ohm Cout/fF Cs/fF]
    dict for {name figures} $corners {
        dict with figures {}
        lappend lines [format "%-12s %8.4f %8.4f %8.3f %8.1f %8.2f %8.2f" $name [expr {$L * 1e9}] $Rs $Q $Rp \
            [expr {$Cout * 1e15}] [expr {$Cs * 1e15}]]
    }
    return [join $lines \n]
}

# the SPICE form, with every stack figure written as a number
proc ::margintune::spiral::library {geometry frequency stack source} {
    variable process
    variable eps0
    variable silicon_er
    variable substrate_depth
    variable mu0
    variable pi
    set figures [figures $stack]
    set rules [::margintune::spiral_layout::defaults]
    lassign [kit_res_values] kit_low kit_typical kit_high
    lassign [sheet_range $stack TopMetal1] low1 typical1 high1
    lassign [sheet_range $stack TopMetal2] low2 typical2 high2
    set numbers [dict create \
        THICKNESS1 [conductor $stack TopMetal1 thickness] THICKNESS2 [conductor $stack TopMetal2 thickness] \
        TYPICAL1 $typical1 TYPICAL2 $typical2 LOW1 $low1 LOW2 $low2 HIGH1 $high1 HIGH2 $high2 \
        TC1 [dict get $process TopMetal1 tc1] TC2 [dict get $process TopMetal2 tc1] \
        REFERENCE [dict get $process reference_temp] \
        CROSSING [dict get $figures crossing_area_cap] OXIDE [dict get $figures oxide_area_cap] \
        SUBSTRATE_CAP [expr {$eps0 * $silicon_er / $substrate_depth}] \
        SUBSTRATE_RES [expr {[dict get $process substrate_resistivity] * $substrate_depth}] \
        MU0 $mu0 PI $pi VIA_RES [dict get $figures via_res] \
        CLEARANCE [expr {[dict get $rules clearance] * 1e-9}] STUB [expr {[dict get $rules stub] * 1e-9}] \
        MARGIN [expr {[dict get $rules margin] * 1e-9}] EXIT [expr {[dict get $rules exit] * 1e-9}] \
        VIA_LENGTH [expr {[dict get $rules via_length] * 1e-9}] \
        VIA_FREE [expr {([dict get $rules via_space] - 2 * [dict get $rules via_border]) * 1e-9}] \
        VIA_PITCH [expr {([dict get $rules via_size] + [dict get $rules via_space]) * 1e-9}] \
        W [dict get $geometry w] S [dict get $geometry s] D [dict get $geometry d] NR [dict get $geometry nr_r] \
        FREQ $frequency \
        KIT_LOW [expr {($kit_low + $kit_typical) / 2.0}] KIT_HIGH [expr {($kit_typical + $kit_high) / 2.0}]]
    set map {}
    dict for {key value} $numbers {
        lappend map @$key@ [format %.10g $value]
    }
    lappend map @SOURCE@ $source
    return [string map $map {* generated by margintune spiral from @SOURCE@ and the kit's sg13g2_typ.itf, do not edit
* Symmetric octagonal spiral, TopMetal2 windings shunted by TopMetal1, as the
* pi model of margintune/spiral.tcl with the lengths and via blocks of the
* drawn form. d is the inner diameter across the flats.
* The series resistance holds the skin effect at freq and follows temper.
* spiral_res is -1, 0 or 1 for the res corners bcs, typ and wcs. It follows
* the res corner of the kit's cornerRES.lib, which a deck must load. A bench
* that wants another sets it after including this file, since a later .param
* replaces an earlier one.
.param spiral_res = {rsh_rsil < @KIT_LOW@ ? -1 : (rsh_rsil > @KIT_HIGH@ ? 1 : 0)}

.subckt inductor2 P M B w=@W@ s=@S@ d=@D@ nr_r=@NR@ freq=@FREQ@ corner={spiral_res}
.param mu0 = @MU0@
.param pitch = {w + s}
.param root2 = {sqrt(2)}
.param turns_sum = {nr_r * (d + w) + pitch * nr_r * (nr_r - 1)}
.param crossings = {nr_r - 1}
.param cross = {max(@CLEARANCE@ * root2 + w / root2 - s / 2, w / root2 + s / 2 + @STUB@)}
.param single = {2 * cross + pitch * (root2 - 1)}
.param winding = {8 * (root2 - 1) * turns_sum + 2 * crossings * pitch * (root2 - 1) - s - w + 2 * (@MARGIN@ + w / 2)}
.param block = {floor((@VIA_LENGTH@ + @VIA_FREE@) / @VIA_PITCH@ + 1e-9) * floor((w + @VIA_FREE@) / @VIA_PITCH@ + 1e-9)}
.param outer = {d + 2 * nr_r * w + 2 * (nr_r - 1) * s}
.param fill = {(outer - d) / (outer + d)}
.param ls = {mu0 * nr_r * nr_r * (outer + d) / 2 * 1.07 / 2 * (ln(2.29 / fill) + 0.19 * fill * fill)}
.param sheet1 = {corner > 0 ? @HIGH1@ : (corner < 0 ? @LOW1@ : @TYPICAL1@)}
.param sheet2 = {corner > 0 ? @HIGH2@ : (corner < 0 ? @LOW2@ : @TYPICAL2@)}
.func skin_depth(rho) {sqrt(rho / (@PI@ * freq * mu0))}
.func skin_res(rho, thick) {rho / (w * skin_depth(rho) * (1 - exp(-thick / skin_depth(rho))))}
.func tm1_res(t) {skin_res(sheet1 * @THICKNESS1@ * (1 + @TC1@ * (t - @REFERENCE@)), @THICKNESS1@)}
.func tm2_res(t) {skin_res(sheet2 * @THICKNESS2@ * (1 + @TC2@ * (t - @REFERENCE@)), @THICKNESS2@)}
.func share1(t) {tm2_res(t) / (tm1_res(t) + tm2_res(t))}
.func share2(t) {tm1_res(t) / (tm1_res(t) + tm2_res(t))}
.func via_res(t) {@VIA_RES@ / block * (2 * share1(t) * share1(t) + crossings * 2 * (share1(t) * share1(t) + share2(t) * share2(t)))}
.func winding_res(t) {tm1_res(t) * tm2_res(t) / (tm1_res(t) + tm2_res(t)) * (winding - 2 * crossings * single) + crossings * single * (tm1_res(t) + tm2_res(t)) + 2 * @EXIT@ * tm2_res(t) + via_res(t)}
.param cs = {crossings * w * w * @CROSSING@}
.param area = {(winding + 2 * @EXIT@) * w}
.param cox = {area * @OXIDE@ / 2}
.param csub = {area * @SUBSTRATE_CAP@ / 2}
.param rsub = {2 * @SUBSTRATE_RES@ / area}
L1 P n1 {ls}
R1 n1 M r={winding_res(temper)}
C1 P M {cs}
C2 P x1 {cox}
R2 x1 B {rsub}
C3 x1 B {csub}
C4 M x2 {cox}
R3 x2 B {rsub}
C5 x2 B {csub}
.ends inductor2
}]
}

# AC bench of the SPICE form with 1 A between the ends and the substrate
# grounded. The ends have no DC path to ground of their own, hence the 1 Tohm
# resistors. kit_res names the kit's res library, and spiral_res is set only
# where it differs from the corner's.
proc ::margintune::spiral::bench {geometry corner frequency library {kit_res ""}} {
    variable res_corners
    res_level $corner
    if {$kit_res eq ""} {
        set kit_res [dict get $corner res]
    }
    if {![dict exists $res_corners $kit_res]} {
        fail "kit res library '$kit_res' is none of [join [dict keys $res_corners] {, }]"
    }
    set lines [list "spiral agreement bench" ".include [file normalize $library]" ".lib cornerRES.lib res_$kit_res"]
    if {$kit_res ne [dict get $corner res]} {
        lappend lines [spice_parameter $corner]
    }
    dict with geometry {}
    lappend lines ".temp [dict get $corner temp]" \
        "X1 p m 0 inductor2 w=$w s=$s d=$d nr_r=$nr_r freq=$frequency" \
        "I1 m p dc 0 ac 1" \
        "R1 p 0 1e12" \
        "R2 m 0 1e12" \
        ".control" \
        "ac lin 1 $frequency $frequency" \
        "let zmag = mag(v(p) - v(m))" \
        "let zphase = ph(v(p) - v(m))" \
        "print zmag zphase" \
        ".endc" \
        ".end" ""
    return [join $lines \n]
}

proc ::margintune::spiral::deviation {expected found} {
    if {![string is double -strict $expected] || ![string is double -strict $found] || $expected == 0} {
        fail "cannot compare '$found' with '$expected'"
    }
    return [expr {abs($found - $expected) / abs($expected)}]
}

# Tcl and SPICE forms at one corner
proc ::margintune::spiral::agreement {geometry corner frequency rundir library {kit_res ""}} {
    variable agreement_limit
    if {![file readable $library]} {
        fail "spiral library $library is missing"
    }
    set figures [model $geometry $corner $frequency]
    set deck [bench $geometry $corner $frequency $library $kit_res]
    set values [::margintune::ngspice::run $rundir $deck {zmag zphase}]
    set result [dict create tcl_mag [dict get $figures z_mag] spice_mag [dict get $values zmag] \
        tcl_phase [dict get $figures z_phase] spice_phase [dict get $values zphase]]
    dict set result mag_error [deviation [dict get $figures z_mag] [dict get $values zmag]]
    dict set result phase_error [deviation [dict get $figures z_phase] [dict get $values zphase]]
    foreach key {mag_error phase_error} {
        if {[dict get $result $key] > $agreement_limit} {
            fail [format "spiral %s: Tcl and SPICE forms differ by %.2f %% in %s at %s" $geometry \
                [expr {100.0 * [dict get $result $key]}] [string map {_error ""} $key] $corner]
        }
    }
    return $result
}

# the model's series resistance against a resistance of the drawn spiral
proc ::margintune::spiral::drawn_agreement {model drawn} {
    variable drawn_limit
    set apart [deviation $drawn $model]
    if {$apart > $drawn_limit} {
        fail [format "spiral model gives %.4g ohm, the drawn spiral %.4g ohm, %.1f %% apart, over %.0f %%" \
            $model $drawn [expr {100.0 * $apart}] [expr {100.0 * $drawn_limit}]]
    }
    return $apart
}
