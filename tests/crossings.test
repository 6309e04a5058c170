package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools crossings.tcl]

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# margins as the headroom testbench prints them, U3's NMOS X cascode leaving saturation
set printed {
    margin_xu3_xmxn1_v 0.0459862
    margin_xu3_xmxnc1_v -0.169973
    margin_xu3_xmxnr_v -0.5
    margin_xu3_xmz1p_v -0.3
    margin_xu2_xmz1nc_v 0.0266181
    margin_xu3_xmqndc_v -0.171043
    margin_xu3_xmt1_v 0.0415936
    margin_xu3_xmy1_v 0.770212
    margin_xu1_xmt1_v 0.2
    vag_v 1.19791
    x3_low_v -0.455371
    c2_high_v 0.442381
    margin_nmos_x3_low_v -0.169866
    margin_pairs_c2_high_v 0.0419
}

tcltest::test worst-nmos-known {the nmos half gives its smallest x or z margin and the device} -body {
    crossings::worst $printed $crossings::nmos_half
} -result {xu3 xmxnc1 -0.169973}

tcltest::test worst-pairs-known {the input pairs give their smallest margin and the device} -body {
    crossings::worst $printed $crossings::input_pairs
} -result {xu3 xmt1 0.0415936}

tcltest::test worst-both-orders {the smaller of two unequal margins wins in either order} -body {
    list [crossings::worst {margin_xu3_xmxn1_v 0.02 margin_xu2_xmxn1_v 0.04} {xmxn[0-9]}] \
        [crossings::worst {margin_xu2_xmxn1_v 0.04 margin_xu3_xmxn1_v 0.02} {xmxn[0-9]}]
} -result {{xu3 xmxn1 0.02} {xu3 xmxn1 0.02}}

tcltest::test worst-sign {a margin below zero wins over one of the same size above it} -body {
    list [crossings::worst {margin_xu3_xmz1n_v 0.05 margin_xu3_xmz3n_v -0.05} {xmz[0-9]n}] \
        [crossings::worst {margin_xu3_xmz3n_v -0.05 margin_xu3_xmz1n_v 0.05} {xmz[0-9]n}]
} -result {{xu3 xmz3n -0.05} {xu3 xmz3n -0.05}}

tcltest::test worst-missing {a group with no printed margin fails} -body {
    failure {crossings::worst {margin_xu3_xmz1p_v 0.1 vag_v 1.2} $crossings::input_pairs}
} -result {1 {no margin of a device matching xmt[0-9], xmy[0-9], xmxs, xmref}}

tcltest::test worst-garbled {a margin that is not a number fails} -body {
    failure {crossings::worst {margin_xu3_xmt1_v 0.04.1} $crossings::input_pairs}
} -result {1 {margin_xu3_xmt1_v is not a number: "0.04.1"}}

tcltest::test summary-known {a headroom run gives one row of levels and margins} -body {
    set results [dict create headroom_slow_hot_low [dict create benches [dict create headroom $printed]]]
    lrange [crossings::headroom_summary headroom_slow_hot_low $results] end-8 end-1
} -result {{   * - headroom_slow_hot_low} {     - 1.198} {     - -0.455} {     - -0.170}\
    {     - -0.170 (xu3 xmxnc1)} {     - 0.442} {     - 0.042} {     - 0.042 (xu3 xmt1)}}

tcltest::test summary-missing {a run without levels or margins shows none, never a number} -body {
    set results [dict create headroom_tt_cold_low [dict create benches [dict create headroom {margin_devices 0}]]]
    lrange [crossings::headroom_summary headroom_tt_cold_low $results] end-7 end-1
} -result {{     - none} {     - none} {     - none} {     - none} {     - none} {     - none} {     - none}}

tcltest::test selected-pattern {a pattern picks the twelve headroom runs} -body {
    set chosen [crossings::selected {headroom_*}]
    list [llength $chosen] [lindex $chosen 0] [lindex $chosen end]
} -result {12 headroom_tt_cold_low headroom_fast}

tcltest::test selected-none {a pattern that names no run fails} -body {
    failure {crossings::selected {headroom_typical_*}}
} -result {1 {no run matches headroom_typical_*}}

tcltest::test selected-all {no pattern picks every run} -body {
    expr {[llength [crossings::selected {}]] == [llength $crossings::runs] / 6}
} -result 1

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
