source [file join [file dirname [info script]] common.tcl]

set base [file join $::test_build spiral]
file delete -force $base
file mkdir $base
set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
set frequency [dict get $spec centre_frequency]
set tt [dict get $spec corner tt]
set ss_hot [dict get $spec corner ss_hot]
set ff_cold [dict get $spec corner ff_cold]
set kit_itf [::margintune::spiral::itf_path]

# a copy of the kit's process file with one line replaced
proc itf_with {name from to} {
    global base kit_itf
    set text [::margintune::util::read_file $kit_itf]
    if {[string first $from $text] < 0} {
        error "'$from' is not in the kit's process file"
    }
    set path [file join $base $name.itf]
    ::margintune::util::write_file $path [string map [list $from $to] $text]
    return $path
}

test spiral-stack-1 {the kit's process file gives both top metals} -body {
    set stack [::margintune::spiral::stack]
    list [dict get $stack conductors TopMetal2 thickness] [dict get $stack conductors TopMetal2 rpsq] \
        [dict get $stack conductors TopMetal1 thickness] [dict get $stack conductors TopMetal1 rpsq]
} -result {3e-6 0.011 2e-6 0.018}

test spiral-stack-2 {dielectrics come top first, the repeated passivation oxide twice} -body {
    set stack [::margintune::spiral::stack]
    set names {}
    foreach layer [dict get $stack dielectrics] {
        lappend names [dict get $layer name]
    }
    list [lindex $names 0] [lindex $names end] [llength [lsearch -all $names oxTopMetal2]]
} -result {air Trench 2}

test spiral-stack-3 {TopMetal1 sits on the dielectrics below it} -body {
    set stack [::margintune::spiral::stack]
    set sum 0.0
    set below 0
    foreach layer [dict get $stack dielectrics] {
        if {$below} {
            set sum [expr {$sum + [dict get $layer thickness]}]
        }
        if {[dict get $layer name] eq "oxTopMetal1"} {
            set below 1
        }
    }
    near [dict get $stack conductors TopMetal1 bottom] $sum 1e-9
} -result 1

test spiral-stack-4 {a missing process file fails} -body {
    failure {::margintune::spiral::stack [file join $base nokit.itf]}
} -match glob -result "*process file */nokit.itf cannot be read"

test spiral-stack-5 {an unparsed line fails with its number} -body {
    set path [itf_with garbled "CONDUCTOR TopMetal1" "CONDUKTOR TopMetal1"]
    failure {::margintune::spiral::stack $path}
} -match glob -result "*garbled.itf line *: unparsed line 'CONDUKTOR TopMetal1*"

test spiral-stack-6 {a field that is not a number fails} -body {
    set path [itf_with rpsq "RPSQ=0.011" "RPSQ=0.0l1"]
    failure {::margintune::spiral::stack $path}
} -match glob -result "*rpsq.itf line *: TopMetal2 has no positive RPSQ"

test spiral-stack-7 {a process file without TopMetal1 fails} -body {
    set path [itf_with notm1 "CONDUCTOR TopMetal1 " "CONDUCTOR TopMetalX "]
    failure {::margintune::spiral::stack $path}
} -match glob -result "*no CONDUCTOR TopMetal1"

test spiral-sheet-1 {a typical sheet resistance outside the specification's range fails} -body {
    set stack [::margintune::spiral::stack [itf_with wide "RPSQ=0.011" "RPSQ=0.0146"]]
    failure {::margintune::spiral::sheet $stack TopMetal2 {temp 27 res typ}}
} -match glob -result "*TopMetal2 sheet resistance 0.0146 *outside*"

test spiral-sheet-2 {wcs is above typ and typ above bcs at one temperature} -body {
    set stack [::margintune::spiral::stack]
    set values {}
    foreach res {bcs typ wcs} {
        lappend values [::margintune::spiral::sheet $stack TopMetal2 [dict create temp 27 res $res]]
    }
    expr {[lindex $values 0] < [lindex $values 1] && [lindex $values 1] < [lindex $values 2]}
} -result 1

test spiral-sheet-3 {an unknown res corner fails} -body {
    failure {::margintune::spiral::res_level {temp 27 res worst}}
} -match glob -result "*res 'worst' is none of bcs, typ, wcs"

test spiral-sheet-4 {a corner without a temperature fails} -body {
    failure {::margintune::spiral::res_level {res typ}}
} -match glob -result "*spiral corner has no 'temp'*"

test spiral-sheet-5 {the bench parameter follows the res corner} -body {
    list [::margintune::spiral::spice_parameter $ss_hot] [::margintune::spiral::spice_parameter $ff_cold] \
        [::margintune::spiral::spice_parameter $tt]
} -result {{.param spiral_res = 1} {.param spiral_res = -1} {.param spiral_res = 0}}

test spiral-kitres-1 {the kit's res corners give rsh_rsil in rising order} -body {
    ::margintune::spiral::kit_res_values
} -result {6.02 7.0 7.98}

test spiral-kitres-2 {a missing kit library fails} -body {
    failure {::margintune::spiral::kit_res_values [file join $base nokit.lib]}
} -match glob -result "*kit library */nokit.lib cannot be read"

test spiral-kitres-3 {a garbled or missing corner value fails} -body {
    set text [::margintune::util::read_file [file join [::margintune::ngspice::kit_root] libs.tech ngspice models cornerRES.lib]]
    set garbled [::margintune::util::write_file [file join $base garbled.lib] [string map {"rsh_rsil  = 7.98" "rsh_rsil  = 7,98"} $text]]
    set missing [::margintune::util::write_file [file join $base missing.lib] [string map {".LIB res_wcs\n" ".LIB res_worst\n"} $text]]
    list [failure {::margintune::spiral::kit_res_values $garbled}] [failure {::margintune::spiral::kit_res_values $missing}]
} -match glob -result {{*rsh_rsil of res_wcs is '7,98'} {*no rsh_rsil in res_wcs}}

set geometry [lindex [::margintune::spiral::search $spec] 0]

test spiral-temperature-1 {at low frequency the metal's resistance rises by the stated coefficients and the vias' stays} -body {
    set cold [::margintune::spiral::model $geometry {temp 26.85 res typ} 1e3]
    set hot [::margintune::spiral::model $geometry {temp 86.85 res typ} 1e3]
    set rise [expr {([dict get $hot Rs] - [dict get $hot Rs_via]) / ([dict get $cold Rs] - [dict get $cold Rs_via]) - 1.0}]
    list [expr {$rise > 0.0037 * 60 * 0.999}] [expr {$rise < 0.0038 * 60 * 1.001}] \
        [near [dict get $hot Rs_via] [dict get $cold Rs_via] 0.01]
} -result {1 1 1}

test spiral-temperature-2 {at 2.45 GHz the resistance at 85 C is above that at 27 C} -body {
    set cold [dict get [::margintune::spiral::model $geometry {temp 27 res typ} $frequency] Rs]
    set hot [dict get [::margintune::spiral::model $geometry {temp 85 res typ} $frequency] Rs]
    expr {$hot / $cold > 1.10}
} -result 1

test spiral-corner-1 {Rs at wcs is above Rs at typ, which is above Rs at bcs} -body {
    set values {}
    foreach res {bcs typ wcs} {
        lappend values [dict get [::margintune::spiral::model $geometry [dict create temp 27 res $res] $frequency] Rs]
    }
    expr {[lindex $values 0] < [lindex $values 1] && [lindex $values 1] < [lindex $values 2]}
} -result 1

test spiral-geometry-1 {a negative width fails} -body {
    failure {::margintune::spiral::model {w -10e-6 s 2e-6 d 150e-6 nr_r 2} $tt $frequency}
} -match glob -result "*spiral width -10e-6 lies outside*"

test spiral-geometry-2 {too many turns for the inner diameter fails} -body {
    failure {::margintune::spiral::model {w 10e-6 s 2e-6 d 97.0e-6 nr_r 3} $tt $frequency}
} -match glob -result "*inner diameter 97.0e-6 is too small for 3 turns*"

test spiral-geometry-3 {a slightly larger diameter, or one turn, leaves room} -body {
    list [dict exists [::margintune::spiral::model {w 10e-6 s 2e-6 d 97.1e-6 nr_r 3} $tt $frequency] Q] \
        [dict exists [::margintune::spiral::model {w 10e-6 s 2e-6 d 97.0e-6 nr_r 1} $tt $frequency] Q]
} -result {1 1}

test spiral-geometry-4 {a width just past the slit limit fails} -body {
    failure {::margintune::spiral::model {w 30.01e-6 s 2e-6 d 250e-6 nr_r 2} $tt $frequency}
} -match glob -result "*spiral width 30.01e-6 lies outside*"

test spiral-geometry-5 {half a turn fails} -body {
    failure {::margintune::spiral::model {w 10e-6 s 2e-6 d 150e-6 nr_r 2.5} $tt $frequency}
} -match glob -result "*nr_r must be a whole number*"

test spiral-geometry-6 {a spacing under the kit's minimum fails} -body {
    failure {::margintune::spiral::model {w 10e-6 s 1.99e-6 d 150e-6 nr_r 2} $tt $frequency}
} -match glob -result "*spiral spacing 1.99e-6 is under*"

test spiral-geometry-7 {a missing or garbled size fails} -body {
    list [failure {::margintune::spiral::model {w 10e-6 s 2e-6 nr_r 2} $tt $frequency}] \
        [failure {::margintune::spiral::model {w 10u s 2e-6 d 150e-6 nr_r 2} $tt $frequency}]
} -match glob -result {{*needs a number for 'd'*} {*needs a number for 'w'*}}

test spiral-frequency-1 {a frequency of zero fails} -body {
    failure {::margintune::spiral::model $geometry $tt 0}
} -match glob -result "*frequency must be positive*"

test spiral-inductance-1 {current sheet, modified Wheeler and Greenhouse agree within 10 % for the chosen geometry} -body {
    set values [::margintune::spiral::inductances $geometry]
    expr {[dict get $values spread] < 0.10}
} -result 1

test spiral-inductance-2 {a single turn, where the three differ by more, fails} -body {
    failure {::margintune::spiral::inductances {w 10e-6 s 2e-6 d 150e-6 nr_r 1}}
} -match glob -result "*inductances of * are 1*% apart, over 10 %"

test spiral-spread-1 {the spread is the same in either order} -body {
    list [format %.4f [::margintune::spiral::spread {1.0 1.05 1.11}]] \
        [format %.4f [::margintune::spiral::spread {1.11 1.05 1.0}]]
} -result {0.1100 0.1100}

test spiral-spread-2 {a garbled inductance fails} -body {
    failure {::margintune::spiral::spread {1.0 x}}
} -match glob -result "*must be a positive number, got 'x'"

test spiral-best-1 {the greatest Q is chosen in either order} -body {
    list [::margintune::spiral::best {{a 10.0} {b 12.0}}] [::margintune::spiral::best {{b 12.0} {a 10.0}}]
} -result {b b}

test spiral-best-2 {no candidate fails} -body {
    failure {::margintune::spiral::best {}}
} -match glob -result "*no spiral candidate*"

test spiral-deviation-1 {deviations just under and just over 1 %} -body {
    list [expr {[::margintune::spiral::deviation 100.0 100.99] <= 0.01}] \
        [expr {[::margintune::spiral::deviation 100.0 101.01] <= 0.01}] \
        [expr {[::margintune::spiral::deviation 100.0 98.99] <= 0.01}]
} -result {1 0 0}

# the size step's choice of geometry, which the spiral step states
proc chosen {out geometry} {
    ::margintune::util::write_file [file join $out size design.tcl] "# test\n[list spiral [dict create geometry $geometry tried 1]]\n"
}

test spiral-design-1 {design states the size step's geometry and writes both files} -body {
    set out [file join $base design]
    chosen $out $geometry
    set result [::margintune::spiral::design $spec $out]
    set library [::margintune::util::read_file [file join $out spiral models spiral.spice]]
    set loaded [::margintune::spiral::load $out]
    list [near [dict get $result current_sheet] 3.3e-9 0.005] [expr {[dict get $result outer] <= 300e-6}] \
        [expr {[dict get $loaded geometry] eq $geometry}] \
        [string match "* generated by margintune*" [lindex [split $library \n] 0]] \
        [regexp -nocase {\mm\s*=} $library] [regexp -line {^\.subckt inductor2 P M B w=\S+ s=\S+ d=\S+ nr_r=\S+} $library] \
        [regexp -line {^\.param spiral_res = \{rsh_rsil < 6\.51 \? -1 : \(rsh_rsil > 7\.49 \? 1 : 0\)\}$} $library]
} -result {1 1 1 1 0 1 1}

test spiral-design-4 {design without the size step's choice fails} -body {
    set out [file join $base design_unsized]
    file delete -force $out
    failure {::margintune::spiral::design $spec $out}
} -match glob -result "*design_unsized/size/design.tcl is missing"

test spiral-design-5 {the geometry stated is the one the size step chose, not the search's default} -body {
    set out [file join $base design_other]
    set other [lindex [::margintune::spiral::search $spec 3.9e-9] 0]
    chosen $out $other
    set result [::margintune::spiral::design $spec $out]
    list [expr {[dict get $result geometry] eq $other}] [near [dict get $result current_sheet] 3.9e-9 0.005] \
        [regexp "nr_r=[dict get $other nr_r]" [::margintune::util::read_file [file join $out spiral models spiral.spice]]]
} -result {1 1 1}

test spiral-design-2 {a missing result fails} -body {
    failure {::margintune::spiral::load [file join $base nothing]}
} -match glob -result "*spiral result * is missing*"

test spiral-design-3 {design leaves only its own model in the models folder} -body {
    set out [file join $base design_stale]
    chosen $out $geometry
    ::margintune::util::write_file [file join $out spiral models spiral.lib] "* left by an older build\n"
    ::margintune::spiral::design $spec $out
    lmap path [glob -directory [file join $out spiral models] *] {file tail $path}
} -result spiral.spice

set library [file join $base design spiral models spiral.spice]

foreach {name corner} [list tt $tt ss_hot $ss_hot ff_cold $ff_cold] {
    test spiral-agree-$name "Tcl and SPICE forms within 1 % in |Z| and phase at $name" -body {
        set result [::margintune::spiral::agreement $geometry $corner $frequency [file join $base agree $name] $library]
        list [expr {[dict get $result mag_error] < 0.01}] [expr {[dict get $result phase_error] < 0.01}]
    } -result {1 1}
}

test spiral-agree-override {spiral_res set after the include overrides the kit's res corner} -body {
    set result [::margintune::spiral::agreement $geometry $ss_hot $frequency [file join $base agree override] $library typ]
    set deck [::margintune::util::read_file [file join $base agree override deck.sp]]
    list [string match "*cornerRES.lib res_typ\n.param spiral_res = 1\n*" $deck] [expr {[dict get $result mag_error] < 0.01}]
} -result {1 1}

test spiral-agree-nokit {the library without the kit's res corner fails} -body {
    set deck [::margintune::spiral::bench $geometry $tt $frequency $library]
    set deck [regsub -line {^\.lib cornerRES\.lib .*$} $deck ""]
    failure {::margintune::ngspice::run [file join $base agree nokit] $deck {zmag zphase}}
} -match glob -result "*ngspice in */agree/nokit exited with status 1: *fatal error*"

test spiral-agree-past {a SPICE form 2 % off in inductance fails} -body {
    set text [::margintune::util::read_file $library]
    set changed [file join $base changed.spice]
    ::margintune::util::write_file $changed [string map {"* 1.07 / 2 *" "* 1.0914 / 2 *"} $text]
    failure {::margintune::spiral::agreement $geometry $tt $frequency [file join $base agree past] $changed}
} -match glob -result "*Tcl and SPICE forms differ by * in mag at*"

test spiral-agree-missing {a missing library fails} -body {
    failure {::margintune::spiral::agreement $geometry $tt $frequency [file join $base agree none] [file join $base none.spice]}
} -match glob -result "*spiral library * is missing"

cleanupTests
