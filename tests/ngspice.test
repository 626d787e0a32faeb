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
        [string match "*num_threads=1*" $init] [string match "*rndseed=*" $init]
} -result {1 1 1 1}

test ngspice-missing-1 {a missing figure fails naming the run folder} -body {
    failure {::margintune::ngspice::run [file join $base missing] [string map {VGATE 0.6} $deck] {id gm}}
} -match glob -result "*ngspice/missing did not print 'gm'"

test ngspice-error-1 {an ngspice error fails naming the run folder} -body {
    set broken [string map {sg13_lv_nmos sg13_lv_nokit VGATE 0.6} $deck]
    failure {::margintune::ngspice::run [file join $base broken] $broken {id}}
} -match glob -result "*ngspice run in */ngspice/broken failed*"

test ngspice-error-2 {non-convergence is an error} -body {
    ::margintune::ngspice::errors "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nid = 1"
} -result {{doAnalyses: TRAN:  Timestep too small; time = 1e-9}}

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

test ngspice-wrdata-1 {a garbled data file fails} -body {
    set path [file join $base garbled.dat]
    ::margintune::util::write_file $path "1 2\n3 x\n"
    failure {::margintune::ngspice::read_wrdata $path}
} -match glob -result "*unparsed line*"

test ngspice-wrdata-2 {a missing data file fails} -body {
    failure {::margintune::ngspice::read_wrdata [file join $base absent.dat]}
} -match glob -result "*is missing"

cleanupTests
