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

set cells {xdut.xcore.xu1 xdut.xcore.xrc}

tcltest::test cell-sums {each cell sums its components in power, device totals left out} -body {
    lassign [run_tool [file join $cases noise_ranked.txt] {*}$cells] status output
    set values [figures $output]
    list $status [dict get $values noise_xu1_na] [dict get $values noise_xrc_na]
} -result {0 30.000 40.000}

tcltest::test cell-sums-reversed {the same record written in the other order} -body {
    lassign [run_tool [file join $cases noise_reversed.txt] {*}$cells] status output
    set values [figures $output]
    list $status [dict get $values noise_xu1_na] [dict get $values noise_xrc_na]
} -result {0 30.000 40.000}

tcltest::test largest-device {the device with the most noise power is listed first} -body {
    lassign [run_tool [file join $cases noise_reversed.txt] {*}$cells] status output
    regexp -line {^device (\S+) (\S+) nA} $output -> name value
    list $name $value
} -result {xdut.xcore.xrc.xr1 40.000}

tcltest::test components-only {only the names that no other name extends are components} -body {
    set parts [noise_rank::components [lindex [noise_rank::read_totals [file join $cases noise_ranked.txt]] 1]]
    lsort [dict keys $parts]
} -result {{n.xdut.xcore.xrc.xr1.nr1_body thermal noise} n.xdut.xcore.xrc.xr1.nr1_flicker n.xdut.xcore.xu1.xmsp.nsg13_hv_nmos_flicker n.xdut.xcore.xu1.xmsp.nsg13_hv_nmos_idid}

tcltest::test prefix-boundary {a cell does not take the components of a cell whose name it begins} -body {
    lassign [run_tool [file join $cases noise_nested.txt] xdut.xcore.xu1 xdut.xcore.xu10] status output
    set values [figures $output]
    list $status [dict get $values noise_xu1_na] [dict get $values noise_xu10_na]
} -result {0 5.000 12.000}

tcltest::test components-short {components that do not make up the total fail} -body {
    lassign [run_tool [file join $cases noise_uneven.txt] {*}$cells] status output
    list $status [string match "noise_rank: *components give*" $output] [dict size [figures $output]]
} -result {1 1 0}

tcltest::test empty-cell {a cell with no component fails} -body {
    lassign [run_tool [file join $cases noise_ranked.txt] xdut.xcore.xu1 xdut.xcore.xu2] status output
    list $status [string match "noise_rank: *no component under xdut.xcore.xu2*" $output] [dict size [figures $output]]
} -result {1 1 0}

tcltest::test no-cells {a call without cells fails} -body {
    lassign [run_tool [file join $cases noise_ranked.txt]] status output
    list $status [string match "noise_rank: usage*" $output]
} -result {1 1}

tcltest::test missing-record {a missing record fails} -body {
    lassign [run_tool [file join $cases no_such_record.txt] {*}$cells] status output
    list $status [string match "noise_rank: noise record * not found*" $output] [dict size [figures $output]]
} -result {1 1 0}

tcltest::test garbled-record {a garbled value fails} -body {
    lassign [run_tool [file join $cases noise_garbled.txt] {*}$cells] status output
    list $status [string match "noise_rank: *garbled*" $output] [dict size [figures $output]]
} -result {1 1 0}

tcltest::test no-total {a record with no output noise fails} -body {
    lassign [run_tool [file join $cases noise_no_total.txt] {*}$cells] status output
    list $status [string match "noise_rank: *no onoise_total*" $output]
} -result {1 1}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
