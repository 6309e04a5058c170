package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set cases [file join $root tests cases]
source [file join $root tools full_scale.tcl]

proc case {name} {
    global cases
    full_scale::read_text [file join $cases $name]
}

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

proc result {name mhz} {
    set result [full_scale::read_run [case $name] $mhz]
    dict set result problems {}
    return $result
}

# a build folder of two corners at 5 and 20 MHz, as signoff sim and tools/full_scale.tcl leave it
proc make_folder {folder corners} {
    file delete -force $folder
    file mkdir $folder
    foreach {corner log runs} $corners {
        file copy [file join $::cases $log] [file join $folder $corner.log]
        foreach {mhz run} $runs {
            set place [file join $folder $corner spec full_scale ${corner}_frequency_[expr {$mhz * 1e6}]]
            file mkdir $place
            set channel [open [file join $place run.sp] w]
            puts $channel "* run at $corner\n.param frequency=20meg\n.param frequency=[expr {$mhz * 1e6}]\n.end"
            close $channel
            file copy [file join $::cases $run] [file join $place run.log]
        }
    }
}

set full_scale::frequencies {5 20}
set full_scale::corners {tt slow}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] full_scale_test_[pid]]
file mkdir $scratch

tcltest::test figures-known {a run log gives its twelve figures as printed} -body {
    set figures [full_scale::read_figures [case full_scale_slow_20.log] 20]
    list [dict size $figures] [dict get $figures limit_ua] [dict get $figures small_ua] [dict get $figures spread25_ua]
} -result {12 48.4375 50.8579 5.87178E-07}

tcltest::test figures-missing {a missing figure fails} -body {
    failure {full_scale::read_figures [case full_scale_missing.log] 20}
} -result {1 {no fs20_limit_ua}}

tcltest::test figures-garbled {a garbled figure line fails} -body {
    failure {full_scale::read_figures [case full_scale_garbled.log] 20}
} -result {1 {unparsed line "fs20_limit_ua = 48.43.75"}}

tcltest::test tones-garbled {a garbled tone line fails} -body {
    lindex [failure {full_scale::read_run [case full_scale_garbled_tone.log] 20}] 0
} -result 1

tcltest::test figures-twice-up {a figure printed twice with a larger second value fails} -body {
    failure {full_scale::read_figures [case full_scale_twice_up.log] 20}
} -result {1 {fs20_limit_ua printed twice, as 48.4375 and 53.125}}

tcltest::test figures-twice-down {a figure printed twice with a smaller second value fails} -body {
    failure {full_scale::read_figures [case full_scale_twice_down.log] 20}
} -result {1 {fs20_limit_ua printed twice, as 53.125 and 48.4375}}

tcltest::test figures-other-frequency {a figure of another frequency fails} -body {
    lindex [failure {full_scale::read_figures [case full_scale_wrong_frequency.log] 10}] 0
} -result 1

tcltest::test limit-against-tones {a limit that the tone runs do not give fails} -body {
    failure {full_scale::read_run [case full_scale_wrong_limit.log] 20}
} -result {1 {fs20_limit_ua is 53.125, but the largest tone within 1 dB is 48.4375}}

tcltest::test bracket-both-orders {the bracket does not depend on the order of the tones} -body {
    set tones [full_scale::read_tones [case full_scale_slow_20.log]]
    list [full_scale::bracket $tones] [full_scale::bracket [lreverse $tones]]
} -result {{48.4375 53.125} {48.4375 53.125}}

tcltest::test bracket-open {a bracket whose largest tone stays within 1 dB has no upper end} -body {
    dict get [full_scale::read_run [case full_scale_open_5.log] 5] outside
} -result {}

tcltest::test least-both-orders {the least limit does not depend on the order of the corners} -body {
    set slow [result full_scale_slow_20.log 20]
    set fast [result full_scale_fast_20.log 20]
    list [full_scale::least_cell [list slow $slow fast $fast]] [full_scale::least_cell [list fast $fast slow $slow]]
} -result {{48.44 (slow)} {48.44 (slow)}}

tcltest::test least-open {an open corner gives way to a closed one in either order} -body {
    set open [result full_scale_open_5.log 5]
    set closed [result full_scale_tt_5.log 5]
    list [full_scale::least_cell [list slow $open tt $closed]] [full_scale::least_cell [list tt $closed slow $open]] \
        [full_scale::least_cell [list slow $open]]
} -result {{150 (tt)} {150 (tt)} {above 200, open}}

tcltest::test least-failed {a failed corner leaves the least limit failed, never a number} -body {
    set closed [result full_scale_tt_5.log 5]
    set failed [dict create figures {} tones {} outside "" problems {{no run.log}}]
    list [full_scale::least_cell [list tt $closed slow $failed]] [full_scale::limit_cell $failed] \
        [full_scale::gain_cell $failed]
} -result {{failed (slow)} failed failed}

tcltest::test gap-both-orders {the widest bracket does not depend on the order of the runs} -body {
    set slow [result full_scale_slow_20.log 20]
    set tt [result full_scale_tt_5.log 5]
    list [full_scale::widest_gap [dict create slow [dict create 20 $slow] tt [dict create 5 $tt]]] \
        [full_scale::widest_gap [dict create tt [dict create 5 $tt] slow [dict create 20 $slow]]]
} -result {12.5 12.5}

tcltest::test table-known {known logs give the limit and gain tables} -body {
    set results [dict create \
        tt [dict create 5 [result full_scale_tt_5.log 5] 20 [result full_scale_fast_20.log 20]] \
        slow [dict create 5 [result full_scale_open_5.log 5] 20 [result full_scale_slow_20.log 20]]]
    list [lrange [full_scale::limit_table $results] 4 end] [lrange [full_scale::gain_table $results] 4 end]
} -result [list [list "   * - Frequency (MHz)" "     - tt" "     - slow" "     - Least (corner)" \
        "   * - 5" "     - 150" "     - above 200, open (no steady tone at 100)" "     - 150 (tt)" \
        "   * - 20" "     - 81.25" "     - 48.44" "     - 48.44 (slow)" ""] \
    [list "   * - Frequency (MHz)" "     - tt" "     - slow" \
        "   * - 5" "     - -0.08" "     - -0.07" \
        "   * - 20" "     - -1.03" "     - -5.87" ""]]

tcltest::test record-known {a build folder of known runs gives the document, with every cell filled} -body {
    set folder [file join $scratch known]
    make_folder $folder {
        tt full_scale_corner_tt.log {5 full_scale_tt_5.log 20 full_scale_fast_20.log}
        slow full_scale_corner_slow.log {5 full_scale_open_5.log 20 full_scale_slow_20.log}
    }
    set document [file join $scratch known.rst]
    full_scale::record $folder $document {}
    set text [full_scale::read_text $document]
    list [string match "*   * - 20\n     - 81.25\n     - 48.44\n     - 48.44 (slow)\n*" $text] \
        [string match "*Every run printed all its figures.*" $text] \
        [string match "*above 200 uA peak: slow at 5 MHz.*" $text] \
        [string match "*slow at 5 MHz and 100 uA (2.5 uA apart*" $text] \
        [string match "*dvcc, dvcc_summer and khn_rc are the netlists that Magic extracts*" $text] \
        [string match "*signoff sim crossings/full_scale.toml full_scale --corner slow*" $text]
} -result {1 1 1 1 1 1}

tcltest::test record-voided {a voided run fails the record and stands as failed in the document} -body {
    set folder [file join $scratch voided]
    make_folder $folder {
        tt full_scale_corner_tt.log {5 full_scale_tt_5.log 20 full_scale_fast_20.log}
        slow full_scale_corner_slow_voided.log {5 full_scale_open_5.log 20 full_scale_slow_20.log}
    }
    set document [file join $scratch voided.rst]
    set outcome [failure {full_scale::record $folder $document {}}]
    set text [full_scale::read_text $document]
    list $outcome [string match "*   * - 20\n     - 81.25\n     - failed\n     - failed (slow)\n*" $text] \
        [string match "*The run at slow and 20 MHz failed: signoff reports the run as: ngspice:*" $text]
} -result {{1 {1 runs failed or printed too few figures}} 1 1}

tcltest::test record-missing-figure {a run log without a figure fails the record} -body {
    set folder [file join $scratch missing]
    make_folder $folder {
        tt full_scale_corner_tt.log {5 full_scale_tt_5.log 20 full_scale_fast_20.log}
        slow full_scale_corner_slow.log {5 full_scale_open_5.log 20 full_scale_missing.log}
    }
    set document [file join $scratch missing.rst]
    set outcome [failure {full_scale::record $folder $document {}}]
    list $outcome [string match "*The run at slow and 20 MHz failed: no fs20_limit_ua.*" [full_scale::read_text $document]]
} -result {{1 {1 runs failed or printed too few figures}} 1}

tcltest::test record-two-designs {corners that simulated different netlists fail the record} -body {
    set folder [file join $scratch designs]
    make_folder $folder {
        tt full_scale_corner_tt.log {5 full_scale_tt_5.log 20 full_scale_fast_20.log}
        slow full_scale_corner_slow.log {5 full_scale_open_5.log 20 full_scale_slow_20.log}
    }
    foreach {corner text} {tt "* dvcc as drawn" slow "* dvcc redrawn"} {
        file mkdir [file join $folder $corner netlists]
        set channel [open [file join $folder $corner netlists dvcc.spice] w]
        puts $channel $text
        close $channel
    }
    set document [file join $scratch designs.rst]
    set outcome [failure {full_scale::record $folder $document {}}]
    list [lindex $outcome 0] [string match "*Run failure: the runs do not share one design, because the netlists of slow*" \
        [full_scale::read_text $document]]
} -result {1 1}

tcltest::test record-missing-run {a missing run folder and a missing corner log fail the record} -body {
    set folder [file join $scratch absent]
    make_folder $folder {
        tt full_scale_corner_tt.log {5 full_scale_tt_5.log}
    }
    set document [file join $scratch absent.rst]
    set outcome [failure {full_scale::record $folder $document {}}]
    set text [full_scale::read_text $document]
    list $outcome [string match "*The run at tt and 20 MHz failed: 0 run folders for 20 MHz, not one.*" $text] \
        [string match "*The run at slow and 5 MHz failed: no log *slow.log.*" $text]
} -result {{1 {3 runs failed or printed too few figures}} 1 1}

if {![info exists env(FULL_SCALE_KEEP)]} {
    file delete -force $scratch
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
