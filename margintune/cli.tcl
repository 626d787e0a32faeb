namespace eval ::margintune::cli {
    namespace import ::margintune::util::fail
    variable steps {gmid spiral size views check report}
    variable later {
        pelgrom   {the Pelgrom fit is not written yet}
        calibrate {calibration is not written yet}
        pnoise    {phase noise is not written yet}
        quad      {the quadrature bench is not written yet}
    }
}

proc ::margintune::cli::usage {} {
    return "usage: margintune STEP --spec FILE ?--out DIR? ?--reduced?
steps: gmid spiral size views check report run"
}

proc ::margintune::cli::options {arguments} {
    set options [dict create spec "" out "" reduced 0]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --spec - --out {
                if {![llength $arguments]} {
                    fail "$option needs a value"
                }
                set arguments [lassign $arguments value]
                dict set options [string range $option 2 end] $value
            }
            --reduced {
                dict set options reduced 1
            }
            default {
                fail "unknown option '$option'\n[usage]"
            }
        }
    }
    if {[dict get $options spec] eq ""} {
        fail "--spec is needed\n[usage]"
    }
    if {[dict get $options out] eq ""} {
        dict set options out [file join build qvco]
    }
    dict set options out [file normalize [dict get $options out]]
    return $options
}

proc ::margintune::cli::step {name spec options} {
    set out [dict get $options out]
    set reduced [dict get $options reduced]
    switch -- $name {
        gmid   { ::margintune::gmid::build $spec $out $reduced }
        spiral { ::margintune::spiral::design $spec $out }
        size   { ::margintune::core::size $spec $out }
        views  {
            ::margintune::xschem::views $spec $out
            ::margintune::core::write_benches $spec $out
            ::margintune::magic::views $spec $out
        }
        check  { ::margintune::core::check $spec $out $reduced }
        report { ::margintune::report::write $spec $out }
    }
}

proc ::margintune::cli::main {arguments} {
    variable steps
    variable later
    if {![llength $arguments] || [lindex $arguments 0] in {-h --help help}} {
        puts [usage]
        return [expr {[llength $arguments] ? 0 : 2}]
    }
    set command [lindex $arguments 0]
    set code [catch {
        if {[dict exists $later $command]} {
            fail "'$command': [dict get $later $command]"
        }
        if {$command ni [concat $steps run]} {
            fail "unknown step '$command'\n[usage]"
        }
        set options [options [lrange $arguments 1 end]]

        # the whole specification is read before anything is written
        set spec [::margintune::spec::read [dict get $options spec]]
        if {$command eq "run"} {
            foreach name $steps {
                puts "margintune: $name"
                step $name $spec $options
            }
        } else {
            step $command $spec $options
        }
    } message options]
    if {$code} {
        if {[dict get $options -errorcode] eq "MARGINTUNE"} {
            puts stderr $message
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        return 1
    }
    return 0
}
