source [file join [file dirname [info script]] common.tcl]

if {![info exists ::env(MARGINTUNE_WORKERS)]} {
    set ::env(MARGINTUNE_WORKERS) 2
}
set base [file join $::test_build gmid]
file delete -force $base
set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
dict set spec corners {tt ss_hot}
set tt [::margintune::spec::corner $spec tt]
set ss_hot [::margintune::spec::corner $spec ss_hot]
set width 1e-05

# direct operating point of one device
proc operating_point {folder model corner l vds vsb vgs} {
    set sign [expr {$model eq "sg13_lv_nmos" ? 1 : -1}]
    set device "@n.xm1.n$model"
    set deck "direct operating point
.lib cornerMOSlv.lib mos_[dict get $corner process]
.temp [dict get $corner temp]
vd d 0 [expr {$sign * $vds}]
vg g 0 [expr {$sign * $vgs}]
vs s 0 0
vb b 0 [expr {-$sign * $vsb}]
XM1 d g s b $model w=10u l=$l ng=2
.control
op
"
    foreach name {ids gm gds cgg cgsol cgdol} {
        append deck "let $name = $device\[$name\]\nprint $name\n"
    }
    append deck ".endc\n.end\n"
    return [::margintune::ngspice::run $folder $deck {ids gm gds cgg cgsol cgdol}]
}

# a small table file with chosen gm/ID curves over VDS
proc synthetic {path curves} {
    set quantities $::margintune::gmid::quantities
    set points [llength [lindex $curves 0]]
    set gates {}
    for {set index 0} {$index < $points} {incr index} {
        lappend gates [expr {0.1 * $index}]
    }
    set by_drain {}
    foreach values $curves {
        set curve [dict create]
        foreach quantity $quantities {
            dict set curve $quantity $gates
        }
        dict set curve gm_id $values
        lappend by_drain [list $curve]
    }
    set table [dict create format 1 key 0 device nmos model sg13_lv_nmos process tt vdd 1.2 temp 27.0 \
        set reduced width 1e-05 fingers 2 quantities $quantities l {1.3e-07} vds {0.1 0.6} vsb {0} \
        vgs $gates curves [list $by_drain]]
    ::margintune::util::write_file $path "# synthetic\n$table\n"
    return [::margintune::gmid::load $path]
}

test gmid-build-1 {a reduced build writes one table per device and corner} -body {
    set before $::margintune::gmid::runs
    set paths [::margintune::gmid::build $spec $base 1]
    list [lmap path $paths {file tail $path}] [expr {$::margintune::gmid::runs - $before}]
} -result {{nmos_tt_1.20_27.tcl nmos_ss_1.14_85.tcl pmos_tt_1.20_27.tcl pmos_ss_1.14_85.tcl} 4}

test gmid-build-2 {the table records its sweep and corner} -body {
    set table [::margintune::gmid::table $base nmos $ss_hot]
    list [dict get $table set] [dict get $table process] [dict get $table temp] \
        [dict get $table l] [dict get $table vds] [dict get $table vsb] \
        [lindex [dict get $table vgs] 1] [lindex [dict get $table vgs] end]
} -result {reduced ss 85.0 {1.3e-07 1.8e-07} {0.001 0.002 0.01 0.1 0.6} {0 0.2} 0.02 1.14}

foreach {device model corner_name} {nmos sg13_lv_nmos tt pmos sg13_lv_pmos ss_hot} {
    test gmid-point-$device {one table point matches a direct operating point within 1 %} -body {
        set corner [::margintune::spec::corner $spec $corner_name]
        set table [::margintune::gmid::table $base $device $corner]
        set point [::margintune::gmid::at_vgs $table 1.8e-07 0.6 0 0.6]
        set direct [operating_point [file join $base op_$device] $model $corner 0.18u 0.6 0 0.6]
        set ids [dict get $direct ids]
        set expected [dict create \
            id_w [expr {$ids / $width}] \
            gm_id [expr {[dict get $direct gm] / $ids}] \
            gds_id [expr {[dict get $direct gds] / $ids}] \
            cgg_w [expr {([dict get $direct cgg] + [dict get $direct cgsol] + [dict get $direct cgdol]) / $width}]]
        set misses {}
        dict for {quantity value} $expected {
            if {![near [dict get $point $quantity] $value 0.01]} {
                lappend misses "$quantity [dict get $point $quantity] against $value"
            }
        }
        set misses
    } -result {}
}

test gmid-pmos-sense {pMOS quantities are magnitudes} -body {
    set point [::margintune::gmid::at_vgs [::margintune::gmid::table $base pmos $tt] 1.8e-07 0.6 0.2 0.8]
    list [expr {[dict get $point id_w] > 0}] [expr {[dict get $point vth] > 0.2}] \
        [expr {[dict get $point gm_id] > 0}] [expr {[dict get $point vdsat] > 0}]
} -result {1 1 1 1}

test gmid-capacitance-1 {Cgg, Cgd and Cdd match the small-signal gate and drain currents} -body {
    set point [::margintune::gmid::at_vgs [::margintune::gmid::table $base nmos $tt] 1.8e-07 0.6 0 0.6]
    set deck {capacitance from ac currents
.lib cornerMOSlv.lib mos_tt
vd d 0 dc 0.6 ac 0
vg g 0 dc 0.6 ac 1
vs s 0 0
vb b 0 0
XM1 d g s b sg13_lv_nmos w=10u l=0.18u ng=2
.control
ac lin 1 1meg 1meg
let cgg = -imag(i(vg)) / (2 * pi * 1e6)
print cgg
alter vg ac = 0
alter vd ac = 1
ac lin 1 1meg 1meg
let cdd = -imag(i(vd)) / (2 * pi * 1e6)
let cgd = imag(i(vg)) / (2 * pi * 1e6)
print cdd cgd
.endc
.end
}
    set measured [::margintune::ngspice::run [file join $base capacitance] $deck {cgg cdd cgd}]
    list [near [expr {[dict get $point cgg_w] * $width}] [dict get $measured cgg] 0.02] \
        [near [expr {[dict get $point cgd_w] * $width}] [dict get $measured cgd] 0.02] \
        [near [expr {[dict get $point cdd_w] * $width}] [dict get $measured cdd] 0.03]
} -result {1 1 1}

test gmid-noise-1 {thermal plus flicker density matches a noise analysis at 1 MHz} -body {
    set point [::margintune::gmid::at_vgs [::margintune::gmid::table $base nmos $tt] 1.8e-07 0.6 0 0.6]
    set deck {drain noise through a noiseless 1 ohm sense resistor
.lib cornerMOSlv.lib mos_tt
vd supply 0 dc 0.6
rsense supply d 1 noisy=0
vg g 0 dc 0.6 ac 1
vs s 0 0
vb b 0 0
XM1 d g s b sg13_lv_nmos w=10u l=0.18u ng=2
.control
noise v(d) vg lin 1 1e6 1e6
setplot noise1
let density = onoise_spectrum * onoise_spectrum
print density
.endc
.end
}
    set measured [::margintune::ngspice::run [file join $base noise] $deck {density}]
    set table_density [expr {([dict get $point sid_w] + [dict get $point sfl_w]) * $width}]
    near $table_density [dict get $measured density] 0.03
} -result 1

test gmid-ft-1 {fT is gm over 2 pi Cgg with the total Cgg} -body {
    set point [::margintune::gmid::at_vgs [::margintune::gmid::table $base nmos $tt] 1.3e-07 0.6 0 0.7]
    set gm_w [expr {[dict get $point gm_id] * [dict get $point id_w]}]
    near [dict get $point ft] [expr {$gm_w / (2 * acos(-1) * [dict get $point cgg_w])}] 0.01
} -result 1

test gmid-at-1 {a look-up by gm/ID returns the VGS it came from} -body {
    set table [::margintune::gmid::table $base nmos $tt]
    set point [::margintune::gmid::at_vgs $table 1.8e-07 0.6 0 0.62]
    set back [::margintune::gmid::at $table 1.8e-07 0.6 0 [dict get $point gm_id]]
    list [near [dict get $back vgs] 0.62 1e-6] [near [dict get $back id_w] [dict get $point id_w] 1e-6]
} -result {1 1}

test gmid-at-2 {a look-up between grid VDS lies between its neighbours} -body {
    set table [::margintune::gmid::table $base nmos $ss_hot]
    set low [dict get [::margintune::gmid::at $table 1.3e-07 0.1 0 12] id_w]
    set high [dict get [::margintune::gmid::at $table 1.3e-07 0.6 0 12] id_w]
    set middle [dict get [::margintune::gmid::at $table 1.3e-07 0.35 0 12] id_w]
    list [expr {$low < $high}] [near $middle [expr {($low + $high) / 2}] 1e-6]
} -result {1 1}

test gmid-at-3 {a look-up between grid L and VSB blends its neighbours} -body {
    set table [::margintune::gmid::table $base nmos $tt]
    set values {}
    foreach l {1.3e-07 1.8e-07} {
        foreach vsb {0 0.2} {
            lappend values [dict get [::margintune::gmid::at $table $l 0.6 $vsb 10] vgs]
        }
    }
    set middle [dict get [::margintune::gmid::at $table 1.55e-07 0.6 0.1 10] vgs]
    near $middle [expr {([lindex $values 0] + [lindex $values 1] + [lindex $values 2] + [lindex $values 3]) / 4}] 1e-6
} -result 1

# look-up edges
set table [::margintune::gmid::table $base nmos $tt]
set drain [lsearch -real [dict get $table vds] 0.6]
set branch [lindex [dict get $table branches] 1 $drain 0]
set gm_values [dict get [lindex [dict get $table curves] 1 $drain 0] gm_id]
set gm_high [lindex $gm_values [lindex $branch 0]]
set gm_low [lindex $gm_values [lindex $branch 1]]

foreach {name label position inside outside} [list \
    gm-high gm/ID 3 [list 1.8e-07 0.6 0 [expr {$gm_high - 0.01}]] [list 1.8e-07 0.6 0 [expr {$gm_high + 0.01}]] \
    gm-low gm/ID 3 [list 1.8e-07 0.6 0 [expr {$gm_low + 0.01}]] [list 1.8e-07 0.6 0 [expr {$gm_low - 0.01}]] \
    l-low L 0 {1.301e-07 0.6 0 10} {1.299e-07 0.6 0 10} \
    l-high L 0 {1.799e-07 0.6 0 10} {1.801e-07 0.6 0 10} \
    vds-low VDS 1 {1.8e-07 0.00101 0 5} {1.8e-07 0.00099 0 5} \
    vds-high VDS 1 {1.8e-07 0.5999 0 10} {1.8e-07 0.6001 0 10} \
    vsb-low VSB 2 {1.8e-07 0.6 0 10} {1.8e-07 0.6 -0.0001 10} \
    vsb-high VSB 2 {1.8e-07 0.6 0.1999 10} {1.8e-07 0.6 0.2001 10}] {
    test gmid-edge-$name-inside "a look-up just inside the $label edge works" -body {
        dict exists [::margintune::gmid::at $table {*}$inside] vgs
    } -result 1
    test gmid-edge-$name-past "a look-up just past the $label edge fails naming value and range" -body {
        failure {::margintune::gmid::at $table {*}$outside}
    } -match glob -result "*$label [lindex $outside $position] lies outside * to *"
}

test gmid-edge-vgs {a look-up by VGS past either end fails} -body {
    list [failure {::margintune::gmid::at_vgs $table 1.8e-07 0.6 0 -0.001}] \
        [failure {::margintune::gmid::at_vgs $table 1.8e-07 0.6 0 1.201}] \
        [dict exists [::margintune::gmid::at_vgs $table 1.8e-07 0.6 0 1.2] id_w]
} -match glob -result {{*VGS -0.001 lies outside the table (0 to 1.2)*} {*VGS 1.201 lies outside*} 1}

test gmid-edge-number {a look-up value that is not a number fails} -body {
    failure {::margintune::gmid::at $table 0.18u 0.6 0 10}
} -match glob -result "*L '0.18u' is not a number"

test gmid-branch-1 {the usable branch starts at the gm/ID maximum whichever end holds it} -body {
    list [::margintune::gmid::branch {5 7 6 4 3}] [::margintune::gmid::branch {3 4 6 7 5}] \
        [::margintune::gmid::branch {7 5 6 4}] [::margintune::gmid::branch {4 6 6 5}]
} -result {{1 4} {3 4} {0 1} {1 3}}

test gmid-range-1 {between grid VDS the usable gm/ID range is the narrower of the two, in both orders} -body {
    set results {}
    foreach curves {{{10 20 15 8} {10 18 14 9}} {{10 18 14 9} {10 20 15 8}}} {
        set synthetic_table [synthetic [file join $base synthetic.tcl] $curves]
        lappend results [failure {::margintune::gmid::at $synthetic_table 1.3e-07 0.35 0 19}]
        lappend results [failure {::margintune::gmid::at $synthetic_table 1.3e-07 0.35 0 8.5}]
        lappend results [dict exists [::margintune::gmid::at $synthetic_table 1.3e-07 0.35 0 17] vgs]
    }
    set results
} -match glob -result {{*outside the usable range (9 to 18)*} {*outside the usable range (9 to 18)*} 1 {*outside the usable range (9 to 18)*} {*outside the usable range (9 to 18)*} 1}

test gmid-reuse-1 {a second build runs no ngspice} -body {
    set deck [file join $base gmid runs nmos_tt_1.20_27 deck.sp]
    set stamp [file mtime $deck]
    set before $::margintune::gmid::runs
    after 1100
    ::margintune::gmid::build $spec $base 1
    list [expr {$::margintune::gmid::runs - $before}] [expr {[file mtime $deck] == $stamp}]
} -result {0 1}

test gmid-reuse-2 {a changed sweep set reruns} -setup {
    set saved $::margintune::gmid::sweeps
    set tt_only $spec
    dict set tt_only corners {tt}
} -body {
    dict set ::margintune::gmid::sweeps reduced vsb {0 0.1}
    set before $::margintune::gmid::runs
    ::margintune::gmid::build $tt_only $base 1
    set changed [expr {$::margintune::gmid::runs - $before}]
    set ::margintune::gmid::sweeps $saved
    ::margintune::gmid::build $tt_only $base 1
    list $changed [expr {$::margintune::gmid::runs - $before}] \
        [dict get [::margintune::gmid::table $base nmos $tt] vsb]
} -cleanup {
    set ::margintune::gmid::sweeps $saved
} -result {2 4 {0 0.2}}

test gmid-reuse-3 {a garbled table is rebuilt} -setup {
    set tt_only $spec
    dict set tt_only corners {tt}
} -body {
    set path [::margintune::gmid::path $base pmos $tt]
    set text [::margintune::util::read_file $path]
    ::margintune::util::write_file $path [string range $text 0 [expr {[string length $text] / 2}]]
    set before $::margintune::gmid::runs
    ::margintune::gmid::build $tt_only $base 1
    list [expr {$::margintune::gmid::runs - $before}] [dict get [::margintune::gmid::table $base pmos $tt] device]
} -result {1 pmos}

test gmid-table-missing {a missing table fails} -body {
    failure {::margintune::gmid::table [file join $base nowhere] nmos $tt}
} -match glob -result "*gm/ID table */nowhere/gmid/nmos_tt_1.20_27.tcl is missing*"

test gmid-table-garbled-1 {a truncated table fails} -body {
    set path [file join $base garbled gmid nmos_tt_1.20_27.tcl]
    set text [::margintune::util::read_file [::margintune::gmid::path $base nmos $tt]]
    ::margintune::util::write_file $path [string range $text 0 [expr {[string length $text] - 200}]]
    failure {::margintune::gmid::table [file join $base garbled] nmos $tt}
} -match glob -result "*gm/ID table */garbled/gmid/nmos_tt_1.20_27.tcl is garbled*"

test gmid-table-garbled-2 {a table with a word for a number fails} -body {
    set path [file join $base garbled gmid nmos_tt_1.20_27.tcl]
    set text [::margintune::util::read_file [::margintune::gmid::path $base nmos $tt]]
    regsub {gm_id \{[0-9.e+-]+ } $text "gm_id \{twelve " text
    ::margintune::util::write_file $path $text
    failure {::margintune::gmid::table [file join $base garbled] nmos $tt}
} -match glob -result "*garbled ('twelve' in 'gm_id' is not a number)*"

test gmid-table-device {an unknown device fails} -body {
    failure {::margintune::gmid::table $base xmos $tt}
} -match glob -result "*device 'xmos' is neither nmos nor pmos"

test gmid-table-corner {a table renamed to another corner fails} -body {
    set path [file join $base renamed gmid nmos_tt_1.20_27.tcl]
    file mkdir [file dirname $path]
    file copy -force [::margintune::gmid::path $base nmos $ss_hot] $path
    failure {::margintune::gmid::table [file join $base renamed] nmos $tt}
} -match glob -result "*holds ss, 1.14 V, 85.0 C, not the corner asked for"

test gmid-run-failure {a failing ngspice run fails naming its run folder} -body {
    set broken $spec
    dict set broken corner nokit {process nokit vdd 1.2 temp 27.0 cap typ res typ}
    dict set broken corners {nokit}
    failure {::margintune::gmid::build $broken [file join $base broken] 1}
} -match glob -result "*ngspice in */broken/gmid/runs/*_nokit_1.20_27 exited with status 1: *mos_nokit not found*"

test gmid-output-short {an ngspice output with too few rows fails naming its run folder} -body {
    set rundir [file join $base short]
    file delete -force $rundir
    file copy [file join $base gmid runs nmos_tt_1.20_27] $rundir
    set path [file join $rundir sweep_2.dat]
    set lines [split [string trim [::margintune::util::read_file $path]] \n]
    ::margintune::util::write_file $path [join [lrange $lines 0 end-1] \n]
    failure {::margintune::gmid::collect $rundir nmos $tt [::margintune::gmid::sweep 1] 0 reduced}
} -match glob -result "*ngspice run in */short wrote * rows to sweep_2.dat, expected *"

test gmid-output-garbled {an unparsed ngspice output line fails naming its run folder} -body {
    set rundir [file join $base unparsed]
    file delete -force $rundir
    file copy [file join $base gmid runs nmos_tt_1.20_27] $rundir
    set path [file join $rundir sweep_1.dat]
    ::margintune::util::write_file $path "[::margintune::util::read_file $path]warning: no convergence\n"
    failure {::margintune::gmid::collect $rundir nmos $tt [::margintune::gmid::sweep 1] 0 reduced}
} -match glob -result "*ngspice run in */unparsed: unparsed line*"

test gmid-output-missing {a missing ngspice output fails naming its run folder} -body {
    set rundir [file join $base unparsed]
    file delete [file join $rundir sweep_1.dat]
    failure {::margintune::gmid::collect $rundir nmos $tt [::margintune::gmid::sweep 1] 0 reduced}
} -match glob -result "*ngspice run in */unparsed: *sweep_1.dat is missing"

cleanupTests
