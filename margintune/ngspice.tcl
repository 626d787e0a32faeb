namespace eval ::margintune::ngspice {
    namespace import ::margintune::util::fail
    variable seed 20261222
    variable error_patterns {
        {(?i)^\s*error\y}
        {(?i)\yerror:}
        {(?i)timestep too small}
        {(?i)no convergence}
        {(?i)singular matrix}
        {(?i)could not find a valid modelname}
        {(?i)unknown (subckt|model|parameter)}
        {(?i)\ymeas(ure)?\y.*\yfailed}
        {(?i)no such vector}
        {(?i)^\s*fatal}
        {(?i)gmin stepping failed}
        {(?i)source stepping failed}
        {(?i)\yabort}
    }
}

proc ::margintune::ngspice::kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2]
}

# the kit's .spiceinit, then one thread
proc ::margintune::ngspice::spiceinit {} {
    set text [::margintune::util::read_file [file join [kit_root] libs.tech ngspice .spiceinit]]
    append text "\nset num_threads=1\n"
    return $text
}

# The seed goes into the deck itself. ngspice 45 draws the kit's mismatch
# afresh on every run when the seed is set only in .spiceinit.
proc ::margintune::ngspice::seeded {deck {run_seed ""}} {
    variable seed
    if {$run_seed eq ""} {
        set run_seed $seed
    }
    if {![string is integer -strict $run_seed] || $run_seed < 0} {
        fail "ngspice seed '$run_seed' is not a whole number"
    }
    set end [string first \n $deck]
    if {$end < 0} {
        return "$deck\n.options seed=$run_seed\n"
    }
    return "[string range $deck 0 $end].options seed=$run_seed\n[string range $deck [expr {$end + 1}] end]"
}

proc ::margintune::ngspice::prepare {rundir deck seed {files {}}} {
    set deck [seeded $deck $seed]
    file delete -force $rundir
    file mkdir $rundir
    ::margintune::util::write_file [file join $rundir .spiceinit] [spiceinit]
    ::margintune::util::write_file [file join $rundir deck.sp] $deck
    dict for {name text} $files {
        ::margintune::util::write_file [file join $rundir $name] $text
    }
}

proc ::margintune::ngspice::environment {} {
    set ::env(PDK) ihp-sg13g2
    set ::env(OMP_NUM_THREADS) 1
    set ::env(SPICE_ASCIIRAWFILE) 1
}

# name = value lines of ngspice's output; the first number after the sign wins
proc ::margintune::ngspice::parse {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(?:\s|$)} $line -> name value]} {
            dict set values [string tolower $name] [expr {double($value)}]
        }
    }
    return $values
}

proc ::margintune::ngspice::errors {text} {
    variable error_patterns
    return [::margintune::util::matching_lines $text $error_patterns]
}

# {exit N} or {killed SIGNAL} from a caught exec or close, empty when ngspice did not run
proc ::margintune::ngspice::ending {options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        NONE {
            return {exit 0}
        }
        CHILDSTATUS {
            return [list exit [lindex $code 2]]
        }
        CHILDKILLED {
            return [list killed [lindex $code 2]]
        }
    }
    return {}
}

# the way ngspice ended first, then error lines, then the figures
proc ::margintune::ngspice::judge {rundir log ending expect} {
    lassign $ending how value
    if {$how eq "killed"} {
        fail "ngspice in $rundir was killed by $value"
    }
    set problems [lrange [errors $log] 0 4]
    if {$value != 0} {
        set message "ngspice in $rundir exited with status $value"
        if {[llength $problems]} {
            append message ": [join $problems {; }]"
        }
        fail $message
    }
    if {[llength $problems]} {
        fail "ngspice run in $rundir failed: [join $problems {; }]"
    }
    set values [parse $log]
    foreach name $expect {
        if {![dict exists $values [string tolower $name]]} {
            fail "ngspice run in $rundir did not print '$name'"
        }
        set value [dict get $values [string tolower $name]]
        if {$value ne [expr {double($value)}] || [string match -nocase "*nan*" $value] || [string match -nocase "*inf*" $value]} {
            fail "ngspice run in $rundir printed '$name = $value'"
        }
    }
    return $values
}

# one ngspice run in its own folder; returns the printed figures
proc ::margintune::ngspice::run {rundir deck {expect {}} {seed ""} {files {}}} {
    environment
    prepare $rundir $deck $seed $files
    set here [pwd]
    cd $rundir
    set ended {exit 0}
    if {[catch {exec ngspice -b deck.sp >& run.log} message options]} {
        set ended [ending $options]
        if {$ended eq ""} {
            cd $here
            fail "ngspice could not run in $rundir: $message"
        }
    }
    cd $here
    set log [::margintune::util::read_file [file join $rundir run.log]]
    return [judge $rundir $log $ended $expect]
}

# many runs, at most 'workers' at a time; jobs are {rundir deck expect ?files? ?seed?}
# lists, where files maps names to texts written beside the deck and an empty
# seed is the default one
proc ::margintune::ngspice::run_pool {jobs {workers 0}} {
    variable pool
    if {$workers <= 0} {
        set workers [::margintune::util::cores]
    }
    environment
    array unset pool
    set pool(results) [dict create]
    set pool(running) 0
    set pool(next) 0
    set pool(jobs) $jobs
    set pool(workers) $workers
    set pool(failure) ""
    foreach job $jobs {
        lassign $job rundir deck expect files seed
        prepare $rundir $deck $seed $files
    }
    while {($pool(next) < [llength $jobs] || $pool(running) > 0)} {
        while {$pool(running) < $workers && $pool(next) < [llength $jobs] && $pool(failure) eq ""} {
            start_job $pool(next)
            incr pool(next)
        }
        if {$pool(running) == 0} {
            break
        }
        vwait ::margintune::ngspice::pool(running)
    }
    if {$pool(failure) ne ""} {
        return -code error -errorcode MARGINTUNE $pool(failure)
    }
    set results {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend results [dict get $pool(results) $index]
    }
    return $results
}

proc ::margintune::ngspice::start_job {index} {
    variable pool
    lassign [lindex $pool(jobs) $index] rundir deck expect
    set here [pwd]
    cd $rundir
    set channel [open "|ngspice -b deck.sp 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    set pool(log,$index) ""
    incr pool(running)
    fileevent $channel readable [list ::margintune::ngspice::collect $channel $index]
}

proc ::margintune::ngspice::collect {channel index} {
    variable pool
    append pool(log,$index) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set ended {exit 0}
    if {[catch {close $channel} message options]} {
        set ended [ending $options]
    }
    lassign [lindex $pool(jobs) $index] rundir deck expect
    ::margintune::util::write_file [file join $rundir run.log] $pool(log,$index)
    if {$ended eq ""} {
        set failed [catch {fail "ngspice could not run in $rundir: $message"} values]
    } else {
        set failed [catch {judge $rundir $pool(log,$index) $ended $expect} values]
    }
    if {$failed} {
        if {$pool(failure) eq ""} {
            set pool(failure) $values
        }
    } else {
        dict set pool(results) $index $values
    }
    unset pool(log,$index)
    incr pool(running) -1
}

# columns written by wrdata: x y pairs for each vector
proc ::margintune::ngspice::read_wrdata {path} {
    if {![file readable $path]} {
        fail "ngspice output $path is missing"
    }
    set rows {}
    foreach line [split [::margintune::util::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set row {}
        foreach item $line {
            if {![string is double -strict $item]} {
                fail "unparsed line in $path: $line"
            }
            lappend row [expr {double($item)}]
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "ngspice output $path is empty"
    }
    return $rows
}
