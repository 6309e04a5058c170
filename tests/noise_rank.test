package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool [file join $root tools noise_rank.tcl]
set cases [file join $root tests cases]
source $tool

proc run_tool {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output]
    list $status $output
}

# lines of the form 'name = value' as a dict
proc figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

tcltest::test ranked-order {largest three devices, parts left out} -body {
    lassign [run_tool [file join $cases noise_ranked.txt]] status output
    set values [figures $output]
    list $status [dict get $values noise_top1_na] [dict get $values noise_top2_na] [dict get $values noise_top3_na]
} -result {0 30.000 20.000 10.000}

tcltest::test ranked-names {largest device named by its instance} -body {
    lassign [run_tool [file join $cases noise_ranked.txt]] status output
    regexp -line {^largest 1: (\S+) } $output -> name
    set name
} -result xdut.xcore.xu1.xmsp

tcltest::test reversed-order {the same devices written in the other order} -body {
    lassign [run_tool [file join $cases noise_reversed.txt]] status output
    set values [figures $output]
    regexp -line {^largest 1: (\S+) } $output -> name
    list $status $name [dict get $values noise_top1_na] [dict get $values noise_top2_na] [dict get $values noise_top3_na]
} -result {0 xdut.xcore.xu3.xmxp 30.000 20.000 10.000}

tcltest::test named-resistor {a named rppd resistor prints its own figure} -body {
    lassign [run_tool [file join $cases noise_ranked.txt] xdut.xcore.xrc.xr1] status output
    list $status [dict get [figures $output] noise_xr1_na]
} -result {0 20.000}

tcltest::test part-not-device {a large part does not count as a device} -body {
    set ranked [noise_rank::devices [lindex [noise_rank::read_totals [file join $cases noise_reversed.txt]] 1]]
    lmap entry $ranked {noise_rank::instance [lindex $entry 0]}
} -result {xdut.xcore.xu3.xmxp xdut.xcore.xu2.xmxn xdut.xcore.xrc.xr1 xdut.xcore.xu1.xmsp}

tcltest::test missing-record {a missing record fails} -body {
    lassign [run_tool [file join $cases no_such_record.txt]] status output
    list $status [string match "noise_rank: noise record * not found*" $output] [dict size [figures $output]]
} -result {1 1 0}

tcltest::test garbled-record {a garbled value fails} -body {
    lassign [run_tool [file join $cases noise_garbled.txt]] status output
    list $status [string match "noise_rank: *garbled*" $output] [dict size [figures $output]]
} -result {1 1 0}

tcltest::test no-total {a record with no output noise fails} -body {
    lassign [run_tool [file join $cases noise_no_total.txt]] status output
    list $status [string match "noise_rank: *no onoise_total*" $output]
} -result {1 1}

tcltest::test unknown-device {a named device that is not in the record fails} -body {
    lassign [run_tool [file join $cases noise_ranked.txt] xdut.xcore.xrc.xr9] status output
    list $status [string match "noise_rank: *no device*" $output] [dict size [figures $output]]
} -result {1 1 0}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
