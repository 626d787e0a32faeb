source [file join [file dirname [info script]] common.tcl]

set base [file join $::test_build spiral_layout]
file delete -force $base
file mkdir $base
set kit [dict create kit [file join $env(PDK_ROOT) ihp-sg13g2]]
set rc [::margintune::magic::kit_rc $kit]
set chosen {w 16e-6 s 2e-6 d 126.32e-6 nr_r 4}

# the build's spiral, its GDS and what the views step read back
set out [fixture]
set geometry [dict get [::margintune::spiral::load $out] geometry]
set gds [file join $out views gds spiral.gds]
set read [::margintune::util::read_dict [file join $out views gds spiral.read.tcl] "read-back"]

proc with {key value} {
    set geometry $::chosen
    dict set geometry $key $value
    return $geometry
}

# one cell of the given geometry drawn by the tool in root, in its own folder
proc drawn_by {root name geometry} {
    set folder [file join $::base $name]
    file delete -force $folder
    set script [list lappend auto_path [file join $root margintune]]
    append script "\npackage require margintune\n"
    append script "set plan \[[list ::margintune::spiral_layout::cell $geometry $folder $folder $::rc test]\]\n"
    append script {puts "read [dict get $plan read]"}
    set path [::margintune::util::write_file [file join $::base $name.tcl] $script]
    catch {exec [info nameofexecutable] $path 2>@1} message
    return $message
}

# a copy of the tool with a patch from tests/cases/patches applied
proc patched {name patch} {
    set copy [file join $::base $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::test_root margintune] $copy
    exec patch -d $copy -p1 -s -i [file join $::test_root tests cases patches $patch]
    return $copy
}

test spiral-layout-plan-1 {the plan's via count and crossing length are the model's} -body {
    set plan [::margintune::spiral_layout::plan [::margintune::spiral_layout::check $chosen]]
    set drawn [::margintune::spiral::drawn $chosen]
    list [dict get $plan via_count] [expr {int([dict get $drawn vias])}] \
        [near [dict get $plan single_length] [expr {[dict get $drawn single] * 1e9}] 0.001] \
        [dict get $plan crossings] [llength [dict get $plan shunted]] [llength [dict get $plan single]]
} -result {560 560 1 3 10 6}

test spiral-layout-plan-2 {a single turn has its leads and no crossing} -body {
    set plan [::margintune::spiral_layout::plan [::margintune::spiral_layout::check [with nr_r 1]]]
    list [dict get $plan crossings] [dict get $plan via_count] [llength [dict get $plan shunted]]
} -result {0 80 4}

test spiral-layout-check-1 {width at the least and past it} -body {
    list [dict get [::margintune::spiral_layout::check [with w 2e-6]] w] [failure {::margintune::spiral_layout::check [with w 1.99e-6]}]
} -match glob -result {2000 {*width 1.99 um lies outside 2.0 to 30.0 um}}

test spiral-layout-check-2 {width at the greatest and past it} -body {
    set wide {w 30e-6 s 2e-6 d 200e-6 nr_r 4}
    list [dict get [::margintune::spiral_layout::check $wide] w] [failure {::margintune::spiral_layout::check [dict replace $wide w 30.01e-6]}]
} -match glob -result {30000 {*width 30.01 um lies outside*}}

test spiral-layout-check-3 {spacing at the least and under it} -body {
    list [dict get [::margintune::spiral_layout::check [with s 2e-6]] s] [failure {::margintune::spiral_layout::check [with s 1.99e-6]}]
} -match glob -result {2000 {*spacing 1.99 um is under 2.0 um}}

test spiral-layout-check-4 {an inner flat just long enough for the crossing and its vias, and one just short} -body {
    set reach [expr {[::margintune::spiral_layout::crossing_half 16000 2000] + 10500}]
    set d [expr {20 * ceil($reach / tan(acos(-1) / 8.0) / 10.0)}]
    list [dict get [::margintune::spiral_layout::check [with d [expr {$d * 1e-9}]]] d] \
        [failure {::margintune::spiral_layout::check [with d [expr {($d - 20) * 1e-9}]]}]
} -match glob -result {1175* {*leaves a flat of * each side, under the 24.35 um that a crossing and its vias need}}

test spiral-layout-check-5 {a missing, garbled, fractional or off-grid size fails} -body {
    list [failure {::margintune::spiral_layout::check {w 16e-6 s 2e-6 d 126.32e-6}}] \
        [failure {::margintune::spiral_layout::check [with w wide]}] \
        [failure {::margintune::spiral_layout::check [with nr_r 2.5]}] \
        [failure {::margintune::spiral_layout::check [with d 126.325e-6]}]
} -match glob -result {{*needs a number for 'nr_r'*} {*needs a number for 'w'*} {*nr_r must be a whole number*} {*d 126.325 um is not a multiple of 10 nm}}

test spiral-layout-script-1 {the script paints polygons and labels P, M and B as ports} -body {
    set text [::margintune::spiral_layout::draw [::margintune::spiral_layout::check $chosen] test]
    list [regexp -line {^polygon metal7 } $text] [regexp -line {^polygon inductor } $text] \
        [regexp -all -line {^label (P|M) c metal7$} $text] [regexp -all -line {^label B c m1$} $text] \
        [regexp -line {^gds write spiral.gds$} $text]
} -result {1 1 2 1 1}

test spiral-layout-read-1 {the build's GDS reads back as the chosen geometry} -body {
    list [near [dict get $read w] [dict get $geometry w] 1e-6] [near [dict get $read s] [dict get $geometry s] 1e-6] \
        [near [dict get $read d] [dict get $geometry d] 1e-6] [expr {[dict get $read nr_r] >= 1}] [expr {[dict get $read nr_r] == [dict get $geometry nr_r]}] \
        [near [dict get $read vias] [dict get [::margintune::spiral::drawn $geometry] vias] 0] \
        [near [dict get $read lead] [expr {20e-6 + 4e-6}] 1e-6]
} -result {1 1 1 1 1 1 1}

test spiral-layout-read-2 {the read-back's lengths are the model's} -body {
    set drawn [::margintune::spiral::drawn $geometry]
    near [dict get $read single] [dict get $drawn single] 0.005
} -result 1

test spiral-layout-read-3 {a missing GDS fails} -body {
    set plan [::margintune::spiral_layout::plan [::margintune::spiral_layout::check $chosen]]
    failure {::margintune::spiral_layout::read_back [file join $base absent.gds] $plan $base}
} -match glob -result {*absent.gds is missing}

test spiral-layout-parse-1 {a garbled line and an output that ends early fail} -body {
    list [failure {::margintune::spiral_layout::parse "markers 1\npieces four\nend\n"}] \
        [failure {::margintune::spiral_layout::parse "markers 1\npieces 4\n"}] \
        [failure {::margintune::spiral_layout::parse "markers 1\nstray words\nend\n"}]
} -match glob -result {{*garbled line 'pieces four'} {*ended early} {*garbled line 'stray words'}}

test spiral-layout-compare-1 {a read-back one grid step past a drawn width, or with a via missing, fails} -body {
    set plan [::margintune::spiral_layout::plan [::margintune::spiral_layout::check $geometry]]
    set found [::margintune::spiral_layout::measure $gds $plan [file join $base compare]]
    set good [dict get [::margintune::spiral_layout::compare $plan $found] nr_r]
    set wide $found
    set tracks [dict get $found tracks7]
    lset tracks 0 1 [expr {[lindex $tracks 0 1] + 10}]
    dict set wide tracks7 $tracks
    dict set wide tracks6 $tracks
    set short $found
    dict set short vias [expr {[dict get $found vias] - 1}]
    list [expr {$good == [dict get $geometry nr_r]}] [failure {::margintune::spiral_layout::compare $plan $wide}] [failure {::margintune::spiral_layout::compare $plan $short}]
} -match glob -result {1 {*a track is * nm wide, * nm drawn*} {*TopVia2, 0 of them outside both metals, * drawn}}

test spiral-layout-patch-shunt {a layout without one shunt segment stops with a message} -body {
    set copy [patched shunt_tool spiral_shunt_removed.patch]
    drawn_by $copy shunt $geometry
} -match glob -result {*spiral read-back:*turn1_left is * % on TopMetal1 and 100.0 % on TopMetal2, both drawn whole*}

test spiral-layout-patch-metal5 {a Metal5 shape under the marker stops with a message} -body {
    set copy [patched metal5_tool spiral_metal5_under_marker.patch]
    drawn_by $copy metal5 $geometry
} -match glob -result {*spiral read-back:*under the marker: 1 shapes of Metal5 (datatype 0)*}

test spiral-layout-unpatched {the same call on the tool as it is draws the cell} -body {
    set message [drawn_by $::test_root clean $geometry]
    list [string match "*read*" $message] [file exists [file join $base clean spiral.gds]]
} -result {1 1}

test spiral-layout-netlist-1 {the instance takes the values read back} -body {
    set caps {{P B 224e-15}}
    set one [::margintune::spiral_layout::netlist {w 16e-6 s 2e-6 d 126.32e-6 nr_r 4} $caps test]
    set other [::margintune::spiral_layout::netlist {w 16e-6 s 2e-6 d 126.34e-6 nr_r 4} $caps test]
    list [lsearch -inline [split $one \n] XL1*] [lsearch -inline [split $other \n] XL1*] [lsearch -inline [split $one \n] C1*]
} -result {{XL1 P M B inductor2 w=16u s=2u d=126.32u nr_r=4} {XL1 P M B inductor2 w=16u s=2u d=126.34u nr_r=4} {C1 P B 112f}}

test spiral-layout-netlist-2 {a garbled read-back or capacitance fails} -body {
    list [failure {::margintune::spiral_layout::netlist {w 16e-6 s 2e-6 d wide nr_r 4} {{P B 1e-15}} test}] \
        [failure {::margintune::spiral_layout::netlist {w 16e-6 s 2e-6 nr_r 4} {{P B 1e-15}} test}] \
        [failure {::margintune::spiral_layout::netlist {w 16e-6 s 2e-6 d 1e-4 nr_r 4} {{P B -1e-15}} test}]
} -match glob -result {{*no positive 'd'} {*no positive 'd'} {*capacitance 'P B -1e-15' is not a positive number}}

test spiral-layout-magic-1 {Magic's capacitances are read, and none or a garbled value fails} -body {
    list [::margintune::spiral_layout::magic_capacitances "* x\nC0 P B 0.22466p\n"] \
        [failure {::margintune::spiral_layout::magic_capacitances "* nothing\n"}] \
        [failure {::margintune::spiral_layout::magic_capacitances "C0 P B lots\n"}]
} -match glob -result {{{P B 2.2466e-13}} {*extracted no capacitance} {*'C0 P B lots' has no positive value}}

test spiral-layout-magic-2 {a missing GDS fails Magic's extraction} -body {
    failure {::margintune::spiral_layout::capacitances [file join $base absent.gds] $rc $base}
} -match glob -result {*absent.gds is missing}

test spiral-layout-extracted-1 {the extracted netlist's instance is the schematic's} -body {
    set schematic [::margintune::util::read_file [file join $out views netlist spiral.spice]]
    set extracted [::margintune::util::read_file [file join $out views extracted spiral.spice]]
    list [lsearch -inline [split $schematic \n] XL1*] [expr {[lsearch -inline [split $schematic \n] XL1*] eq [lsearch -inline [split $extracted \n] XL1*]}] \
        [lsearch -inline [split $extracted \n] .subckt*]
} -match glob -result {{XL1 P M B inductor2 *} 1 {.subckt spiral P M B}}

# The drawn spiral's DC resistance: KLayout's resistance network of the GDS
# with the process file's sheet resistances and TopVia2 resistance, solved by
# ngspice between the ends of the two port stubs.
proc drawn_resistance {gds name} {
    set stack [::margintune::spiral::kit_stack]
    set figures [::margintune::spiral::figures $stack]
    set script [file join $::test_root tests spiral_resistance.py]
    set network [exec klayout -b -r $script -rd gds=$gds \
        -rd sheet1=[dict get $figures TopMetal1 rpsq] -rd sheet2=[dict get $figures TopMetal2 rpsq] \
        -rd via=[dict get $figures via_res] -rd max_area=2 2>@1]
    set deck "spiral resistance\n$network\nI1 port1 port0 dc 1\nR0 port1 0 1e-3\n.control\nop\n"
    append deck "let drawn = v(port0) - v(port1)\nprint drawn\n.endc\n.end\n"
    return [dict get [::margintune::ngspice::run [file join $::base $name] $deck {drawn}] drawn]
}

test spiral-layout-resistance-1 {the model's low-frequency Rs is within 10 % of the drawn spiral's DC resistance} -body {
    set drawn [drawn_resistance $gds dc]
    set model [dict get [::margintune::spiral::model $geometry {temp 26.85 res typ} 1.0] Rs]
    puts [format "spiral DC resistance: model %.4f ohm, drawn %.4f ohm" $model $drawn]
    expr {[::margintune::spiral::drawn_agreement $model $drawn] <= 0.10}
} -result 1

test spiral-layout-resistance-2 {resistances just inside and just past 10 % apart, and a garbled one} -body {
    list [near [::margintune::spiral::drawn_agreement 1.0999 1.0] 0.0999 1e-6] \
        [failure {::margintune::spiral::drawn_agreement 1.1001 1.0}] \
        [failure {::margintune::spiral::drawn_agreement 1.0 ohm}]
} -match glob -result {1 {*1.1 ohm, the drawn spiral 1 ohm, 10.0 % apart, over 10 %} {*cannot compare*}}

test spiral-layout-resistance-3 {a missing GDS fails the resistance network} -body {
    failure {drawn_resistance [file join $base absent.gds] absent}
} -match glob -result {*absent.gds*}

cleanupTests
