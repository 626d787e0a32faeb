namespace eval ::margintune::tune {
    namespace import ::margintune::util::fail
    variable bits 5
    variable step 10e-12

    # Each code runs on its own from its DC operating point, so the bottom
    # plates of the bits that are off start at their settled voltage. Behind
    # their long pull-ups they would take longer than 100 ns to settle after a
    # code step at ss_hot. The segments last a fixed number of cycles of the
    # lowest frequency the bench may see, 0.8 of the centre, and the frequency
    # is read from the rising crossings of each read segment's last half. The
    # lead covers the start from the kick.
    variable floor 0.8
    variable lead_cycles 30
    variable settle_cycles 10
    variable cycles 16
    variable read_share 0.5
    variable edge 50e-12
    variable crossings_min 8

    # the VTUNE points each code runs through
    variable points {0 mid vdd}

    # the locked tune figures of signoff/qvco.limits.toml
    variable limits {
        span_pct        {min 18.0}
        f_low_ghz       {max 2.40}
        f_high_ghz      {min 2.4835}
        overlap_min_pct {min 20.0}
        monotonic       {min 1}
    }
}

proc ::margintune::tune::cycle {spec} {
    variable floor
    return [expr {1.0 / ($floor * [dict get $spec centre_frequency])}]
}

# The segments of one code's run as {point start end kind}: the lead and the
# first read at VTUNE 0, then a settling and a read segment at each further
# point.
proc ::margintune::tune::windows {spec} {
    variable points
    variable lead_cycles
    variable settle_cycles
    variable cycles
    set period [cycle $spec]
    set start 0.0
    set result {}
    foreach point $points {
        set settle [expr {$period * ($point eq [lindex $points 0] ? $lead_cycles : $settle_cycles)}]
        lappend result [list $point $start [expr {$start + $settle}] settle]
        set start [expr {$start + $settle}]
        lappend result [list $point $start [expr {$start + $period * $cycles}] read]
        set start [expr {$start + $period * $cycles}]
    }
    return $result
}

# VTUNE through the points, each step at the start of its settling segment
proc ::margintune::tune::pwl {windows} {
    variable edge
    set first [vtune [lindex $windows 0 0]]
    set pairs [list 0 $first]
    set previous $first
    foreach window [lrange $windows 1 end] {
        set value [vtune [lindex $window 0]]
        if {$value ne $previous} {
            set start [lindex $window 1]
            lappend pairs [format %.6e $start] $previous [format %.6e [expr {$start + $edge}]] $value
        }
        set previous $value
    }
    return "pwl([join $pairs])"
}

proc ::margintune::tune::vtune {point} {
    switch -- $point {
        0 { return 0 }
        mid { return "{vdd/2}" }
        vdd { return "{vdd}" }
    }
    fail "tune: unknown VTUNE point '$point'"
}

# the bit sources at the run's code and the VTUNE source, the supply left to the include
proc ::margintune::tune::sources {spec} {
    variable bits
    set instances {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend instances [dict create symbol vsource name Vb$bit props [list value "{b$bit}"] pins [list p b$bit m 0]]
    }
    lappend instances [dict create symbol vsource name Vtune props [list value [pwl [windows $spec]]] pins {p vtune m 0}]
    return $instances
}

# One core with its tank: spiral, bank, varactor, the fixed fill and the
# other core's load as capacitors, an ideal tail source, and PWL sources that
# step the codes and VTUNE.
proc ::margintune::tune::bench {spec spiral} {
    variable bits
    set geometry [dict get $spiral geometry]
    set pins [dict create OUTP outp OUTN outn VDD vdd VSS 0]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set pins B$bit b$bit
    }
    set instances [list \
        [dict create symbol vsource name Vsupply props {value {{vdd}}} pins {p vdd m 0}] \
        [dict create symbol isource name Itail props {value {{itail}}} pins {p vdd m tail}] \
        [dict create symbol core name X1 pins {TAIL tail OUTP outp OUTN outn CP cb CN cb DP cb DN cb VSS 0}] \
        [dict create symbol vsource name Vcoupling props {value {{vcb}}} pins {p cb m 0}] \
        [dict create symbol spiral_inductor name XL1 props [list w [dict get $geometry w] s [dict get $geometry s] d [dict get $geometry d] nr_r [dict get $geometry nr_r]] \
            pins {P outp M outn B 0}] \
        [dict create symbol bank name Xbank pins $pins] \
        [dict create symbol varactor name Xvar pins {OUTP outp OUTN outn VTUNE vtune VSS 0}] \
        [dict create symbol capa name C1 props {value {{cfixed}}} pins {p outp m 0}] \
        [dict create symbol capa name C2 props {value {{cfixed}}} pins {p outn m 0}] \
        [dict create symbol isource name Ikick props {value {sin(0 1e-3 {fkick} 0 2e9 0)}} pins {p outn m outp}]]
    lappend instances {*}[sources $spec]
    set control {.include tune.inc
.control
tran $&step $&stop 0 $&step
let vd = v(outp) - v(outn)
wrdata tune.dat vd
echo tune_done = 1
.endc
}
    return [list tb_tune $instances [list control $control]]
}

proc ::margintune::tune::write_bench {spec out} {
    set design [::margintune::util::read_dict [file join $out size design.tcl] design]
    lassign [bench $spec [dict get $design spiral]] name instances code
    return [::margintune::xschem::bench_deck $out $name $instances $code]
}

# the corner's models, the calibrated current, the fixed capacitance and the sources
proc ::margintune::tune::include {spec out name prediction fixed code} {
    variable step
    set corner [::margintune::spec::corner $spec $name]
    set stop [lindex [windows $spec] end 2]
    set lines [list "* tune include written by margintune tune" [::margintune::spec::libraries $corner]]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include [file join $out spiral models spiral.spice]"
    lappend lines [::margintune::spiral::spice_parameter $corner]
    if {![dict exists $prediction calibrated current]} {
        fail "tune: the size step's predictions have no calibrated current at $name"
    }
    lappend lines [format ".param vdd=%.4f itail=%.6e vcb=%.4f cfixed=%.6e fkick=%.6e" [dict get $corner vdd] \
        [dict get $prediction calibrated current] [::margintune::core::coupling_bias [dict get $corner vdd]] $fixed [dict get $spec centre_frequency]]
    lappend lines [levels $code]
    lappend lines [format ".csparam stop=%.6e step=%.4e" $stop $step]
    lappend lines ".option klu"
    return "[join $lines \n]\n"
}

# the bank's bit sources at a code, as a .param line
proc ::margintune::tune::levels {code} {
    variable bits
    set levels {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend levels "b$bit=[expr {($code >> $bit) & 1 ? "{vdd}" : 0}]"
    }
    return ".param [join $levels]"
}

# the fixed capacitance on each output: the MIM fill at the corner's factor,
# the other core's coupling gate and the wiring budget
proc ::margintune::tune::fixed {predictions name} {
    return [expr {[dict get $predictions corner $name mim] * [dict get $predictions fill] + [dict get $predictions load]}]
}

# mean frequency over the rising crossings in a window
proc ::margintune::tune::frequency {times values from to} {
    variable crossings_min
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        fail "tune: a waveform of [llength $times] times and [llength $values] values"
    }
    set inside {}
    foreach crossing [::margintune::quad::crossings $times $values] {
        if {$crossing >= $from && $crossing <= $to} {
            lappend inside $crossing
        }
    }
    if {[llength $inside] < $crossings_min} {
        fail [format "tune: %d rising crossings between %.4g and %.4g s, under %d" [llength $inside] $from $to $crossings_min]
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# the frequency of each VTUNE point of one code's run, as point -> Hz
proc ::margintune::tune::read_points {spec times values} {
    variable read_share
    set points [dict create]
    foreach window [windows $spec] {
        lassign $window point start end kind
        if {$kind ne "read"} {
            continue
        }
        set from [expr {$end - $read_share * ($end - $start)}]
        dict set points $point [frequency $times $values $from $end]
    }
    return $points
}

proc ::margintune::tune::at {table code point} {
    if {![dict exists $table $code $point]} {
        fail "tune: no frequency of code $code at VTUNE $point"
    }
    set value [dict get $table $code $point]
    if {![string is double -strict $value] || $value <= 0} {
        fail "tune: the frequency of code $code at VTUNE $point is '$value'"
    }
    return $value
}

proc ::margintune::tune::codes {table} {
    set codes [lsort -integer [dict keys $table]]
    if {[llength $codes] < 2} {
        fail "tune: [llength $codes] codes, too few for the tune figures"
    }
    foreach code $codes expected [lsort -integer [dict keys $table]] {
        if {![string is integer -strict $code]} {
            fail "tune: code '$code' is not a number"
        }
    }
    if {[lindex $codes 0] != 0 || [lindex $codes end] != [llength $codes] - 1} {
        fail "tune: the codes are not 0 to [expr {[llength $codes] - 1}]"
    }
    return $codes
}

# codes 0 and the last at VDD/2 as a share of the centre
proc ::margintune::tune::span {table centre} {
    set codes [codes $table]
    set first [at $table 0 mid]
    set last [at $table [lindex $codes end] mid]
    return [expr {100.0 * abs($first - $last) / $centre}]
}

# lowest and highest frequency over every code at both VTUNE ends
proc ::margintune::tune::band {table} {
    set low ""
    set high ""
    foreach code [codes $table] {
        foreach point {0 vdd} {
            set value [at $table $code $point]
            if {$low eq "" || $value < $low} {
                set low $value
            }
            if {$high eq "" || $value > $high} {
                set high $value
            }
        }
    }
    return [list $low $high]
}

# Least over k of the common part of the analog ranges of codes k and k+1,
# over the distance of their frequencies at VDD/2, in percent. A gap between
# the ranges reads negative.
proc ::margintune::tune::overlap {table} {
    set codes [codes $table]
    set least ""
    set where ""
    foreach code [lrange $codes 0 end-1] {
        set next [expr {$code + 1}]
        set a [list [at $table $code 0] [at $table $code vdd]]
        set b [list [at $table $next 0] [at $table $next vdd]]
        set top [expr {min([tcl::mathfunc::max {*}$a], [tcl::mathfunc::max {*}$b])}]
        set bottom [expr {max([tcl::mathfunc::min {*}$a], [tcl::mathfunc::min {*}$b])}]
        set distance [expr {abs([at $table $code mid] - [at $table $next mid])}]
        if {$distance == 0} {
            fail "tune: codes $code and $next have the same frequency at VDD/2"
        }
        set share [expr {100.0 * ($top - $bottom) / $distance}]
        if {$least eq "" || $share < $least} {
            set least $share
            set where $code
        }
    }
    return [list $least $where]
}

# 1 when every code step moves the frequency at VDD/2 the same way
proc ::margintune::tune::monotonic {table} {
    set codes [codes $table]
    set sign 0
    foreach code [lrange $codes 0 end-1] {
        set move [expr {[at $table [expr {$code + 1}] mid] - [at $table $code mid]}]
        set this [expr {$move > 0 ? 1 : ($move < 0 ? -1 : 0)}]
        if {$this == 0 || ($sign != 0 && $this != $sign)} {
            return 0
        }
        set sign $this
    }
    return 1
}

proc ::margintune::tune::figures {table centre} {
    lassign [band $table] low high
    lassign [overlap $table] least where
    return [dict create span_pct [span $table $centre] f_low_ghz [expr {$low * 1e-9}] f_high_ghz [expr {$high * 1e-9}] \
        overlap_min_pct $least overlap_code $where monotonic [monotonic $table]]
}

# the figures past their locked limits, each as {figure value limit}
proc ::margintune::tune::judge {figures} {
    variable limits
    set found {}
    dict for {name limit} $limits {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            fail "tune: no figure $name"
        }
        set value [dict get $figures $name]
        dict for {kind bound} $limit {
            if {($kind eq "min" && $value < $bound) || ($kind eq "max" && $value > $bound)} {
                lappend found [list $name $value "$kind $bound"]
            }
        }
    }
    return $found
}

# the tank bench at every corner, or at the corners given, one transient per code
proc ::margintune::tune::run {spec out {corners ""}} {
    variable bits
    if {$corners eq ""} {
        set corners [dict get $spec corners]
    }
    set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
    set deck [::margintune::util::read_file [file join $out views decks tb_tune.spice]]
    set folder [file join $out tune]
    file delete -force [file join $folder runs]
    set jobs {}
    set keys {}
    foreach name $corners {
        for {set code 0} {$code < (1 << $bits)} {incr code} {
            set include [include $spec $out $name [dict get $predictions corner $name] [fixed $predictions $name] $code]
            lappend jobs [list [file join $folder runs $name $code] $deck {tune_done} [dict create tune.inc $include]]
            lappend keys [list $name $code]
        }
    }
    ::margintune::ngspice::run_pool $jobs
    set frequencies [dict create]
    foreach key $keys job $jobs {
        lassign $key name code
        set path [file join [lindex $job 0] tune.dat]
        set rows [::margintune::ngspice::read_wrdata $path]
        set times [lmap row $rows {lindex $row 0}]
        set values [lmap row $rows {lindex $row 1}]
        dict set frequencies $name $code [read_points $spec $times $values]
        file delete $path
    }
    set figures [dict create]
    foreach name $corners {
        dict set figures $name [figures [dict get $frequencies $name] [dict get $spec centre_frequency]]
    }
    ::margintune::util::write_file [file join $folder frequencies.tcl] "# generated by margintune tune\n$frequencies\n"
    ::margintune::util::write_file [file join $folder figures.tcl] "# generated by margintune tune\n$figures\n"
    ::margintune::util::write_file [file join $folder tune.md] [table $figures]
    puts [table $figures]
    return $figures
}

proc ::margintune::tune::table {figures} {
    set text "| corner | span/% | f low/GHz | f high/GHz | least overlap/% of step | at code | monotonic |\n|---|---|---|---|---|---|---|\n"
    dict for {name entry} $figures {
        dict with entry {}
        append text [format "| %s | %.2f | %.4f | %.4f | %.1f | %d | %d |\n" $name $span_pct $f_low_ghz $f_high_ghz $overlap_min_pct $overlap_code $monotonic]
    }
    return $text
}

# each corner's figures past their limits under the test names
proc ::margintune::tune::misses {figures} {
    set names {span_pct span f_low_ghz band-low f_high_ghz band-high overlap_min_pct overlap monotonic monotonic}
    set found [dict create]
    dict for {name entry} $figures {
        foreach miss [judge $entry] {
            lassign $miss figure value limit
            dict lappend found tune-[dict get $names $figure]-$name [format "%s %.4g against %s" $figure $value $limit]
        }
    }
    return $found
}
