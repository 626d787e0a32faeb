# Times a transient of the core bench at tt, for the seconds per simulated
# nanosecond in doc/design_review.rst. Run it after 'make build':
#   taskset -c 0 tclsh tools/core_transient.tcl build/qvco 20
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] margintune]
package require margintune

lassign $argv out length
set out [file normalize $out]
set spec [::margintune::spec::read [file join [file dirname [file dirname [file normalize [info script]]]] specs qvco_2g45.yaml]]
set deck [::margintune::util::read_file [file join $out views decks tb_core_op.spice]]
set start [string first .control $deck]
set end [string first .endc $deck]
set control ".control\ntran 2p ${length}n uic\nlet differential = v(outp) - v(outn)\nmeas tran swing pp differential from=[expr {$length / 2.0}]n to=${length}n\nmeas tran period trig differential val=0 rise=20 targ differential val=0 rise=30\nlet frequency = 10/period\nprint swing frequency\n"
set deck "[string range $deck 0 [expr {$start - 1}]]$control[string range $deck $end end]"
set deck [string map {".include corner.inc" ".include corner.inc\n.ic v(outp)=0.7 v(outn)=0.4"} $deck]

set predictions [::margintune::util::read_dict [file join $out size predictions.tcl] predictions]
set design [::margintune::util::read_dict [file join $out size design.tcl] design]
set corner [::margintune::spec::corner $spec tt]
set include [::margintune::core::corner_include $spec $out $corner [dict get $predictions corner tt] 15 \
    [dict get $design plan] [dict get $predictions fill] [dict get $predictions load] tt]
set begin [clock milliseconds]
set values [::margintune::ngspice::run [file join $out bench transient] $deck {swing frequency} "" [dict create corner.inc $include]]
set seconds [expr {([clock milliseconds] - $begin) / 1000.0}]
puts [format "core bench transient: %s ns in %.2f s, %.3f s per simulated ns, swing %.3f V, frequency %.4g Hz" \
    $length $seconds [expr {$seconds / $length}] [dict get $values swing] [dict get $values frequency]]
