package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool [file join $root tools thd.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] thd_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source $tool

# figures match within 0.05 dB
proc within_tolerance {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 0.05} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch decibel within_tolerance

proc measure_case {name args} {
    global cases
    set options [dict merge {-periods 4 -harmonics 9 -column 1} $args]
    set data [thd::read_record [file join $cases $name] [dict get $options -column]]
    lassign [thd::window [dict get $data time] [dict get $data signal] 2e6 \
        [dict get $options -periods]] period samples
    thd::measure $samples $period [dict get $options -harmonics]
}

proc figures {result} {
    lmap name {thd_dbc thd_h2_dbc thd_h3_dbc thd_worst_harmonic} {dict get $result $name}
}

proc run_tool {args} {
    global tool scratch
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [read -nonewline $channel]
    close $channel
    dict create status $status stdout $output stderr $message
}

# exit status, whether a thd_dbc line was printed, and the message
proc failure {args} {
    set run [run_tool {*}$args]
    set printed [regexp -line {^thd_dbc} [dict get $run stdout]]
    return "[dict get $run status] $printed [dict get $run stderr]"
}

proc parse_output {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# known answers
tcltest::test second-harmonic {h2 at -40 dBc over a bias current} -body {
    set result [measure_case h2_40.dat]
    list [dict get $result thd_dbc] [dict get $result thd_h2_dbc] [dict get $result thd_worst_harmonic]
} -match decibel -result {-40 -40 2}

tcltest::test third-harmonic {h3 at -50 dBc} -body {
    set result [measure_case h3_50.dat]
    list [dict get $result thd_dbc] [dict get $result thd_h3_dbc] [dict get $result thd_worst_harmonic]
} -match decibel -result {-50 -50 3}

tcltest::test second-over-third {h2 at -40 dBc and h3 at -50 dBc add in power} -body {
    figures [measure_case h2_over_h3.dat]
} -match decibel -result {-39.586 -40 -50 2}

tcltest::test third-over-second {h2 at -50 dBc and h3 at -40 dBc} -body {
    figures [measure_case h3_over_h2.dat]
} -match decibel -result {-39.586 -50 -40 3}

tcltest::test harmonic-phase {a cosine h2 gives the same figure as a sine h2} -body {
    set sine [dict get [measure_case h2_40.dat] thd_dbc]
    set cosine [dict get [measure_case h2_cosine.dat] thd_dbc]
    expr {abs($sine - $cosine) < 1e-6}
} -result 1

tcltest::test startup-left-out {a burst in the first period is outside the last four} -body {
    list [dict get [measure_case startup.dat] thd_dbc] \
        [expr {[dict get [measure_case startup.dat -periods 5] thd_dbc] > -30}]
} -match decibel -result {-40 1}

tcltest::test column-choice {column 2 is the load and column 1 the clean input} -body {
    list [dict get [measure_case two_columns.dat -column 2] thd_dbc] \
        [expr {[dict get [measure_case two_columns.dat -column 1] thd_dbc] < -150}]
} -match decibel -result {-40 1}

tcltest::test no-header {a record without the header line of names} -body {
    dict get [measure_case no_header.dat] thd_dbc
} -match decibel -result -40

tcltest::test harmonic-sum {direct DFT amplitude of a cosine over a bias} -body {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set index 0} {$index < 400} {incr index} {
        lappend samples [expr {5.0 + 3.0 * cos(2.0 * $pi * 2 * $index / 100)}]
    }
    list [expr {abs([thd::harmonic $samples 100 2] - 3.0) < 1e-12}] \
        [expr {[thd::harmonic $samples 100 1] < 1e-12}]
} -result {1 1}

tcltest::test read-header {the header is skipped and the rows are read} -body {
    set data [thd::read_record [file join $cases h2_40.dat]]
    list [llength [dict get $data time]] [expr {[lindex [dict get $data time] 1] == 2.5e-9}] \
        [expr {[lindex [dict get $data signal] 0] == 2e-5}]
} -result {1001 1 1}

# records that must fail
tcltest::test missing-record {a missing record fails} -body {
    failure tests/cases/missing.dat 2e6
} -match glob -result {1 0 thd: record tests/cases/missing.dat not found}

tcltest::test empty-record {an empty record fails} -body {
    failure tests/cases/empty.dat 2e6
} -match glob -result {1 0 thd: *empty.dat holds no data rows}

tcltest::test header-only {a record of names alone fails} -body {
    failure tests/cases/header_only.dat 2e6
} -match glob -result {1 0 thd: *holds no data rows}

tcltest::test garbled-record {a non-numeric field fails} -body {
    failure tests/cases/garbled.dat 2e6
} -match glob -result {1 0 thd: *line 502 has a non-numeric field "abc"}

tcltest::test column-count {a row with a missing field fails} -body {
    failure tests/cases/columns.dat 2e6
} -match glob -result {1 0 thd: *line 502 has a column count of 1 instead of 2}

tcltest::test short-record {three periods cannot give the last four} -body {
    failure tests/cases/short.dat 2e6
} -match glob -result {1 0 thd: record holds 601 samples, fewer than the 800 of 4 whole periods}

tcltest::test uneven-step {a record that was not linearized fails} -body {
    failure tests/cases/uneven.dat 2e6
} -match glob -result {1 0 thd: time step is not uniform*}

tcltest::test fractional-period {a step that does not divide the period fails} -body {
    failure tests/cases/fraction.dat 2e6
} -match glob -result {1 0 thd: *spans 199.5000 steps*not a whole number}

tcltest::test flat-record {a record without a fundamental fails} -body {
    failure tests/cases/flat.dat 2e6
} -match glob -result {1 0 thd: fundamental amplitude is zero*}

tcltest::test bad-arguments {bad arguments fail} -body {
    list [failure] \
        [failure tests/cases/h2_40.dat abc] \
        [failure tests/cases/h2_40.dat 2e6 -periods 0] \
        [failure tests/cases/h2_40.dat 2e6 -harmonics 2] \
        [failure tests/cases/h2_40.dat 2e6 -column 2] \
        [failure tests/cases/h2_40.dat 2e6 -window 4]
} -match glob -result [list \
    {1 0 thd: usage: *} \
    {1 0 thd: fundamental must be a positive frequency*} \
    {1 0 thd: -periods needs a positive integer*} \
    {1 0 thd: harmonics must be at least 3*} \
    {1 0 thd: *has no data column 2} \
    {1 0 thd: unknown option "-window"*}]

# main entry point
tcltest::test end-to-end {the script prints every figure as name = number} -body {
    set run [run_tool tests/cases/h2_over_h3.dat 2e6]
    set result [parse_output [dict get $run stdout]]
    list [dict get $run status] [dict get $run stderr] [dict keys $result] \
        [dict get $result thd_dbc] [dict get $result thd_worst_harmonic]
} -result {0 {} {thd_dbc thd_h2_dbc thd_h3_dbc thd_worst_harmonic} -39.586 2}

tcltest::test signoff-folder {a relative record is also looked up in SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $cases
} -body {
    list [dict get [parse_output [dict get [run_tool h3_50.dat 2e6] stdout]] thd_dbc] \
        [failure missing.dat 2e6]
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result [list -50.000 "1 0 thd: record missing.dat not found here or in $cases"]

# committed records
tcltest::test cases-current {the generator writes exactly the committed records} -body {
    set fresh [file join $scratch cases]
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $fresh
    set names [lsort [glob -tails -directory $cases *.dat]]
    set differing {}
    foreach name $names {
        foreach folder [list $cases $fresh] {
            set channel [open [file join $folder $name] rb]
            set text($folder) [read $channel]
            close $channel
        }
        if {$text($cases) ne $text($fresh)} {
            lappend differing $name
        }
    }
    list [expr {$names eq [lsort [glob -tails -directory $fresh *.dat]]}] $differing
} -result {1 {}}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
file delete -force $scratch
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
