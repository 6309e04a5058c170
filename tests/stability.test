package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests stability]
source [file join $root tools model_fit.tcl]
namespace import model_fit::*

# known loops: a transconductor into R1 and C1, a buffer, Rs and Cd on the drive side, and
# Rl with Cl on the sense side, so the sense side loads the drive side near the crossing
set loops {
    x1  {gm 1e-3 r1 100e3 c1 1.59e-12 rs 2e3 cd 0.5e-12 rl 1e6 cl 0.2e-12}
    x2  {gm 1e-3 r1 100e3 c1 1.59e-12 rs 2e3 cd 0.2e-12 rl 1e6 cl 0.02e-12}
    x3  {gm 2e-3 r1 100e3 c1 1.59e-12 rs 4e3 cd 0.3e-12 rl 50e3 cl 0.3e-12}
    vag {gm 1e-4 r1 100e3 c1 15.9e-12 rs 1e3 cd 1e-12 rl 1e6 cl 0.1e-12}
}

# the testbench's own control section, on the known loops in place of the filter
proc read_bench {} { read_text [file join $::root benches stability.sp] }

proc control_section {text} {
    set first [string first ".control" $text]
    set last [string first ".endc" $text]
    if {$first < 0 || $last < $first} { error "benches/stability.sp has no control section" }
    string range $text $first [expr {$last + 4}]
}

proc known_deck {} {
    set deck "known loops\n"
    foreach {name values} $::loops {
        dict with values {}
        append deck "g$name n1_$name 0 ${name}_sense 0 $gm\n"
        append deck "r1$name n1_$name 0 $r1\nc1$name n1_$name 0 $c1\n"
        append deck "e$name n2_$name 0 n1_$name 0 1\nrs$name n2_$name $name $rs\ncd$name $name 0 $cd\n"
        append deck "rl$name ${name}_sense 0 $rl\ncl$name ${name}_sense 0 $cl\n"
        append deck "vbreak_$name $name ${name}_sense dc 0 ac 0\n"
        append deck "iinject_$name 0 ${name}_sense dc 0 ac 0\n"
    }
    append deck [control_section [read_bench]] "\n.end\n"
}

proc run_known {} {
    set deck [file join $::work known.sp]
    write_text $deck [known_deck]
    exec ngspice -b $deck 2>@1
}

# complex numbers as {re im}, with the model fit's arithmetic
proc parallel_rc {r c f} { div [list $r 0] [add {1 0} [scale [jw $f] [expr {$r*$c}]]] }

# the true return ratio, and what a voltage injection alone reads (A + Zs/Zl)
proc loop_gain {values f kind} {
    dict with values {}
    set drive [mul [list $gm 0] [parallel_rc $r1 $c1 $f]]
    set drive [div $drive [add {1 0} [scale [jw $f] [expr {$rs*$cd}]]]]
    set source [parallel_rc $rs $cd $f]
    set load [parallel_rc $rl $cl $f]
    if {$kind eq "true"} {
        return [mul $drive [div $load [add $load $source]]]
    }
    add $drive [div $source $load]
}

proc magnitude {z} { expr {hypot([lindex $z 0], [lindex $z 1])} }

proc margin {values kind} {
    set low 1e3
    set high 5e9
    for {set step 0} {$step < 100} {incr step} {
        set middle [expr {sqrt($low*$high)}]
        if {[magnitude [loop_gain $values $middle $kind]] > 1} { set low $middle } else { set high $middle }
    }
    lassign [loop_gain $values $low $kind] re im
    expr {180 - abs(atan2($im, $re)*180/$model_fit::pi)}
}

set log [run_known]

foreach {name values} $loops {
    tcltest::test margin_$name "the margin of loop $name is the true return ratio's" -body {
        set error [expr {[figure $log pm_${name}_deg] - [margin $values true]}]
        expr {abs($error) < 0.1 ? "ok" : "off by $error deg"}
    } -result ok
}

tcltest::test loading_matters {a voltage injection alone would misread loop x1 by over 3 deg} -body {
    set values [dict get $loops x1]
    expr {abs([margin $values true] - [margin $values voltage]) > 3}
} -result 1

tcltest::test margins_unequal {the four known margins differ by over 3 deg pairwise} -body {
    set margins {}
    foreach {name values} $loops { lappend margins [margin $values true] }
    set close 0
    for {set i 0} {$i < [llength $margins]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $margins]} {incr j} {
            if {abs([lindex $margins $i] - [lindex $margins $j]) < 3} { incr close }
        }
    }
    set close
} -result 0

tcltest::test no_control {a testbench without its control section fails} -body {
    set text [string map {.control "* control"} [read_bench]]
    list [catch {control_section $text} message] $message
} -result {1 {benches/stability.sp has no control section}}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
