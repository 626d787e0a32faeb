source [file join [file dirname [info script]] common.tcl]

set cases [file join $::test_root tests cases spec]

# a copy of the good file with one line replaced
proc variant {name from to} {
    set text [::margintune::util::read_file [file join $::cases good.yaml]]
    if {[string first $from $text] < 0} {
        error "variant $name: '$from' is not in good.yaml"
    }
    set path [file join $::test_build spec $name.yaml]
    ::margintune::util::write_file $path [string map [list $from $to] $text]
    return $path
}

test spec-good-1 {the default specification reads} -body {
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    list [dict get $spec centre_frequency] [dict get $spec band] [dict get $spec coarse_span] \
        [dict get $spec core_current_max] [dict get $spec corner ss_hot vdd] [dict get $spec corner ff_cold temp]
} -result {2450000000.0 {2400000000.0 2483500000.0} 18.0 0.006 1.14 -40.0}

test spec-good-2 {the default specification holds the locked corners and the crossings} -body {
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    dict get $spec corners
} -result {tt ss_hot ff_cold ss_cold ff_hot_low sf fs ss_mim_bcs ff_mim_wcs}

test spec-good-3 {a unit written in full reads the same as a prefix} -body {
    set path [variant unit_full "centre_frequency: 2.45G" "centre_frequency: 2450MHz"]
    dict get [::margintune::spec::read $path] centre_frequency
} -result 2450000000.0

test spec-unknown-1 {an unknown key names the key and its line} -body {
    set path [variant unknown "sequence: i_leads_q" "sequence: i_leads_q\nsequense: q_leads_i"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 9: key 'sequense': unknown key"

test spec-unknown-2 {an unknown corner setting names the key and its line} -body {
    set path [variant corner_key "fs:         \{process: fs," "fs:         \{proces: fs,"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 22: key 'proces': unknown key in corner 'fs'"

test spec-unit-1 {a frequency without its unit fails} -body {
    set path [variant no_unit "centre_frequency: 2.45G" "centre_frequency: 2.45"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 1: key 'centre_frequency': '2.45' has no unit*"

test spec-unit-2 {a supply without its unit fails} -body {
    set path [variant no_volt "tt:         \{process: tt, vdd: 1.20V" "tt:         \{process: tt, vdd: 1.20"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 16: key 'vdd': corner 'tt': '1.20' has no unit*"

test spec-unit-3 {a temperature without its unit fails} -body {
    set path [variant no_degree "temp: 85C, cap: wcs, res: wcs" "temp: 85, cap: wcs, res: wcs"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 17: key 'temp': corner 'ss_hot': '85' has no unit*"

test spec-unit-4 {a span without its percent sign fails} -body {
    set path [variant no_percent "coarse_span: 18%" "coarse_span: 18"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 3: key 'coarse_span': '18' has no unit*"

test spec-kit-1 {a kit path that holds no SG13G2 models fails} -body {
    set path [variant nokit {kit: $PDK_ROOT/ihp-sg13g2} {kit: $PDK_ROOT/nokit}]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 11: key 'kit': '\$PDK_ROOT/nokit' holds no SG13G2 ngspice models*"

test spec-corner-1 {a corner that is not defined fails} -body {
    set path [variant undefined "corners: \[tt, ss_hot," "corners: \[tt, ss_warm, ss_hot,"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 13: key 'corners': corner 'ss_warm' is not defined*"

test spec-corner-2 {an unknown process fails} -body {
    set path [variant process "sf:         \{process: sf" "sf:         \{process: xx"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 21: key 'process': corner 'sf': process 'xx' is none of*"

test spec-garbled-1 {a file that is not a mapping fails} -body {
    set path [file join $::test_build spec garbled.yaml]
    ::margintune::util::write_file $path "- just\n- a list\n"
    failure {::margintune::spec::read $path}
} -match glob -result "*not a mapping of keys*"

test spec-missing-1 {a missing file fails} -body {
    failure {::margintune::spec::read [file join $::test_build spec absent.yaml]}
} -match glob -result "*cannot be read*"

test spec-missing-2 {a missing key fails} -body {
    set path [variant no_iref "iref: 50u\n" ""]
    failure {::margintune::spec::read $path}
} -match glob -result "*key 'iref' is missing*"

test spec-band-1 {band edges in the wrong order fail} -body {
    set path [variant band "band: \[2.40G, 2.4835G\]" "band: \[2.4835G, 2.40G\]"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 2: key 'band': the lower edge must come first*"

test spec-noise-1 {phase noise without an offset fails} -body {
    set path [variant noise "phase_noise: -105 at 1M" "phase_noise: -105"]
    failure {::margintune::spec::read $path}
} -match glob -result "*line 7: key 'phase_noise':*"

test spec-nothing-written-1 {a bad specification writes nothing to the output folder} -body {
    set path [variant nothing {kit: $PDK_ROOT/ihp-sg13g2} {kit: $PDK_ROOT/nokit}]
    set out [file join $::test_build spec out_nothing]
    file delete -force $out
    set status [catch {exec [info nameofexecutable] [file join $::test_root bin margintune] run --spec $path --out $out} message]
    list $status [file exists $out] [string match "*nokit*" $message]
} -result {1 0 1}

# ranges: each numeric key just past its limit, and just inside where the limit is the kit's
foreach {name from to message} {
    centre_zero "centre_frequency: 2.45G" "centre_frequency: 0Hz" "*line 1: key 'centre_frequency': must be above 0 Hz"
    centre_negative "centre_frequency: 2.45G" "centre_frequency: -2.45G" "*line 1: key 'centre_frequency': must be above 0 Hz"
    band_negative "band: \[2.40G, 2.4835G\]" "band: \[-2.40G, 2.4835G\]" "*line 2: key 'band': must lie above 0 Hz"
    band_outside "band: \[2.40G, 2.4835G\]" "band: \[3.00G, 3.10G\]" "*line 2: key 'band': 3.0000 GHz to 3.1000 GHz does not lie inside the coarse span of 2.2295 GHz to 2.6705 GHz*"
    band_above "band: \[2.40G, 2.4835G\]" "band: \[2.40G, 2.6706G\]" "*line 2: key 'band': * does not lie inside the coarse span*"
    span_narrow "coarse_span: 18%" "coarse_span: 1%" "*line 3: key 'coarse_span': 1 % of the centre is 24.5 MHz, narrower than the band's 83.5 MHz"
    span_zero "coarse_span: 18%" "coarse_span: 0%" "*line 3: key 'coarse_span': must lie between 0 % and 100 %*"
    span_whole "coarse_span: 18%" "coarse_span: 100%" "*line 3: key 'coarse_span': must lie between 0 % and 100 %*"
    current_zero "core_current_max: 6m" "core_current_max: 0m" "*line 4: key 'core_current_max': must be above 0 A"
    current_negative "core_current_max: 6m" "core_current_max: -6m" "*line 4: key 'core_current_max': must be above 0 A"
    gain_low "loop_gain_min: 2" "loop_gain_min: 0.99" "*line 5: key 'loop_gain_min': must be at least 1*"
    noise_zero "phase_noise: -105 at 1M" "phase_noise: -0 at 1M" "*line 7: key 'phase_noise': the level must lie below 0 dBc/Hz"
    noise_offset "phase_noise: -105 at 1M" "phase_noise: -105 at 0Hz" "*line 7: key 'phase_noise': the offset must be above 0 Hz"
    supply_high "supply: 1.2V" "supply: 1.33V" "*line 9: key 'supply': 1.330 V lies outside the kit's range of 1.08 V to 1.32 V"
    supply_low "supply: 1.2V" "supply: 1.07V" "*line 9: key 'supply': 1.070 V lies outside the kit's range of 1.08 V to 1.32 V"
    iref_zero "iref: 50u" "iref: 0u" "*line 10: key 'iref': must be above 0 A"
    corner_vdd "ff_cold:    \{process: ff, vdd: 1.26V" "ff_cold:    \{process: ff, vdd: 1.33V" "*line 18: key 'vdd': corner 'ff_cold': 1.330 V lies outside the kit's range*"
    corner_temp "temp: -40C, cap: bcs, res: bcs" "temp: -41C, cap: bcs, res: bcs" "*line 18: key 'temp': corner 'ff_cold': -41.0 C lies outside the kit's range of -40 C to 125 C"
} {
    test spec-range-$name "a value past its range fails naming the key and line: $to" -body [list \
        failure [list ::margintune::spec::read [variant range_$name $from $to]]] -match glob -result $message
}

test spec-range-inside {values just inside the kit's range and the span read} -body {
    set path [variant range_inside "supply: 1.2V" "supply: 1.32V"]
    set text [::margintune::util::read_file $path]
    ::margintune::util::write_file $path [string map {"band: \[2.40G, 2.4835G\]" "band: \[2.2295G, 2.6705G\]" "vdd: 1.26V, temp: -40C" "vdd: 1.32V, temp: -40C"} $text]
    set spec [::margintune::spec::read $path]
    list [dict get $spec supply] [dict get $spec band] [dict get $spec corner ff_cold vdd]
} -result {1.32 {2229500000.0 2670500000.0} 1.32}

test spec-range-kit {a kit folder without the characterised corners fails naming the kit key} -body {
    failure {::margintune::spec::kit_range /nokit 1.2}
} -match glob -result "*no slow corner of the kit's standard cells in /nokit/*"

test spec-range-nothing-written {a value past its range stops the command line before anything is written} -body {
    set path [variant range_cli "centre_frequency: 2.45G" "centre_frequency: 0Hz"]
    set out [file join $::test_build spec out_range]
    file delete -force $out
    set status [catch {exec [info nameofexecutable] [file join $::test_root bin margintune] size --spec $path --out $out} message]
    list $status [file exists $out] [string match "*line 1: key 'centre_frequency': must be above 0 Hz*" $message]
} -result {1 0 1}

test spec-lines-1 {the reader keeps the line of every key for later messages} -body {
    set spec [::margintune::spec::read [file join $::test_root specs qvco_2g45.yaml]]
    list [dict get $spec lines band] [dict get $spec lines core_current_max] \
        [::margintune::spec::unmet $spec coarse_span "a figure"]
} -result {2 4 {qvco_2g45.yaml line 3: key 'coarse_span': a figure}}

cleanupTests
