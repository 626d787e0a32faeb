# Runs every tests/*.test file in its own tclsh, at most MARGINTUNE_TEST_JOBS at a
# time, and ends with the line 'N passed, N failed'. A failing test named in
# tests/misses is a listed miss: printed, not counted as failed.

set here [file dirname [file normalize [info script]]]
set jobs 2
if {[info exists env(MARGINTUNE_TEST_JOBS)]} {
    set jobs $env(MARGINTUNE_TEST_JOBS)
}
set pattern *.test
if {[llength $argv]} {
    set pattern [lindex $argv 0]
}

# listed misses
set misses [dict create]
set misses_path [file join $here misses]
if {[file exists $misses_path]} {
    set channel [open $misses_path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
            dict set misses $name $reason
        }
    }
    close $channel
}

set files [lsort [glob -nocomplain -directory $here $pattern]]

# The default build is made once, before the files that read it start, so
# that no two of them build it at once.
set root [file dirname $here]
set fixture_failed 0
foreach file $files {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[regexp {\[fixture\]} $text]} {
        lappend auto_path [file join $root margintune]
        package require margintune
        set spec_path [file join $root specs qvco_2g45.yaml]
        set spec [::margintune::spec::read $spec_path]
        set out [file join $root build qvco]
        set reason [::margintune::steps::stale $spec $out report 1]
        if {$reason ne ""} {
            puts "default build: $reason"
            if {[catch {exec [info nameofexecutable] [file join $root bin margintune] run --spec $spec_path --out $out >@ stdout 2>@ stdout}]} {
                puts "default build: margintune run failed"
                set fixture_failed 1
            }
        }
        break
    }
}
set queue $files
set running 0
array set output {}

proc start {file} {
    global running output
    set channel [open "|[list [info nameofexecutable] $file] 2>@1" r]
    fconfigure $channel -blocking 0
    set output($file) ""
    incr running
    fileevent $channel readable [list collect $channel $file]
}

proc collect {channel file} {
    global running output status
    append output($file) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status($file) 0
    if {[catch {close $channel}]} {
        set status($file) 1
    }
    incr running -1
}

while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait running
}

set passed 0
set failed 0
set missed 0
set failures {}
foreach file $files {
    set text $output($file)
    set name [file tail $file]
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total pass skip fail]} {
        puts $text
        puts "$name: ended without a summary, counted as one failure"
        incr failed
        lappend failures "$name (no summary)"
        continue
    }
    incr passed $pass
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
    set failing {}
    foreach {match test} $names {
        if {$test ni $failing} {
            lappend failing $test
        }
    }
    set listed 0
    foreach test $failing {
        if {[dict exists $misses $test]} {
            incr listed
            incr missed
            puts "listed miss: $test: [dict get $misses $test]"
        } else {
            lappend failures $test
        }
    }
    if {$fail != [llength $failing]} {
        puts $text
        puts "$name: failure count does not match the failing names"
        incr failed $fail
        incr failed -$listed
        continue
    }
    if {$fail - $listed > 0} {
        puts $text
    }
    incr failed [expr {$fail - $listed}]
    puts "$name: $pass passed, [expr {$fail - $listed}] failed, $listed listed misses"
}

# A listed miss that passes or is no longer a test is stale. The montecarlo
# step judges the montecarlo- names on its own run, unlisted and stale alike,
# which make does and the tests do not, so they are left to that step.
dict for {test reason} $misses {
    if {[string match montecarlo-* $test]} {
        continue
    }
    set seen 0
    foreach file $files {
        if {[regexp -line "^==== [list $test] FAILED\$" $output($file)]} {
            set seen 1
        }
    }
    if {!$seen && $pattern eq "*.test"} {
        puts "stale listed miss: $test no longer fails"
        incr failed
        lappend failures "$test (stale miss)"
    }
}

if {$fixture_failed} {
    incr failed
    lappend failures "the default build"
}
if {[llength $failures]} {
    puts "failing: [join $failures {, }]"
}
puts "$missed listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
