# copies the generated views of a build into design/qvco, where they are committed
set out [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
set pairs {
    views/xschem   design/qvco/xschem
    views/netlist  design/qvco/xschem
    views/magic    design/qvco/magic
    spiral/models  design/qvco/models
}
foreach {from to} $pairs {
    set source [file join $out $from]
    if {![file isdirectory $source]} {
        puts stderr "update_views: $source is missing"
        exit 1
    }
    set target [file join $root $to]
    file mkdir $target
    foreach file [glob -nocomplain -directory $source -type f *] {
        file copy -force $file $target
    }
}
