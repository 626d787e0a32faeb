namespace eval ::margintune::magic {
    namespace import ::margintune::util::fail
    namespace export rect polygon um via contact tap bridge ring fingers

    # paint order of the core and the varactor
    variable order {
        nwell pdiff ndiff nsd psd pdc ndc nsc psc poly pc
        m1 m2 m3 m4 via1 via2 via3
    }
    variable shapes {}
}

proc ::margintune::magic::nm {value} {
    return [expr {round($value * 1e9)}]
}

proc ::margintune::magic::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc ::margintune::magic::polygon {layer points} {
    variable shapes
    if {[llength $points] < 6 || [llength $points] % 2} {
        fail "layout: $layer polygon needs three or more x y pairs, got '$points'"
    }
    dict lappend shapes $layer $points
}

proc ::margintune::magic::rect {layer x0 y0 x1 y1} {
    variable shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        fail "layout: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    dict lappend shapes $layer [list $x0 $y0 $x1 $y1]
}

# a 0.2 um square cut centred on x y
proc ::margintune::magic::via {layer x y} {
    rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# a source or drain column: contacts of the given width from y0 to y1, under
# metal1 25 nm wider on each side from bottom to top
proc ::margintune::magic::contact {kind x width y0 y1 bottom top} {
    rect ${kind}dc $x $y0 [expr {$x + $width}] $y1
    rect m1 [expr {$x - 25}] $bottom [expr {$x + $width + 25}] $top
}

# tap diffusion over a box with contacts inset from its sides
proc ::margintune::magic::tap {kind x0 y0 x1 y1 inset_x inset_y} {
    rect ${kind}sd $x0 $y0 $x1 $y1
    rect ${kind}sc [expr {$x0 + $inset_x}] [expr {$y0 + $inset_y}] [expr {$x1 - $inset_x}] [expr {$y1 - $inset_y}]
}

# poly joining gates from x0 to x1 beyond a diffusion edge at y, above it on
# side top and below it on side bottom, with a contact strip along it
proc ::margintune::magic::bridge {side x0 x1 y gap height} {
    if {$side eq "top"} {
        rect poly $x0 [expr {$y + $gap}] $x1 [expr {$y + $gap + $height}]
        rect pc [expr {$x0 + 70}] [expr {$y + $gap + 70}] [expr {$x1 - 70}] [expr {$y + $gap + 230}]
    } else {
        rect poly $x0 [expr {$y - $gap - $height}] $x1 [expr {$y - $gap}]
        rect pc [expr {$x0 + 70}] [expr {$y - $gap - 230}] [expr {$x1 - 70}] [expr {$y - $gap - 70}]
    }
}

# ring of tap diffusion with contacts and metal1 around a box
proc ::margintune::magic::ring {kind x0 y0 x1 y1 width} {
    set inset 170
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1
    foreach side [list \
        [list $ox0 $oy0 $ox1 $y0] [list $ox0 $y1 $ox1 $oy1] \
        [list $ox0 $y0 $x0 $y1] [list $x1 $y0 $ox1 $y1]] {
        rect ${kind}sd {*}$side
        rect m1 {*}$side
    }
    foreach side [list \
        [list [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] [expr {$ox1 - $inset}] [expr {$y0 - $inset}]] \
        [list [expr {$ox0 + $inset}] [expr {$y1 + $inset}] [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]] \
        [list [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] [expr {$x0 - $inset}] [expr {$oy1 - $inset}]] \
        [list [expr {$x1 + $inset}] [expr {$oy0 + $inset}] [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]]] {
        rect ${kind}sc {*}$side
    }
    return $outer
}

# One MOS device's w, l and ng in metres, checked against what a row of
# fingers on the grid can draw. Messages call its keys name.w, name.l and
# name.ng. Returns w, l, ng and the finger width in nm.
proc ::margintune::magic::fingers {device name grid finger_min {even 0}} {
    if {[catch {dict size $device}]} {
        fail "layout: size key $name is '$device', not a dict"
    }
    foreach key {w l ng} {
        if {![dict exists $device $key]} {
            fail "layout: size key $name.$key is missing"
        }
        set value [dict get $device $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "layout: size key $name.$key is '$value', not a positive number"
        }
    }
    set ng [dict get $device ng]
    if {![string is integer -strict $ng]} {
        fail "layout: size key $name.ng is '$ng', not a whole number"
    }
    if {$even && $ng % 2} {
        fail "layout: size key $name.ng is $ng, which must be even"
    }
    set w [expr {[dict get $device w] * 1e9}]
    set l [expr {[dict get $device l] * 1e9}]
    if {abs($l - $grid * round($l / $grid)) > 0.01} {
        fail "layout: size key $name.l is [dict get $device l], which is off the $grid nm grid"
    }
    set l [expr {$grid * round($l / $grid)}]
    if {$l < 130} {
        fail "layout: size key $name.l is [dict get $device l], under the 0.13 um minimum"
    }
    set finger [expr {$grid * round($w / $ng / $grid)}]
    if {$finger < $finger_min} {
        fail "layout: size keys $name.w and $name.ng give fingers of [um $finger] um, under the [um $finger_min] um the generator draws"
    }
    return [dict create w $w l $l ng $ng finger $finger]
}

# A Magic script that paints the shapes in the given layer order, labels the
# ports in the order given and writes CELL.gds. A shape is a rectangle
# {x0 y0 x1 y1} or a polygon {x y x y ...}. Labels are {net x0 y0 x1 y1
# layer}, coordinates in nm.
proc ::margintune::magic::script {cell source comments order shapes labels} {
    foreach layer [dict keys $shapes] {
        if {$layer ni $order} {
            fail "layout: layer $layer has no place in the paint order"
        }
    }
    set text "# generated by margintune from $source; do not edit\n"
    foreach comment $comments {
        append text "# $comment\n"
    }
    append text "drc off\n"
    append text "cellname rename (UNNAMED) $cell\n"
    append text "units microns\n"
    append text "proc rect {layer x0 y0 x1 y1} {\n    box \$x0 \$y0 \$x1 \$y1\n    paint \$layer\n}\n"
    foreach layer $order {
        if {![dict exists $shapes $layer]} {
            continue
        }
        append text "\n# $layer\n"
        foreach box [dict get $shapes $layer] {
            if {[llength $box] == 4} {
                append text "rect $layer [join [lmap value $box {um $value}]]\n"
            } else {
                append text "polygon $layer [join [lmap value $box {um $value}]]\n"
            }
        }
    }

    # ports in the order of the schematic
    append text "\n# ports\n"
    set index 0
    foreach label $labels {
        lassign $label net x0 y0 x1 y1 layer
        append text "box [um $x0] [um $y0] [um $x1] [um $y1]\n"
        append text "label $net c $layer\n"
        append text "select area label\n"
        append text "port make [incr index]\n"
        append text "select clear\n"
    }
    append text "\ngds write $cell.gds\n"
    append text "puts \"margintune: $cell.gds written\"\n"
    append text "quit -noprompt\n"
    return $text
}

proc ::margintune::magic::kit_rc {spec} {
    if {[dict exists $spec kit]} {
        set kit [dict get $spec kit]
    } elseif {[info exists ::env(PDK_ROOT)]} {
        set kit [file join $::env(PDK_ROOT) ihp-sg13g2]
    } else {
        fail "layout: the specification names no kit and PDK_ROOT is not set"
    }
    set rc [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {
        fail "layout: the kit's Magic setup $rc is missing"
    }
    return $rc
}

# Magic reports bad layers and commands on stderr and still exits 0, so any
# stderr line other than the known start-up warning and the expected patterns
# is an error. Returns the log.
proc ::margintune::magic::execute {script rc folder name {expected {}}} {
    if {[auto_execok magic] eq ""} {
        fail "layout: magic is not installed"
    }
    file mkdir $folder
    set here [pwd]
    cd $folder
    set code [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null \
        >$name.magic.log 2>$name.magic.err} message]
    cd $here
    set log [::margintune::util::read_file [file join $folder $name.magic.log]]
    set errors [::margintune::util::read_file [file join $folder $name.magic.err]]
    set problems {}
    foreach line [split $errors \n] {
        if {[string trim $line] eq "" || [string match "*RLIMIT_NOFILE*" $line]} {
            continue
        }
        if {![llength [::margintune::util::matching_lines $line $expected]]} {
            lappend problems [string trim $line]
        }
    }
    if {$code && ![llength $problems]} {
        lappend problems $message
    }
    if {[llength $problems]} {
        fail "layout: magic failed on $script: [join [lrange $problems 0 4] {; }]"
    }
    return $log
}

proc ::margintune::magic::run {script rc folder {cell core}} {
    set gds [file join $folder $cell.gds]
    file delete -force $gds
    set log [execute $script $rc $folder $cell]
    if {[string first "margintune: $cell.gds written" $log] < 0 || ![file exists $gds] || [file size $gds] == 0} {
        fail "layout: magic did not write $gds (see [file join $folder $cell.magic.log])"
    }
    return $gds
}

# the script written to scripts/CELL.tcl and run by Magic into folder;
# returns the GDS
proc ::margintune::magic::build {text scripts folder rc cell} {
    set script [::margintune::util::write_file [file join $scripts $cell.tcl] $text]
    return [run [file normalize $script] $rc $folder $cell]
}
