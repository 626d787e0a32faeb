package require yaml

namespace eval ::margintune::spec {
    namespace import ::margintune::util::fail

    # key, kind and unit of every top-level entry
    variable keys {
        centre_frequency {quantity Hz}
        band             {pair Hz}
        coarse_span      {percent}
        core_current_max {quantity A}
        loop_gain_min    {plain}
        loop_gain_margin {percent}
        phase_noise      {noise}
        sequence         {choice {i_leads_q q_leads_i}}
        supply           {quantity V}
        iref             {quantity A}
        kit              {kit}
        corners          {names}
        corner           {corners}
    }
    variable required {centre_frequency band coarse_span core_current_max loop_gain_min
        loop_gain_margin phase_noise sequence supply iref kit corners corner}
    variable corner_keys {process vdd temp cap res}
    variable processes {tt ss ff sf fs}
    variable passives {typ bcs wcs}
}

# line of a key, searched from a given line on
proc ::margintune::spec::line_of {lines key {from 1}} {
    set number 0
    foreach line $lines {
        incr number
        if {$number < $from} {
            continue
        }
        if {[regexp "^\\s*(-\\s*)?[list $key]\\s*:" $line]} {
            return $number
        }
        if {[regexp "\[\{,\]\\s*[list $key]\\s*:" $line]} {
            return $number
        }
    }
    return 0
}

proc ::margintune::spec::complain {path lines key message {from 1}} {
    set line [line_of $lines $key $from]
    fail "$path line $line: key '$key': $message"
}

# a quantity keeps its unit: an SI prefix or the unit name, never a bare number
proc ::margintune::spec::quantity {text unit} {
    set text [string trim $text]
    set pattern "^(\[-+\]?\[0-9.\]+(?:\[eE\]\[-+\]?\[0-9\]+)?)\\s*(\[TGMkmunpf\]?)(?:$unit)?\$"
    if {![regexp $pattern $text -> number prefix]} {
        return -code error "'$text' is not a value in $unit"
    }
    if {$prefix eq "" && ![string match "*$unit" $text]} {
        return -code error "'$text' has no unit, write it in $unit or with an SI prefix"
    }
    if {![string is double -strict $number]} {
        return -code error "'$text' is not a number"
    }
    return [::margintune::util::si "$number$prefix"]
}

proc ::margintune::spec::percent {text} {
    if {![regexp {^\s*([0-9.]+)\s*%\s*$} $text -> number] || ![string is double -strict $number]} {
        return -code error "'$text' has no unit, write it as a percentage such as 18%"
    }
    return [expr {double($number)}]
}

proc ::margintune::spec::temperature {text} {
    if {![regexp {^\s*([-+]?[0-9.]+)\s*C\s*$} $text -> number] || ![string is double -strict $number]} {
        return -code error "'$text' has no unit, write it in degrees such as 27C"
    }
    return [expr {double($number)}]
}

proc ::margintune::spec::kit_path {text} {
    set path $text
    if {[regexp {^\$([A-Za-z_]+)(.*)$} $text -> variable rest]} {
        if {![info exists ::env($variable)]} {
            return -code error "'$text' names \$$variable, which is not set"
        }
        set path $::env($variable)$rest
    }
    foreach need {libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/ngspice/osdi/psp103.osdi libs.tech/ngspice/.spiceinit} {
        if {![file exists [file join $path $need]]} {
            return -code error "'$text' holds no SG13G2 ngspice models ($need is missing)"
        }
    }
    return [file normalize $path]
}

proc ::margintune::spec::read {path} {
    if {![file readable $path]} {
        fail "specification $path cannot be read"
    }
    set text [::margintune::util::read_file $path]
    set lines [split $text \n]
    if {[catch {::yaml::yaml2dict -stream $text} raw]} {
        fail "$path: not YAML: $raw"
    }
    set first [lsearch -inline -regexp $lines {^\s*[^#\s]}]
    if {[regexp {^\s*-} $first] || [catch {dict size $raw}] || [dict size $raw] == 0} {
        fail "$path: the specification is not a mapping of keys"
    }
    return [check $path $lines $raw]
}

proc ::margintune::spec::check {path lines raw} {
    variable keys
    variable required
    set spec [dict create file [file normalize $path]]

    dict for {key value} $raw {
        if {![dict exists $keys $key]} {
            complain $path $lines $key "unknown key"
        }
    }
    foreach key $required {
        if {![dict exists $raw $key]} {
            fail "$path: key '$key' is missing"
        }
    }

    dict for {key value} $raw {
        set kind [lindex [dict get $keys $key] 0]
        set unit [lindex [dict get $keys $key] 1]
        switch -- $kind {
            quantity {
                if {[catch {quantity $value $unit} result]} {
                    complain $path $lines $key $result
                }
            }
            pair {
                if {[llength $value] != 2} {
                    complain $path $lines $key "needs two values, got [llength $value]"
                }
                set result {}
                foreach item $value {
                    if {[catch {quantity $item $unit} number]} {
                        complain $path $lines $key $number
                    }
                    lappend result $number
                }
                if {[lindex $result 0] >= [lindex $result 1]} {
                    complain $path $lines $key "the lower edge must come first"
                }
            }
            percent {
                if {[catch {percent $value} result]} {
                    complain $path $lines $key $result
                }
            }
            plain {
                if {![string is double -strict $value]} {
                    complain $path $lines $key "'$value' is not a number"
                }
                set result [expr {double($value)}]
            }
            noise {
                if {![regexp {^\s*(-[0-9.]+)\s+at\s+(\S+)\s*$} $value -> level offset]
                    || ![string is double -strict $level]
                    || [catch {quantity $offset Hz} offset_hz]} {
                    complain $path $lines $key "'$value' is not written as LEVEL at OFFSET, such as -105 at 1M"
                }
                set result [dict create dbc $level offset $offset_hz]
            }
            choice {
                if {$value ni $unit} {
                    complain $path $lines $key "'$value' is none of [join $unit {, }]"
                }
                set result $value
            }
            kit {
                if {[catch {kit_path $value} result]} {
                    complain $path $lines $key $result
                }
            }
            names {
                set result $value
            }
            corners {
                set result [check_corners $path $lines $value]
            }
        }
        dict set spec $key $result
    }

    foreach name [dict get $spec corners] {
        if {![dict exists $spec corner $name]} {
            complain $path $lines corners "corner '$name' is not defined under 'corner'"
        }
    }
    if {[llength [dict get $spec corners]] == 0} {
        complain $path $lines corners "lists no corner"
    }
    ranges $path $lines $spec
    foreach key [dict keys $raw] {
        dict set spec lines $key [line_of $lines $key]
    }
    return $spec
}

# values that read as numbers with units and still make no sense
proc ::margintune::spec::ranges {path lines spec} {
    set centre [dict get $spec centre_frequency]
    if {$centre <= 0} {
        complain $path $lines centre_frequency "must be above 0 Hz"
    }
    lassign [dict get $spec band] low high
    if {$low <= 0} {
        complain $path $lines band "must lie above 0 Hz"
    }
    set span [dict get $spec coarse_span]
    if {$span <= 0 || $span >= 100} {
        complain $path $lines coarse_span "must lie between 0 % and 100 % of the centre"
    }
    set half [expr {$centre * $span / 200.0}]
    if {$high - $low > 2.0 * $half} {
        complain $path $lines coarse_span [format "%g %% of the centre is %.1f MHz, narrower than the band's %.1f MHz" \
            $span [expr {2.0 * $half * 1e-6}] [expr {($high - $low) * 1e-6}]]
    }
    if {$low < $centre - $half || $high > $centre + $half} {
        complain $path $lines band [format "%.4f GHz to %.4f GHz does not lie inside the coarse span of %.4f GHz to %.4f GHz around the centre" \
            [expr {$low * 1e-9}] [expr {$high * 1e-9}] [expr {($centre - $half) * 1e-9}] [expr {($centre + $half) * 1e-9}]]
    }
    foreach key {core_current_max iref} {
        if {[dict get $spec $key] <= 0} {
            complain $path $lines $key "must be above 0 A"
        }
    }
    if {[dict get $spec loop_gain_min] < 1} {
        complain $path $lines loop_gain_min "must be at least 1, where an oscillator starts"
    }
    if {[dict get $spec phase_noise dbc] >= 0} {
        complain $path $lines phase_noise "the level must lie below 0 dBc/Hz"
    }
    if {[dict get $spec phase_noise offset] <= 0} {
        complain $path $lines phase_noise "the offset must be above 0 Hz"
    }

    # the kit's characterised range of its core devices
    if {[catch {kit_range [dict get $spec kit] [dict get $spec supply]} range]} {
        complain $path $lines kit $range
    }
    lassign $range vdd_low vdd_high temp_low temp_high
    set supply [dict get $spec supply]
    if {$supply < $vdd_low || $supply > $vdd_high} {
        complain $path $lines supply [format "%.3f V lies outside the kit's range of %.2f V to %.2f V" $supply $vdd_low $vdd_high]
    }
    set start [line_of $lines corner]
    dict for {name corner} [dict get $spec corner] {
        set from [line_of $lines $name $start]
        set vdd [dict get $corner vdd]
        if {$vdd < $vdd_low || $vdd > $vdd_high} {
            complain $path $lines vdd [format "corner '%s': %.3f V lies outside the kit's range of %.2f V to %.2f V" $name $vdd $vdd_low $vdd_high] $from
        }
        set temp [dict get $corner temp]
        if {$temp < $temp_low || $temp > $temp_high} {
            complain $path $lines temp [format "corner '%s': %.1f C lies outside the kit's range of %.0f C to %.0f C" $name $temp $temp_low $temp_high] $from
        }
    }
}

# Supply and temperature range of the kit's core devices, from the corners at
# which its standard cells are characterised: the slow and fast supplies
# around the typical one nearest the specification's supply.
proc ::margintune::spec::kit_range {kit supply} {
    set folder [file join $kit libs.ref sg13g2_stdcell lib]
    set found [dict create slow {} typ {} fast {}]
    set temps {}
    foreach path [glob -nocomplain -directory $folder *.lib] {
        if {[regexp {_(slow|typ|fast)_(\d+)p(\d+)V_(m?)(\d+)C\.lib$} [file tail $path] -> kind volts fraction minus degrees]} {
            dict lappend found $kind [expr {double("$volts.$fraction")}]
            lappend temps [expr {($minus eq "m" ? -1 : 1) * double($degrees)}]
        }
    }
    foreach kind {slow typ fast} {
        if {![llength [dict get $found $kind]]} {
            return -code error "no $kind corner of the kit's standard cells in $folder gives its supply range"
        }
    }
    set typical [lindex [lsort -real -command [list ::margintune::spec::nearer $supply] [dict get $found typ]] 0]
    set low [lindex [lsort -real [lmap value [dict get $found slow] {expr {$value < $typical ? $value : [continue]}}]] end]
    set high [lindex [lsort -real [lmap value [dict get $found fast] {expr {$value > $typical ? $value : [continue]}}]] 0]
    if {$low eq "" || $high eq ""} {
        return -code error "the kit's standard cells in $folder give no range around [format %.2f $typical] V"
    }
    return [list $low $high [tcl::mathfunc::min {*}$temps] [tcl::mathfunc::max {*}$temps]]
}

proc ::margintune::spec::nearer {target a b} {
    set difference [expr {abs($a - $target) - abs($b - $target)}]
    return [expr {$difference < 0 ? -1 : ($difference > 0 ? 1 : 0)}]
}

# a specification that the design cannot meet, named by its key and line
proc ::margintune::spec::unmet {spec key message} {
    set line 0
    if {[dict exists $spec lines $key]} {
        set line [dict get $spec lines $key]
    }
    return "[file tail [dict get $spec file]] line $line: key '$key': $message"
}

proc ::margintune::spec::check_corners {path lines value} {
    variable corner_keys
    variable processes
    variable passives
    set start [line_of $lines corner]
    set result [dict create]
    if {[catch {dict size $value}]} {
        complain $path $lines corner "must map corner names to their settings"
    }
    dict for {name settings} $value {
        set from [line_of $lines $name $start]
        if {[catch {dict size $settings}]} {
            complain $path $lines $name "corner settings must be a mapping" $start
        }
        dict for {key item} $settings {
            if {$key ni $corner_keys} {
                complain $path $lines $key "unknown key in corner '$name'" $from
            }
        }
        foreach key $corner_keys {
            if {![dict exists $settings $key]} {
                complain $path $lines $name "corner '$name' has no '$key'" $start
            }
        }
        set process [dict get $settings process]
        if {$process ni $processes} {
            complain $path $lines process "corner '$name': process '$process' is none of [join $processes {, }]" $from
        }
        foreach key {cap res} {
            if {[dict get $settings $key] ni $passives} {
                complain $path $lines $key "corner '$name': '[dict get $settings $key]' is none of [join $passives {, }]" $from
            }
        }
        if {[catch {quantity [dict get $settings vdd] V} vdd]} {
            complain $path $lines vdd "corner '$name': $vdd" $from
        }
        if {[catch {temperature [dict get $settings temp]} temp]} {
            complain $path $lines temp "corner '$name': $temp" $from
        }
        dict set result $name [dict create process $process vdd $vdd temp $temp \
            cap [dict get $settings cap] res [dict get $settings res]]
    }
    return $result
}

# the model library lines of one corner
proc ::margintune::spec::libraries {corner} {
    set lines {}
    lappend lines ".lib cornerMOSlv.lib mos_[dict get $corner process]"
    lappend lines ".lib cornerCAP.lib cap_[dict get $corner cap]"
    lappend lines ".lib cornerRES.lib res_[dict get $corner res]"
    return [join $lines \n]
}

proc ::margintune::spec::corner {spec name} {
    if {![dict exists $spec corner $name]} {
        fail "corner '$name' is not defined in [dict get $spec file]"
    }
    return [dict get $spec corner $name]
}
