source [file join [file dirname [info script]] common.tcl]

set base [file join $::test_build steps]
set spec_path [file join $::test_root specs qvco_2g45.yaml]
set spec [::margintune::spec::read $spec_path]
set tool [file join $::test_root bin margintune]

# a step's result as one file, with its stamp
proc made {out step text} {
    ::margintune::util::write_file [file join $out $step result.tcl] $text
    ::margintune::steps::record $::spec $out $step
}

# the default build without its run folders, for the command-line cases
proc copied {name} {
    set from [fixture]
    set out [file join $::base $name]
    file delete -force $out
    foreach step $::margintune::steps::order {
        file mkdir [file join $out $step]
        foreach path [glob -nocomplain -directory [file join $from $step] *] {
            if {[file tail $path] ne "runs"} {
                file copy $path [file join $out $step]
            }
        }
    }
    return $out
}

proc margintune {args} {
    set status [catch {exec [info nameofexecutable] $::tool {*}$args --spec $::spec_path 2>@1} message]
    return [list $status $message]
}

test steps-later-1 {the results that rest on a step} -body {
    list [::margintune::steps::later gmid] [::margintune::steps::later size] [::margintune::steps::later views] [::margintune::steps::later report]
} -result {{plan bank varactor size spiral views check tune quad report montecarlo} {spiral views check tune quad report montecarlo} {check tune quad report montecarlo} {}}

test steps-stale-1 {a chain of current results is current} -body {
    set out [file join $base chain]
    file delete -force $out
    foreach step {gmid plan bank varactor size spiral views} {
        made $out $step "$step 1"
    }
    ::margintune::steps::stale $spec $out views
} -result {}

test steps-stale-2 {a result older than the step it reads names the step to run} -body {
    set out [file join $base chain]
    ::margintune::util::write_file [file join $out size result.tcl] "size 2"
    list [::margintune::steps::stale $spec $out views] [failure {::margintune::steps::require $spec $out check}]
} -match glob -result {{the views step in */chain is older than its size step, run 'margintune views'} {*check: the spiral step in */chain is older than its size step, run 'margintune spiral'}}

test steps-stale-3 {a step older than its source two steps back is stale too} -body {
    set out [file join $base chain]
    foreach step {gmid plan bank varactor size spiral views} {
        made $out $step "$step 1"
    }
    ::margintune::util::write_file [file join $out gmid result.tcl] "gmid 2"
    ::margintune::steps::stale $spec $out views
} -match glob -result {the size step in */chain is older than its gmid step, run 'margintune size'}

test steps-stale-4 {a missing, an unfinished and a garbled stamp, and another specification} -body {
    set out [file join $base marks]
    file delete -force $out
    made $out gmid "gmid 1"
    set missing [::margintune::steps::stale $spec $out size]
    file mkdir [file join $out size]
    set unfinished [::margintune::steps::stale $spec $out size]
    ::margintune::util::write_file [file join $out gmid stamp.tcl] "spec \{"
    set garbled [::margintune::steps::stale $spec $out gmid]
    made $out gmid "gmid 1"
    set other [::margintune::steps::stale [dict replace $spec coarse_span 19.0] $out gmid]
    list $missing $unfinished $garbled $other
} -match glob -result {{*/marks has no result of the size step, run 'margintune size'} {the size step in */marks did not finish, run 'margintune size'} {the stamp */marks/gmid/stamp.tcl is garbled, run 'margintune gmid'} {the gmid step in */marks was run on another specification, run 'margintune gmid'}}

test steps-stale-5 {run folders and logs are no part of a result} -body {
    set out [file join $base chain]
    foreach step {gmid plan bank varactor size spiral views} {
        made $out $step "$step 1"
    }
    ::margintune::util::write_file [file join $out size runs one deck.sp] "changed"
    ::margintune::util::write_file [file join $out size magic.log] "changed"
    ::margintune::steps::stale $spec $out views
} -result {}

test steps-tool-1 {a result that another version of the tool wrote is stale only when asked} -body {
    set out [file join $base tool]
    file delete -force $out
    made $out gmid "gmid 1"
    set path [::margintune::steps::stamp_path $out gmid]
    set stamp [::margintune::util::read_dict $path stamp]
    ::margintune::util::write_file $path "# test\n[dict replace $stamp tool 0]\n"
    list [::margintune::steps::stale $spec $out gmid] [::margintune::steps::stale $spec $out gmid 1]
} -match glob -result {{} {the gmid step in */tool was run by another version of the tool, run 'margintune gmid'}}

test steps-write-1 {a file is written under another name and renamed over the old one} -body {
    set path [file join $base write result.tcl]
    set link [file join $base write other.tcl]
    file delete -force [file dirname $path]
    ::margintune::util::write_file $path "old"
    file link -hard $link $path
    ::margintune::util::write_file $path "new"
    list [::margintune::util::read_file $path] [::margintune::util::read_file $link] \
        [lsort [lmap item [glob -directory [file dirname $path] *] {file tail $item}]]
} -result {new old {other.tcl result.tcl}}

test steps-lock-1 {a live process's lock stops a second command at once, naming the folder and the process} -body {
    set out [file join $base locked]
    file delete -force $out
    set holder [exec sleep 60 &]
    ::margintune::util::write_file [file join $out lock] [list $holder {margintune run}]
    set started [clock milliseconds]
    set result [margintune size --out $out]
    exec kill $holder
    list [lindex $result 0] [string match "*$out is in use by process $holder (margintune run)*" [lindex $result 1]] \
        [expr {[clock milliseconds] - $started < 5000}] [file exists [file join $out size]]
} -result {1 1 1 0}

test steps-lock-2 {a lock whose process has gone is taken over and given back} -body {
    set out [file join $base stale_lock]
    file delete -force $out
    set gone [exec true &]
    after 200
    ::margintune::util::write_file [file join $out lock] [list $gone {margintune run}]
    set result [margintune report --out $out]
    list [lindex $result 0] [string match "*report: * has no result of the size step*" [lindex $result 1]] [file exists [file join $out lock]]
} -result {1 1 0}

test steps-lock-3 {a garbled lock is not taken over} -body {
    set out [file join $base garbled_lock]
    file delete -force $out
    ::margintune::util::write_file [file join $out lock] "x"
    margintune report --out $out
} -match glob -result {1 {*is locked by */lock, which names no process*}}

test steps-lock-4 {two commands at once in one folder: the second stops at once naming the first} -body {
    set out [file join $base concurrent]
    file delete -force $out
    set first [open "|[list [info nameofexecutable] $tool gmid --reduced --spec $spec_path --out $out] 2>@1" r]
    set holder [pid $first]
    for {set wait 0} {$wait < 100 && ![file exists [file join $out lock]]} {incr wait} {
        after 50
    }
    set second [margintune gmid --reduced --out $out]
    set output [read $first]
    set status [catch {close $first}]
    list [lindex $second 0] [string match "*$out is in use by process $holder*" [lindex $second 1]] $status [file exists [file join $out lock]]
} -result {1 1 0 0}

test steps-cli-stale {size with new sizes and no views: check stops naming the next step to run} -body {
    set out [copied stale]
    set report [file join $out report report.md]
    set sized [margintune size --out $out]
    set checked [margintune check --out $out]
    list [lindex $sized 0] [lindex $checked 0] [lindex $checked 1] [string match "*while executing*" [lindex $checked 1]] \
        [file exists $report] [file exists [file join $out check]]
} -match glob -result {0 1 {margintune: check: */stale has no result of the spiral step, run 'margintune spiral'*} 0 0 0}

test steps-cli-missing {check without views gives a message, not a stack trace, and keeps the old results} -body {
    set out [copied missing]
    file delete -force [file join $out views]
    set checked [margintune check --out $out]
    list [lindex $checked 0] [string match "*while executing*" [lindex $checked 1]] \
        [file exists [file join $out check invariants.tcl]] [file exists [file join $out report report.md]]
} -match glob -result {1 0 1 1}

test steps-cli-interrupt {an interrupted check leaves no report beside it and the report step names check} -body {
    set out [copied interrupt]
    set channel [open "|[list [info nameofexecutable] $tool check --spec $spec_path --out $out] 2>@1" r]
    for {set wait 0} {$wait < 200 && ![file isdirectory [file join $out check runs]]} {incr wait} {
        after 50
    }
    exec kill -INT {*}[pid $channel]
    catch {close $channel}
    catch {exec pkill -f [file join $out check runs]}
    set reported [margintune report --out $out]
    list [file exists [file join $out report]] [file exists [file join $out check stamp.tcl]] [lindex $reported 0] [lindex $reported 1]
} -match glob -result {0 0 1 {*report: the check step in */interrupt did not finish, run 'margintune check'*}}

# a planted miss in a copy of the tool: check must exit non-zero and name it
test steps-cli-miss {check exits non-zero on a miss that tests/misses does not list} -body {
    set out [copied planted]
    set copy [file join $base planted_tool]
    file delete -force $copy
    file mkdir [file join $copy tests]
    file copy [file join $::test_root margintune] [file join $::test_root bin] $copy
    file copy [file join $::test_root tests misses] [file join $copy tests]
    exec patch -d $copy -p1 -s -i [file join $::test_root tests cases patches loop_gain_read_high.patch]
    set status [catch {exec [info nameofexecutable] [file join $copy bin margintune] check --spec $spec_path --out $out 2>@1} message]
    list $status [regexp {check: (\d+) comparisons miss and are not listed in tests/misses: invariant-loop-gain-tt \(code 0: predicted} $message -> count] \
        [expr {$count == [llength [dict get $spec corners]]}] [file exists [file join $out check stamp.tcl]]
} -result {1 1 1 1}

test steps-misses-1 {misses take the tests' names; a listed one passes and another does not} -body {
    set invariants [dict create invariants [list \
        [dict create corner tt code 0 figure loop_gain predicted 2.0 measured 3.0 pass 0] \
        [dict create corner tt code - figure core_current predicted 1e-3 measured 1e-3 pass 1]]]
    set starts [list [dict create corner ss_hot code 15 start reverse sense -1 phase -90.2 cycles 150] \
        [dict create corner tt code 15 start stated settled 0 sense 0 reason "has not settled"] \
        [dict create corner tt code 0 start neutral sense 1 phase 90.1 cycles 150]]
    set misses [dict merge [::margintune::core::misses $invariants] [::margintune::quadrature::misses $starts]]
    list [dict keys $misses] [llength [::margintune::cli::unlisted $misses [dict create quadrature-ss_hot-15-reverse listed]]]
} -result {{invariant-loop-gain-tt quadrature-ss_hot-15-reverse quadrature-tt-15-stated} 2}

test steps-stale-1 {a listed montecarlo corner that no longer misses is stale, in either order of the list} -body {
    set summary [dict create \
        tt [dict create samples 30 phase_worst 2.51 phase_rms 0.9 code 11 current 1.065e-3] \
        ss_hot [dict create samples 30 phase_worst 2.49 phase_rms 0.8 code 14 current 1.355e-3] \
        ff_cold [dict create samples 30 phase_worst 1.2 phase_rms 0.5 code 10 current 0.968e-3]]
    set misses [::margintune::quadrature::sample_misses $summary]
    list [dict keys $misses] \
        [::margintune::cli::stale $misses montecarlo- [dict create montecarlo-tt a montecarlo-ff_cold b quadrature-tt-15-reverse c]] \
        [::margintune::cli::stale $misses montecarlo- [dict create quadrature-tt-15-reverse c montecarlo-ss_hot d montecarlo-tt a]] \
        [::margintune::cli::stale $misses montecarlo- [dict create quadrature-tt-15-reverse c]]
} -result {montecarlo-tt montecarlo-ff_cold montecarlo-ss_hot {}}

test steps-listed-1 {a garbled or missing list of misses fails} -body {
    set path [::margintune::util::write_file [file join $base misses] "# comment\nonly-a-name\n"]
    list [failure {::margintune::util::listed $path}] [failure {::margintune::util::listed [file join $base absent]}]
} -match glob -result {{*misses line 2: a listed miss needs a name and a reason} {*absent cannot be read}}

cleanupTests
