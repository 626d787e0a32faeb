namespace eval ::margintune::util {
    namespace export fail
}

# errors raised by the tool carry the code MARGINTUNE so the command line
# prints them without a stack trace
proc ::margintune::util::fail {message} {
    return -code error -errorcode MARGINTUNE "margintune: $message"
}

proc ::margintune::util::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# written under a temporary name and renamed, so an interrupt leaves the old
# file or the new one, never a part
proc ::margintune::util::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial[pid]
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return $path
}

# si number: 2.45G, 6m, 50u, 1e-3
proc ::margintune::util::si {text} {
    set scale {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp {^\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*([TGMkmunpfa]?)\s*$} $text -> number prefix]} {
        fail "not a number: '$text'"
    }
    if {$prefix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $prefix]}]
}

proc ::margintune::util::cores {} {
    if {[info exists ::env(MARGINTUNE_WORKERS)] && [string is integer -strict $::env(MARGINTUNE_WORKERS)]} {
        return [expr {max(1, $::env(MARGINTUNE_WORKERS))}]
    }
    # nproc follows OMP_NUM_THREADS, which the ngspice runner sets to 1
    if {![catch {exec env -u OMP_NUM_THREADS nproc} count] && [string is integer -strict $count]} {
        return [expr {max(1, $count)}]
    }
    return 1
}

# linear interpolation in a sorted list of x values
proc ::margintune::util::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2} {
        fail "interpolation needs two points, got $count"
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    if {$first > $last} {
        set xs [lreverse $xs]
        set ys [lreverse $ys]
        lassign [list $last $first] first last
    }
    set span [expr {abs($last - $first)}]
    set slack [expr {1e-9 * $span}]
    if {$x < $first - $slack || $x > $last + $slack} {
        fail "look-up at $x lies outside the table ($first to $last)"
    }
    for {set index 1} {$index < $count} {incr index} {
        set x1 [lindex $xs $index]
        if {$x <= $x1 || $index == $count - 1} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set y0 [lindex $ys [expr {$index - 1}]]
            set y1 [lindex $ys $index]
            if {$x1 == $x0} {
                return $y0
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# lines of a text that match any of the patterns
proc ::margintune::util::matching_lines {text patterns} {
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# a dict written after comment lines, as every step writes its results
proc ::margintune::util::read_dict {path what} {
    if {![file readable $path]} {
        fail "$what $path is missing"
    }
    set lines [lsearch -all -inline -not -regexp [split [read_file $path] \n] {^\s*#}]
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        fail "$what $path is garbled"
    }
    return $text
}

# sha256 of each file, in the order given
proc ::margintune::util::digests {paths} {
    if {![llength $paths]} {
        return {}
    }
    if {[catch {exec sha256sum -- {*}$paths} text]} {
        fail "cannot hash [llength $paths] files: $text"
    }
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^([0-9a-f]{64})\s+\*?(.*)$} $line -> digest path]} {
            lappend result $digest
        }
    }
    if {[llength $result] != [llength $paths]} {
        fail "sha256sum returned [llength $result] digests for [llength $paths] files"
    }
    return $result
}

proc ::margintune::util::digest_text {text} {
    package require sha256
    return [::sha2::sha256 -hex -- $text]
}

# listed misses: a name and its reason on each line, # for comments
proc ::margintune::util::listed {path} {
    if {![file readable $path]} {
        fail "the list of misses $path cannot be read"
    }
    set listed [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S.*)$} $line -> name reason]} {
            fail "$path line $number: a listed miss needs a name and a reason"
        }
        dict set listed $name $reason
    }
    return $listed
}
