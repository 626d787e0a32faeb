source [file join [file dirname [info script]] common.tcl]

set base [file join $::test_build ngspice]
set deck {ngspice runner test
.lib cornerMOSlv.lib mos_tt
XM1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Vd d 0 0.6
Vg g 0 VGATE
.control
op
let id = -i(vd)
print id
.endc
.end
}

set mismatch {ngspice seed test
.lib cornerMOSlv.lib mos_tt_mismatch
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Vd d 0 0.6
Vg g 0 0.6
.control
op
let vth = @n.xm1.nsg13_lv_nmos[vth]
print vth
.endc
.end
}

# threshold of XM1 under the kit's mismatch
proc threshold {rundir seed} {
    dict get [::margintune::ngspice::run $rundir $::mismatch {vth} $seed] vth
}

test ngspice-parse-1 {name = value lines are read, other lines are not} -body {
    ::margintune::ngspice::parse "id = 2.5e-04\nnoise here\nfreq = 2.45e+09 at= 1\n@n.x\[gm\] = 3\nbad = x"
} -result {id 0.00025 freq 2450000000.0}

test ngspice-run-1 {one run prints its figure} -body {
    set values [::margintune::ngspice::run [file join $base one] [string map {VGATE 0.6} $deck] {id}]
    near [dict get $values id] 2.573e-4 0.01
} -result 1

test ngspice-run-2 {the run folder holds the deck, the log and a one-thread init} -body {
    set folder [file join $base one]
    set init [::margintune::util::read_file [file join $folder .spiceinit]]
    list [file exists [file join $folder deck.sp]] [file exists [file join $folder run.log]] \
        [string match "*num_threads=1*" $init]
} -result {1 1 1}

test ngspice-run-3 {the stored deck holds the default seed after its title line} -body {
    set stored [split [::margintune::util::read_file [file join $base one deck.sp]] \n]
    list [lindex $stored 0] [lindex $stored 1] [lindex $stored 2]
} -result [list {ngspice runner test} ".options seed=$::margintune::ngspice::seed" {.lib cornerMOSlv.lib mos_tt}]

test ngspice-seed-1 {one seed run twice draws the same mismatch} -body {
    set first [threshold [file join $base seed first] 7]
    set again [threshold [file join $base seed again] 7]
    expr {$first == $again}
} -result 1

test ngspice-seed-2 {two seeds draw different mismatch} -body {
    set first [threshold [file join $base seed first] 7]
    set other [threshold [file join $base seed other] 8]
    expr {$first != $other}
} -result 1

test ngspice-seed-3 {runs without a seed replay the default one} -body {
    set first [threshold [file join $base seed default_first] ""]
    set again [threshold [file join $base seed default_again] ""]
    set given [threshold [file join $base seed default_given] $::margintune::ngspice::seed]
    expr {$first == $again && $first == $given}
} -result 1

test ngspice-seed-4 {a pool job takes its own seed} -body {
    set jobs {}
    foreach {name seed} {first 7 again 7 other 8 default ""} {
        lappend jobs [list [file join $base seed pool_$name] $mismatch {vth} {} $seed]
    }
    set values [lmap result [::margintune::ngspice::run_pool $jobs 4] {dict get $result vth}]
    lassign $values first again other default
    list [expr {$first == $again}] [expr {$first != $other}] \
        [expr {$default == [threshold [file join $base seed default_first] ""]}]
} -result {1 1 1}

test ngspice-seed-5 {a seed that is not a whole number fails} -body {
    failure {::margintune::ngspice::run [file join $base seed bad] $mismatch {vth} 7.5}
} -match glob -result "*ngspice seed '7.5' is not a whole number"

test ngspice-missing-1 {a missing figure fails naming the run folder} -body {
    failure {::margintune::ngspice::run [file join $base missing] [string map {VGATE 0.6} $deck] {id gm}}
} -match glob -result "*ngspice/missing did not print 'gm'"

test ngspice-error-1 {an ngspice error fails naming the run folder} -body {
    set broken [string map {sg13_lv_nmos sg13_lv_nokit VGATE 0.6} $deck]
    failure {::margintune::ngspice::run [file join $base broken] $broken {id}}
} -match glob -result "*ngspice in */ngspice/broken exited with status 1: *unknown subckt*"

test ngspice-error-2 {non-convergence is an error} -body {
    ::margintune::ngspice::errors "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nid = 1"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

test ngspice-error-3 {an error line in a run that exits cleanly fails} -body {
    failure {::margintune::ngspice::judge [file join $base clean] "doAnalyses: TRAN:  Timestep too small\nid = 1" {exit 0} {id}}
} -match glob -result "*ngspice run in */ngspice/clean failed: doAnalyses: TRAN:  Timestep too small"

test ngspice-pool-1 {parallel runs return results in job order} -body {
    set jobs {}
    foreach gate {0.4 0.8 0.6} {
        lappend jobs [list [file join $base pool_$gate] [string map [list VGATE $gate] $deck] {id}]
    }
    set results [::margintune::ngspice::run_pool $jobs 2]
    set currents [lmap result $results {dict get $result id}]
    expr {[lindex $currents 0] < [lindex $currents 2] && [lindex $currents 2] < [lindex $currents 1]}
} -result 1

test ngspice-pool-2 {one failing job fails the pool naming its folder} -body {
    set jobs [list [list [file join $base pool_good] [string map {VGATE 0.6} $deck] {id}] \
        [list [file join $base pool_bad] [string map {VGATE 0.6 "print id" "print nothing"} $deck] {id}]]
    failure {::margintune::ngspice::run_pool $jobs 2}
} -match glob -result "*pool_bad did not print 'id'"

# a stand-in ngspice first on the path, for one test
set real_path $::env(PATH)
proc stand_in {name} {
    set ::env(PATH) "[file join $::test_root tests cases ngspice $name]:$::real_path"
}

test ngspice-killed-1 {a run killed by a signal fails naming the run folder} -setup {
    stand_in killed
} -body {
    failure {::margintune::ngspice::run [file join $base killed] [string map {VGATE 0.6} $deck] {id}}
} -cleanup {
    set ::env(PATH) $real_path
} -match glob -result "margintune: ngspice in */ngspice/killed was killed by SIGKILL"

test ngspice-killed-2 {a pool run killed by a signal fails naming the run folder} -setup {
    stand_in killed
} -body {
    failure {::margintune::ngspice::run_pool [list [list [file join $base pool_killed] [string map {VGATE 0.6} $deck] {id}]] 2}
} -cleanup {
    set ::env(PATH) $real_path
} -match glob -result "margintune: ngspice in */ngspice/pool_killed was killed by SIGKILL"

test ngspice-exit-1 {a run with a non-zero exit fails naming the run folder} -setup {
    stand_in exited
} -body {
    failure {::margintune::ngspice::run [file join $base exited] [string map {VGATE 0.6} $deck] {id}}
} -cleanup {
    set ::env(PATH) $real_path
} -match glob -result "margintune: ngspice in */ngspice/exited exited with status 3"

test ngspice-exit-2 {a pool run with a non-zero exit fails naming the run folder} -setup {
    stand_in exited
} -body {
    failure {::margintune::ngspice::run_pool [list [list [file join $base pool_exited] [string map {VGATE 0.6} $deck] {id}]] 2}
} -cleanup {
    set ::env(PATH) $real_path
} -match glob -result "margintune: ngspice in */ngspice/pool_exited exited with status 3"

test ngspice-wrdata-1 {a garbled data file fails} -body {
    set path [file join $base garbled.dat]
    ::margintune::util::write_file $path "1 2\n3 x\n"
    failure {::margintune::ngspice::read_wrdata $path}
} -match glob -result "*unparsed line*"

test ngspice-wrdata-2 {a missing data file fails} -body {
    failure {::margintune::ngspice::read_wrdata [file join $base absent.dat]}
} -match glob -result "*is missing"

cleanupTests
