namespace eval ::margintune::quad {
    namespace import ::margintune::util::fail
    variable pi 3.14159265358979
    variable points 64
}

# rising zero crossings, linear between samples
proc ::margintune::quad::crossings {times values} {
    set found {}
    set previous_time ""
    set previous ""
    foreach time $times value $values {
        if {$previous ne "" && $previous < 0 && $value >= 0} {
            lappend found [expr {$previous_time + ($time - $previous_time) * (-$previous) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

# mean period between the first and the last rising crossing in a window
proc ::margintune::quad::period {times values from to} {
    set inside {}
    foreach crossing [crossings $times $values] {
        if {$crossing >= $from && $crossing <= $to} {
            lappend inside $crossing
        }
    }
    if {[llength $inside] < 3} {
        fail "quadrature: [llength $inside] rising crossings between $from and $to s, too few for a period"
    }
    return [list [lindex $inside 0] [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}] [expr {[llength $inside] - 1}]]
}

proc ::margintune::quad::sample {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "quadrature: time $time lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# amplitude and phase in degrees of A cos(w t + phase) over whole periods
proc ::margintune::quad::fundamental {times values start period count} {
    variable pi
    variable points
    set total [expr {$points * $count}]
    set real 0.0
    set imaginary 0.0
    for {set index 0} {$index < $total} {incr index} {
        set time [expr {$start + $period * $index / double($points)}]
        set value [sample $times $values $time]
        set angle [expr {2.0 * $pi * ($time - $start) / $period}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    set real [expr {2.0 * $real / $total}]
    set imaginary [expr {2.0 * $imaginary / $total}]
    return [list [expr {hypot($real, $imaginary)}] [expr {atan2($imaginary, $real) * 180.0 / $pi}]]
}

proc ::margintune::quad::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

proc ::margintune::quad::target {sequence} {
    switch -- $sequence {
        i_leads_q { return 90.0 }
        q_leads_i { return -90.0 }
        default { fail "quadrature: unknown sequence '$sequence'" }
    }
}

# +1 within 45 degrees of the stated sequence, -1 of the opposite one, 0 otherwise
proc ::margintune::quad::sense {phase sequence} {
    set stated [target $sequence]
    if {abs([wrap [expr {$phase - $stated}]]) <= 45.0} {
        return 1
    }
    if {abs([wrap [expr {$phase + $stated}]]) <= 45.0} {
        return -1
    }
    return 0
}

proc ::margintune::quad::error {phase sequence} {
    return [expr {abs([wrap [expr {$phase - [target $sequence]}]])}]
}

proc ::margintune::quad::amplitude_error {in_phase quadrature} {
    if {$in_phase <= 0 || $quadrature <= 0} {
        fail "quadrature: amplitudes must be positive, got $in_phase and $quadrature"
    }
    return [expr {abs(20.0 * log10($quadrature / $in_phase))}]
}

# I-to-Q phase, amplitudes and errors over the last whole periods of a window
proc ::margintune::quad::measure {times in_phase quadrature from to sequence} {
    lassign [period $times $in_phase $from $to] start period count
    lassign [fundamental $times $in_phase $start $period $count] amplitude_i phase_i
    lassign [fundamental $times $quadrature $start $period $count] amplitude_q phase_q
    set phase [wrap [expr {$phase_i - $phase_q}]]
    return [dict create phase $phase frequency [expr {1.0 / $period}] periods $count \
        amplitude_i $amplitude_i amplitude_q $amplitude_q sense [sense $phase $sequence] \
        phase_error [error $phase $sequence] amplitude_error [amplitude_error $amplitude_i $amplitude_q]]
}

# wrdata columns: time, I differential, time, Q differential
proc ::margintune::quad::read_waves {path} {
    set rows [::margintune::ngspice::read_wrdata $path]
    set times {}
    set in_phase {}
    set quadrature {}
    foreach row $rows {
        if {[llength $row] != 4} {
            fail "quadrature: $path has a row of [llength $row] columns, expected 4"
        }
        lappend times [lindex $row 0]
        lappend in_phase [lindex $row 1]
        lappend quadrature [lindex $row 3]
    }
    return [list $times $in_phase $quadrature]
}

# The measurement of one window, or an empty result for a window in which the
# oscillation has not grown yet.
proc ::margintune::quad::window_measure {times in_phase quadrature from to sequence} {
    if {[catch {measure $times $in_phase $quadrature $from $to $sequence} result]} {
        if {![string match "*rising crossings*" $result]} {
            return -code error -errorcode MARGINTUNE $result
        }
        return ""
    }
    return $result
}

# Phase in successive windows from the start of the run. The run has settled
# at the end of the first window whose phase agrees with the window before
# within the limit. Windows before the oscillation has grown are passed over.
proc ::margintune::quad::settle {times in_phase quadrature sequence {window 10e-9} {limit 0.1}} {
    set end [lindex $times end]
    set previous ""
    set drift ""
    for {set from [lindex $times 0]} {$from + $window <= $end * (1.0 + 1e-9)} {set from [expr {$from + $window}]} {
        set to [expr {min($from + $window, $end)}]
        set result [window_measure $times $in_phase $quadrature $from $to $sequence]
        if {$result eq ""} {
            set previous ""
            continue
        }
        if {$previous ne ""} {
            set drift [expr {abs([wrap [expr {[dict get $result phase] - [dict get $previous phase]}]])}]
            if {$drift <= $limit} {
                dict set result drift $drift
                dict set result settled $to
                dict set result cycles [expr {int(round($to * [dict get $result frequency]))}]
                return $result
            }
        }
        set previous $result
    }
    if {$drift eq ""} {
        fail "quadrature: no two successive windows of [format %.0f [expr {$window * 1e9}]] ns oscillate in [format %.0f [expr {$end * 1e9}]] ns"
    }
    fail [format "quadrature: the phase has not settled in %.0f ns, the last two windows differ by %.2f degrees" [expr {$end * 1e9}] $drift]
}

# {end phase} of every window from the first in which the oscillation has
# grown, the phase unwrapped from window to window
proc ::margintune::quad::phases {times in_phase quadrature sequence {window 10e-9}} {
    set end [lindex $times end]
    if {$end eq ""} {
        fail "quadrature: the run holds no samples"
    }
    set series {}
    for {set from [lindex $times 0]} {$from + $window <= $end * (1.0 + 1e-9)} {set from [expr {$from + $window}]} {
        set to [expr {min($from + $window, $end)}]
        set result [window_measure $times $in_phase $quadrature $from $to $sequence]
        if {$result eq ""} {
            set series {}
            continue
        }
        set phase [dict get $result phase]
        if {[llength $series]} {
            set before [lindex $series end 1]
            set phase [expr {$before + [wrap [expr {$phase - $before}]]}]
        }
        lappend series [list $to $phase]
    }
    return $series
}

# The slowest time constant of a settling series of {time value} pairs at
# equal spacing. Once the faster decays have died, the differences between
# successive values fall as the slowest one and keep one sign, so the
# logarithm of their size is fitted by a straight line over the later half of
# the run of one sign that ends the series, at least three differences.
# Differences under the floor are numerical noise of a settled value and end
# the series early.
proc ::margintune::quad::decay {series {floor 1e-3}} {
    set times {}
    set values {}
    foreach pair $series {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] || ![string is double -strict [lindex $pair 1]]} {
            fail "decay: '$pair' is not a pair of a time and a value"
        }
        lappend times [lindex $pair 0]
        lappend values [lindex $pair 1]
    }
    if {[llength $values] < 4} {
        fail "decay: [llength $values] points are too few to fit, at least four are needed"
    }
    set spacing [expr {[lindex $times 1] - [lindex $times 0]}]
    if {$spacing <= 0} {
        fail "decay: the times do not rise at [lindex $times 1]"
    }
    set differences {}
    foreach first [lrange $values 0 end-1] second [lrange $values 1 end] time [lrange $times 1 end] previous [lrange $times 0 end-1] {
        if {abs(($time - $previous) / $spacing - 1.0) > 1e-3} {
            fail "decay: the points are not equally spaced at $time"
        }
        lappend differences [list [expr {($time + $previous) / 2.0}] [expr {$second - $first}]]
    }

    # the run of one sign that ends the series, above the floor
    set last [llength $differences]
    while {$last > 0 && abs([lindex $differences $last-1 1]) <= $floor} {
        incr last -1
    }
    set first $last
    if {$last > 0} {
        set sign [expr {[lindex $differences $last-1 1] > 0}]
        while {$first > 0 && abs([lindex $differences $first-1 1]) > $floor && ([lindex $differences $first-1 1] > 0) == $sign} {
            incr first -1
        }
    }
    set count [expr {$last - $first}]
    set used [lrange $differences [expr {$first + min($count / 2, max(0, $count - 3))}] [expr {$last - 1}]]
    if {[llength $used] < 3} {
        fail "decay: $count differences of one sign above the floor of $floor end the series, too few to fit"
    }

    # least squares of ln|difference| against time
    set n [llength $used]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach pair $used {
        lassign $pair x difference
        set y [expr {log(abs($difference))}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    set intercept [expr {($sy - $slope * $sx) / $n}]
    if {$slope >= 0} {
        fail [format "decay: the differences do not fall over the fitted %d points" $n]
    }
    set residual 0.0
    foreach pair $used {
        lassign $pair x difference
        set residual [expr {max($residual, abs(log(abs($difference)) - $intercept - $slope * $x))}]
    }
    return [dict create tau [expr {-1.0 / $slope}] points $n from [lindex $used 0 0] to [lindex $used end 0] residual $residual]
}

# the entry with the longest time constant
proc ::margintune::quad::slowest {fits} {
    if {![llength $fits]} {
        fail "decay: no fitted time constants to pick the slowest from"
    }
    set found ""
    foreach fit $fits {
        if {![dict exists $fit tau] || ![string is double -strict [dict get $fit tau]]} {
            fail "decay: an entry has no time constant"
        }
        if {$found eq "" || [dict get $fit tau] > [dict get $found tau]} {
            set found $fit
        }
    }
    return $found
}

# the I-to-Q phase in the run's last window, which shows how far the phase
# still moved after the settling rule fired
proc ::margintune::quad::last {times in_phase quadrature sequence {window 10e-9}} {
    set end [lindex $times end]
    if {$end eq "" || $end < $window} {
        fail [format "quadrature: the run is shorter than one window of %.0f ns" [expr {$window * 1e9}]]
    }
    return [measure $times $in_phase $quadrature [expr {$end - $window}] $end $sequence]
}

# the sample with the greatest value of a figure
proc ::margintune::quad::worst {samples key} {
    if {![llength $samples]} {
        fail "quadrature: no samples to pick the worst $key from"
    }
    set found [lindex $samples 0]
    foreach sample $samples {
        if {![dict exists $sample $key] || ![string is double -strict [dict get $sample $key]]} {
            fail "quadrature: a sample has no $key"
        }
        if {[dict get $sample $key] > [dict get $found $key]} {
            set found $sample
        }
    }
    return $found
}

proc ::margintune::quad::rms {samples key} {
    worst $samples $key
    set sum 0.0
    foreach sample $samples {
        set sum [expr {$sum + [dict get $sample $key] ** 2}]
    }
    return [expr {sqrt($sum / [llength $samples])}]
}

# The kit draws mismatch once per instance, and Magic extracts one device per
# finger, so the Monte Carlo runs on a netlist with one instance per finger.
proc ::margintune::quad::per_finger {netlist} {
    set lines {}
    foreach line [split $netlist \n] {
        if {![regexp -nocase {^(X\S+)(\s+.*\s)(sg13_\S+)(.*)$} $line -> name nets model rest]
            || ![regexp {\yng=(\d+)\y} $rest -> count] || $count <= 1} {
            lappend lines $line
            continue
        }
        if {![regexp {\yw=(\S+)} $rest -> width]} {
            fail "per finger: '$line' has fingers and no width"
        }
        set finger [expr {[::margintune::util::si $width] / $count}]
        if {[regexp {\ym=(\S+)} $rest -> multiple] && $multiple ne "1"} {
            fail "per finger: '$line' has m=$multiple"
        }
        for {set index 1} {$index <= $count} {incr index} {
            set part [regsub {\yw=\S+} $rest [format "w=%.6gu" [expr {$finger * 1e6}]]]
            lappend lines "${name}_$index$nets$model[regsub {\yng=\d+} $part ng=1]"
        }
    }
    return [join $lines \n]
}
