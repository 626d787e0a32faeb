namespace eval ::margintune::bank_layout {
    namespace import ::margintune::util::fail
    namespace import ::margintune::magic::rect ::margintune::magic::via ::margintune::magic::contact ::margintune::magic::tap
    variable order {
        nwell pdiff ndiff nsd psd pdc ndc nsc psc poly pc
        m1 m2 m3 m4 m5 via1 via2 via3 via4 mimcap mimcc m6
    }

    # The array's rows from top to bottom, each a bit or the mixed row M,
    # which holds bits 1 and 0 and one empty slot on each output. Columns
    # alternate OUTP and OUTN, so both outputs of a bit share every row.
    variable rows {4 3 4 2 M 4 3 4}
    variable mixed {P {1 0 X 1} N {1 X 0 1}}
}

# The default design's sizes in metres, as the bank step writes them, and
# the drawing rules in nm, from the SG13G2 layout rules with some slack.
proc ::margintune::bank_layout::defaults {} {
    return {
        unit {w 4.82e-6 l 4.82e-6} switch {w 7.41e-6 l 1.3e-7 ng 2}
        pulldown {w 1.5e-7 l 1.3e-7} pullup {w 1.5e-7 l 4.73e-6}
        mim_surround 600 mim_contact_inset 200 mim_gap 600 via4_clearance 900
        line_width 500 line_pitch 900 top_space 1640 bar_height 3000
        trunk_space 400 track_space 400 track_width 400
        contact 160 edge 70 gate_space 110 gate_extension 180 bridge_gap 110 bridge_height 300
        pad 300 stub 700 device_space 500 tap_height 400 tap_gap 400 well_enclosure 400 well_space 800
        grid 5
    }
}

proc ::margintune::bank_layout::nm {value} {
    return [expr {5 * round($value * 1e9 / 5.0)}]
}

# The sizes checked against what the generator draws. Returns the
# parameters for draw, the sizes still in metres and the unit's side in nm.
proc ::margintune::bank_layout::check {sizes} {
    variable rows
    ::margintune::bank::check_sizes $sizes
    set side [nm [dict get $sizes unit w]]
    if {$side != [nm [dict get $sizes unit l]]} {
        fail "layout: bank size keys unit.w and unit.l are [dict get $sizes unit w] and [dict get $sizes unit l], not a square MIM unit"
    }
    if {$side < 1140} {
        fail "layout: bank size key unit.w is [dict get $sizes unit w], under the 1.14 um MIM width"
    }
    set counts [dict create]
    foreach row $rows {
        dict incr counts $row 4
    }
    foreach {bit count} {4 16 3 8 2 4} {
        if {[dict get $counts $bit] != $count} {
            fail "layout: the array holds [dict get $counts $bit] units of bit $bit, not $count"
        }
    }
    if {[dict get $sizes switch ng] % 2} {
        fail "layout: bank size key switch.ng is [dict get $sizes switch ng], which must be even"
    }
    return [dict merge [defaults] $sizes [dict create side $side]]
}

# one MOS device: fingers side by side on a common baseline, gates joined by a
# poly bridge above and a metal1 bar that runs on to a via at its right end.
# Fingers under the pad height get contact pads (a dogbone). Returns its
# columns {x net}, the gate via's x, the gate net and the right edge.
proc ::margintune::bank_layout::mos {parameters kind x0 y0 w l ng nets gate} {
    dict with parameters {}
    set finger [expr {$w / $ng}]

    # a dogbone's contact pads keep the poly spacing to active
    if {$finger < $pad} {
        set gate_space [expr {$gate_space + 40}]
    }
    set pitch [expr {$contact + 2 * $gate_space + $l}]
    set width [expr {2 * $edge + $contact + $ng * $pitch}]
    set x1 [expr {$x0 + $width}]
    rect ${kind}diff $x0 $y0 $x1 [expr {$y0 + $finger}]
    set low $y0
    set high [expr {$y0 + $finger}]
    if {$finger < $pad} {
        set low [expr {$y0 + $finger / 2 - $pad / 2}]
        set high [expr {$low + $pad}]
    }
    set columns {}
    for {set index 0} {$index <= $ng} {incr index} {
        set x [expr {$x0 + $edge + $index * $pitch}]
        if {$finger < $pad} {
            rect ${kind}diff [expr {$x - $edge}] $low [expr {$x + $contact + $edge}] $high
        }
        set bottom [expr {$high - $low < 500 ? $low - 200 : $low + 20}]
        contact $kind $x $contact [expr {$low + $edge}] [expr {$high - $edge}] $bottom [expr {$high - 20}]
        lappend columns [list $x [lindex $nets [expr {$index % 2}]]]
    }
    set top $high
    set bridge0 [expr {$top + $bridge_gap}]
    set bridge1 [expr {$bridge0 + $bridge_height}]
    set first ""
    for {set index 0} {$index < $ng} {incr index} {
        set g [expr {$x0 + $edge + $contact + $gate_space + $index * $pitch}]
        rect poly $g [expr {min($low, $y0) - $gate_extension}] [expr {$g + $l}] $bridge1
        set centre [expr {$g + $l / 2}]
        if {$first eq ""} {
            set first $centre
        }
        set last $centre
    }
    rect poly [expr {$first - 150}] $bridge0 [expr {$last + 150}] $bridge1
    for {set centre $first} {$centre <= $last} {incr centre $pitch} {
        rect pc [expr {$centre - 80}] [expr {$bridge0 + 70}] [expr {$centre + 80}] [expr {$bridge0 + 230}]
    }
    set via [expr {$x1 + $stub - 300}]
    rect m1 [expr {$first - 130}] [expr {$bridge0 + 70}] [expr {$via + 150}] [expr {$bridge0 + 330}]
    return [dict create columns $columns gate [list $via $gate] bar [list [expr {$bridge0 + 70}] [expr {$bridge0 + 330}]] \
        x1 [expr {$x1 + $stub}] low [expr {min($low, $y0) - $gate_extension}] high [expr {$bridge0 + 330}] diffusion [list $low $high]]
}

# via1 on a metal1 piece, metal2 up to a track, via2, a metal3 pad and via3
proc ::margintune::bank_layout::riser {x y_from y_track} {
    via via1 $x $y_from
    rect m2 [expr {$x - 105}] [expr {$y_from - 150}] [expr {$x + 105}] [expr {$y_track + 150}]
    via via2 $x $y_track
    rect m3 [expr {$x - 140}] [expr {$y_track - 280}] [expr {$x + 140}] [expr {$y_track + 280}]
    via via3 $x $y_track
}

proc ::margintune::bank_layout::bit_width {parameters bit} {
    return [expr {min(2400, max([dict get $parameters track_width], 300 * (1 << $bit)))}]
}

# the geometry of the cell in the magic namespace's shapes; returns its
# labels, outline and the array's order
proc ::margintune::bank_layout::plan {parameters} {
    variable rows
    variable mixed
    set ::margintune::magic::shapes {}
    dict with parameters {}
    set bits $::margintune::bank::bits

    # tracks of the channel, bottom up, and trunks at the left
    set nets {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nets B$bit NB$bit G$bit
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nets BN$bit BP$bit
    }
    set trunks {}
    set x 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        foreach net [list BP$bit BN$bit] {
            set width [bit_width $parameters $bit]
            dict set trunks $net [list $x [expr {$x + $width}]]
            set x [expr {$x + $width + $trunk_space}]
        }
    }
    set trunks_end $x
    set device_x [expr {$trunks_end + 1000}]

    # device row: switches from the MSB, then pull-downs, inverters, pull-ups
    set devices [::margintune::bank::devices $parameters]
    set order {}
    foreach prefix {MS MDP MDN MIN MRN MUP MUN MIP MRP} {
        for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
            foreach device $devices {
                if {[lindex $device 0] eq "$prefix$bit"} {
                    lappend order $device
                }
            }
        }
    }
    set x $device_x
    set placed {}
    set well ""
    set n_end ""
    set top 0
    set bottom 0
    foreach device $order {
        lassign $device name model pins w l ng
        lassign $pins d g s b
        set kind [expr {$model eq "sg13_lv_pmos" ? "p" : "n"}]
        if {$kind eq "p" && $well eq ""} {
            set n_end $x
            set x [expr {$x + $well_space + 2 * $well_enclosure}]
            set well $x
        }
        set cell [mos $parameters $kind $x 0 [nm $w] [nm $l] $ng [list $s $d] $g]
        dict set cell kind $kind
        lappend placed $cell
        set x [expr {[dict get $cell x1] + $device_space}]
        set top [expr {max($top, [dict get $cell high])}]
        set bottom [expr {min($bottom, [dict get $cell low])}]
    }
    set row_end $x

    # taps below the row, VSS under the nMOS and VDD under the pMOS in the well
    set tap1 [expr {$bottom - $tap_gap}]
    set tap0 [expr {$tap1 - $tap_height}]
    tap p $device_x $tap0 [expr {$n_end - $device_space}] $tap1 170 120
    rect m1 $device_x $tap0 [expr {$n_end - $device_space}] $tap1
    tap n $well $tap0 [expr {$row_end - $device_space}] $tap1 170 120
    rect m1 $well $tap0 [expr {$row_end - $device_space}] $tap1
    rect nwell [expr {$well - $well_enclosure}] [expr {$tap0 - $well_enclosure}] \
        [expr {$row_end - $device_space + $well_enclosure}] [expr {$top + $well_enclosure}]

    # channel tracks above the row
    set y [expr {$top + 1000}]
    set tracks {}
    foreach net $nets {
        set width $track_width
        if {[regexp {^B[PN](\d)$} $net -> bit]} {
            set width [bit_width $parameters $bit]
        }
        dict set tracks $net [list $y [expr {$y + $width}]]
        rect m4 0 $y $row_end [expr {$y + $width}]
        set y [expr {$y + $width + $track_space}]
    }
    set channel_top $y

    # sources to the rails, other columns and the gates up to their tracks
    foreach cell $placed {
        lassign [dict get $cell diffusion] low high
        foreach column [dict get $cell columns] {
            lassign $column x net
            if {$net in {VSS VDD}} {
                rect m1 [expr {$x - 25}] [expr {$tap0 + 100}] [expr {$x + 185}] [expr {$low + 40}]
                continue
            }
            lassign [dict get $tracks $net] t0 t1
            set middle [expr {$high - $low < 500 ? ($low + $high) / 2 - 100 : ($low + $high) / 2}]
            riser [expr {$x + 80}] $middle [expr {($t0 + $t1) / 2}]
        }
        lassign [dict get $cell gate] x net
        lassign [dict get $tracks $net] t0 t1
        lassign [dict get $cell bar] b0 b1
        riser $x [expr {($b0 + $b1) / 2}] [expr {($t0 + $t1) / 2}]
    }

    # the array above the channel: rows of units, each with its M4 lines below
    set pitch [expr {$side + 2 * $mim_surround + $mim_gap}]
    set array_x [expr {$trunks_end + 1000}]
    set y [expr {$channel_top + 1000}]
    set units {}
    set lines {}
    set slots {}
    foreach row [lreverse $rows] {
        if {$row eq "M"} {
            set row_nets {BP1 BN1 BP0 BN0}
        } else {
            set row_nets [list BP$row BN$row]
        }
        set count [llength $row_nets]
        set line_y [dict create]
        set index 0
        foreach net $row_nets {
            set ly [expr {$y + $index * $line_pitch}]
            dict set line_y $net $ly
            rect m4 [lindex [dict get $trunks $net] 0] $ly [expr {$array_x + 8 * $pitch}] [expr {$ly + $line_width}]
            lassign [dict get $trunks $net] a b
            rect via3 [expr {$a + 50}] [expr {$ly + 50}] [expr {$b - 50}] [expr {$ly + $line_width - 50}]
            lappend lines [list $net $ly]
            incr index
        }
        set mim0 [expr {$y + $count * $line_pitch + $via4_clearance}]
        set plate0 [expr {$y - 200}]
        set slot_row {}
        for {set column 0} {$column < 8} {incr column} {
            set output [expr {$column % 2 ? "N" : "P"}]
            if {$row eq "M"} {
                set bit [lindex [dict get $mixed $output] [expr {$column / 2}]]
            } else {
                set bit $row
            }
            lappend slot_row $output$bit
            if {$bit eq "X"} {
                continue
            }
            set x0 [expr {$array_x + $column * $pitch + $mim_surround}]
            set x1 [expr {$x0 + $side}]
            set net B$output$bit
            rect m5 [expr {$x0 - $mim_surround}] $plate0 [expr {$x1 + $mim_surround}] [expr {$mim0 + $side + $mim_surround}]
            rect mimcap $x0 $mim0 $x1 [expr {$mim0 + $side}]
            rect mimcc [expr {$x0 + $mim_contact_inset}] [expr {$mim0 + $mim_contact_inset}] [expr {$x1 - $mim_contact_inset}] [expr {$mim0 + $side - $mim_contact_inset}]
            set ly [dict get $line_y $net]
            set centre [expr {($x0 + $x1) / 2}]
            rect via4 [expr {$centre - 150}] [expr {$ly + 100}] [expr {$centre + 150}] [expr {$ly + $line_width - 100}]
            lappend units [list $column $output $mim0]
        }
        lappend slots $slot_row
        set y [expr {$mim0 + $side + $mim_surround + $mim_gap}]
    }
    set array_top [expr {$y - $mim_gap}]

    # trunks from their channel track up to their highest row line
    dict for {net span} $trunks {
        lassign $span a b
        lassign [dict get $tracks $net] t0 t1
        set high $t1
        foreach line $lines {
            if {[lindex $line 0] eq $net} {
                set high [expr {max($high, [lindex $line 1] + $line_width)}]
            }
        }
        rect m3 $a $t0 $b $high
        rect via3 [expr {$a + 50}] [expr {$t0 + 50}] [expr {$b - 50}] [expr {$t1 - 50}]
    }

    # top plates: each column's strap to its output's bar, OUTP above, OUTN below
    set lowest [dict create P "" N ""]
    set highest [dict create P "" N ""]
    foreach unit $units {
        lassign $unit column output mim0
        if {[dict get $lowest $output] eq "" || $mim0 < [dict get $lowest $output]} {
            dict set lowest $output $mim0
        }
        if {[dict get $highest $output] eq "" || $mim0 > [dict get $highest $output]} {
            dict set highest $output $mim0
        }
    }
    set top_mim [expr {max([dict get $highest P], [dict get $highest N]) + $side}]
    set low_mim [expr {min([dict get $lowest P], [dict get $lowest N])}]
    set bar_p0 [expr {$top_mim - $mim_contact_inset + $top_space + 100}]
    set bar_n1 [expr {$low_mim + $mim_contact_inset - $top_space - 100}]
    set x_end [expr {$array_x + 8 * $pitch}]
    rect m6 $array_x $bar_p0 $x_end [expr {$bar_p0 + $bar_height}]
    rect m6 $array_x [expr {$bar_n1 - $bar_height}] $x_end $bar_n1
    for {set column 0} {$column < 8} {incr column} {
        set x0 [expr {$array_x + $column * $pitch + $mim_surround + $mim_contact_inset}]
        set x1 [expr {$x0 + $side - 2 * $mim_contact_inset}]
        set mims [lmap unit $units {expr {[lindex $unit 0] == $column ? [lindex $unit 2] : [continue]}}]
        set first [lindex [lsort -integer $mims] 0]
        set last [lindex [lsort -integer $mims] end]
        if {$column % 2 == 0} {
            rect m6 $x0 [expr {$first + $mim_contact_inset}] $x1 [expr {$bar_p0 + 1}]
        } else {
            rect m6 $x0 [expr {$bar_n1 - 1}] $x1 [expr {$last + $side - $mim_contact_inset}]
        }
    }

    # ports: outputs on the bars, bits on their tracks, supplies on the taps
    set labels {}
    lappend labels [list OUTP $array_x $bar_p0 $x_end [expr {$bar_p0 + $bar_height}] m6]
    lappend labels [list OUTN $array_x [expr {$bar_n1 - $bar_height}] $x_end $bar_n1 m6]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [dict get $tracks B$bit] t0 t1
        lappend labels [list B$bit 0 $t0 1000 $t1 m4]
    }
    lappend labels [list VDD $well $tap0 [expr {$well + 1000}] $tap1 m1]
    lappend labels [list VSS $device_x $tap0 [expr {$device_x + 1000}] $tap1 m1]

    set x_max [expr {max($row_end, $x_end)}]
    set y_min [expr {min($tap0 - $well_enclosure, $bar_n1 - $bar_height)}]
    set y_max [expr {$bar_p0 + $bar_height}]
    return [dict create labels $labels box [list 0 $y_min $x_max $y_max] \
        width $x_max height [expr {$y_max - $y_min}] slots [lreverse $slots]]
}

# the Magic script of the cell
proc ::margintune::bank_layout::draw {parameters} {
    variable order
    set cell [plan $parameters]
    set comments [list "bank: [::margintune::magic::um [dict get $cell width]] um by [::margintune::magic::um [dict get $cell height]] um"]
    foreach row [dict get $cell slots] {
        lappend comments "array row: [join $row]"
    }
    return [::margintune::magic::script bank "the bank sizes" $comments $order $::margintune::magic::shapes [dict get $cell labels]]
}

proc ::margintune::bank_layout::views {spec out} {
    set text [draw [check [::margintune::bank::read_sizes $out]]]
    return [::margintune::magic::build $text [file join $out views magic] [file join $out views gds] \
        [::margintune::magic::kit_rc $spec] bank]
}
