namespace eval ::margintune::varactor_layout {
    namespace import ::margintune::util::fail
}

# Two rows of fingers, the OUTP device above the VTUNE bar and the OUTN
# device mirrored below it, in a p+ ring on VSS. The default design's sizes
# are in metres, as the varactor step writes them, the drawing values in nm.
proc ::margintune::varactor_layout::defaults {} {
    return {w 34e-6 l 0.3e-6 ng 17 finger_min 520 contact 160 active_contact 70 gate_contact 110
        gate_extension 180 bridge_gap 110 bridge_height 300 bar_start 180 bar_height 400
        column_end 20 middle 400 ring_margin 500 ring_width 600 grid 5}
}

# sizes in metres to parameters in nm, checked against what draw can draw
proc ::margintune::varactor_layout::check {sizes} {
    set parameters [defaults]
    set device [::margintune::magic::fingers $sizes varactor [dict get $parameters grid] [dict get $parameters finger_min]]
    set finger [dict get $device finger]
    set ng [dict get $device ng]
    dict set parameters l [dict get $device l]
    dict set parameters ng $ng
    dict set parameters finger $finger
    dict set parameters w [expr {$finger * $ng}]
    return $parameters
}

# one row: diffusion from y0 up by the finger, gates joined on the side
# given, source and drain columns run to the VTUNE bar on the other side
proc ::margintune::varactor_layout::row {parameters y0 side} {
    dict with parameters {}
    set pitch [expr {$contact + 2 * $gate_contact + $l}]
    set x0 [expr {-($ng * $pitch + $contact + 2 * $active_contact) / 2}]
    set x0 [expr {$grid * ($x0 / $grid)}]
    set x1 [expr {$x0 + $ng * $pitch + $contact + 2 * $active_contact}]
    ::margintune::magic::rect ndiff $x0 $y0 $x1 [expr {$y0 + $finger}]

    # source and drain columns down to the bar
    set top [expr {$y0 + $finger}]
    if {$side eq "top"} {
        set reach [list [expr {-$middle / 2}] [expr {$top - $column_end}]]
    } else {
        set reach [list [expr {$y0 + $column_end}] [expr {$middle / 2}]]
    }
    for {set index 0} {$index <= $ng} {incr index} {
        set x [expr {$x0 + $active_contact + $index * $pitch}]
        ::margintune::magic::contact n $x $contact [expr {$y0 + $active_contact}] [expr {$top - $active_contact}] {*}$reach
    }

    # gates, their bridge, contact and bar
    set first [expr {$x0 + $active_contact + $contact + $gate_contact}]
    set last [expr {$first + ($ng - 1) * $pitch + $l}]
    set high [expr {$bridge_gap + $bridge_height}]
    if {$side eq "top"} {
        set edge $top
        set bar [list [expr {$top + $bar_start}] [expr {$top + $bar_start + $bar_height}]]
        set gate_span [list [expr {$y0 - $gate_extension}] [expr {$top + $high}]]
    } else {
        set edge $y0
        set bar [list [expr {$y0 - $bar_start - $bar_height}] [expr {$y0 - $bar_start}]]
        set gate_span [list [expr {$y0 - $high}] [expr {$top + $gate_extension}]]
    }
    for {set index 0} {$index < $ng} {incr index} {
        set x [expr {$first + $index * $pitch}]
        ::margintune::magic::rect poly $x [lindex $gate_span 0] [expr {$x + $l}] [lindex $gate_span 1]
    }
    ::margintune::magic::bridge $side $first $last $edge $bridge_gap $bridge_height
    ::margintune::magic::rect m1 $x0 [lindex $bar 0] $x1 [lindex $bar 1]
    return [dict create x0 $x0 x1 $x1 bar $bar]
}

# the shapes of the cell in magic::shapes; returns the labels and outline
proc ::margintune::varactor_layout::plan {parameters} {
    set ::margintune::magic::shapes {}
    dict with parameters {}
    set upper [row $parameters $middle top]
    set lower [row $parameters [expr {-$middle - $finger}] bottom]
    set x0 [dict get $upper x0]
    set x1 [dict get $upper x1]

    # VTUNE bar between the rows
    ::margintune::magic::rect m1 $x0 [expr {-$middle / 2}] $x1 [expr {$middle / 2}]

    # p+ ring on VSS
    set y_top [lindex [dict get $upper bar] 1]
    set y_bottom [lindex [dict get $lower bar] 0]
    set ring [::margintune::magic::ring p [expr {$x0 - $ring_margin}] [expr {$y_bottom - $ring_margin}] \
        [expr {$x1 + $ring_margin}] [expr {$y_top + $ring_margin}] $ring_width]
    lassign $ring rx0 ry0 rx1 ry1

    set labels [list \
        [list OUTP $x0 [lindex [dict get $upper bar] 0] $x1 [lindex [dict get $upper bar] 1] m1] \
        [list OUTN $x0 [lindex [dict get $lower bar] 0] $x1 [lindex [dict get $lower bar] 1] m1] \
        [list VTUNE $x0 [expr {-$middle / 2}] $x1 [expr {$middle / 2}] m1] \
        [list VSS $rx0 $ry0 $rx1 [expr {$y_bottom - $ring_margin}] m1]]
    return [dict create labels $labels box $ring width [expr {$rx1 - $rx0}] height [expr {$ry1 - $ry0}]]
}

# the Magic script of the cell
proc ::margintune::varactor_layout::draw {parameters} {
    set cell [plan $parameters]
    set comments [list [format "varactor: %s um by %s um, two rows of %d fingers of %s um by %s um" \
        [::margintune::magic::um [dict get $cell width]] [::margintune::magic::um [dict get $cell height]] \
        [dict get $parameters ng] [::margintune::magic::um [dict get $parameters finger]] [::margintune::magic::um [dict get $parameters l]]]]
    return [::margintune::magic::script varactor "the varactor sizes" $comments $::margintune::magic::order \
        $::margintune::magic::shapes [dict get $cell labels]]
}

proc ::margintune::varactor_layout::views {spec out} {
    set text [draw [check [::margintune::varactor::read_sizes $out]]]
    return [::margintune::magic::build $text [file join $out views magic] [file join $out views gds] \
        [::margintune::magic::kit_rc $spec] varactor]
}
