package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests stability]

# known loops: a transconductor into R1 and C1, a buffer, Rs and Cd on the drive side, and
# Rl with Cl on the sense side, so the sense side loads the drive side near the crossing
set loops {
    x1  {gm 1e-3 r1 100e3 c1 1.59e-12 rs 2e3 cd 0.5e-12 rl 1e6 cl 0.2e-12}
    x2  {gm 1e-3 r1 100e3 c1 1.59e-12 rs 2e3 cd 0.2e-12 rl 1e6 cl 0.02e-12}
    x3  {gm 2e-3 r1 100e3 c1 1.59e-12 rs 4e3 cd 0.3e-12 rl 50e3 cl 0.3e-12}
    vag {gm 1e-4 r1 100e3 c1 15.9e-12 rs 1e3 cd 1e-12 rl 1e6 cl 0.1e-12}
}

# the testbench's own control section, on the known loops in place of the filter
proc read_bench {} {
    set channel [open [file join $::root benches stability.sp]]
    set text [read $channel]
    close $channel
    return $text
}

proc control_section {text} {
    set first [string first ".control" $text]
    set last [string first ".endc" $text]
    if {$first < 0 || $last < $first} { error "benches/stability.sp has no control section" }
    string range $text $first [expr {$last + 4}]
}

proc known_deck {} {
    set deck "known loops\n.param loop=1 injection=1\n"
    set index 0
    foreach {name values} $::loops {
        incr index
        dict with values {}
        append deck "g$name n1_$name 0 ${name}_sense 0 $gm\n"
        append deck "r1$name n1_$name 0 $r1\nc1$name n1_$name 0 $c1\n"
        append deck "e$name n2_$name 0 n1_$name 0 1\nrs$name n2_$name $name $rs\ncd$name $name 0 $cd\n"
        append deck "rl$name ${name}_sense 0 $rl\ncl$name ${name}_sense 0 $cl\n"
        append deck "vbreak_$name $name ${name}_sense dc 0 ac {(loop==$index)*(injection==1)}\n"
        append deck "iinject_$name 0 ${name}_sense dc 0 ac {(loop==$index)*(injection==2)}\n"
    }
    append deck [control_section [read_bench]] "\n.end\n"
}

proc run_known {} {
    file mkdir $::work
    set deck [file join $::work known.sp]
    set channel [open $deck w]
    puts -nonewline $channel [known_deck]
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# complex numbers as {re im}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc parallel_rc {r c w} { cdiv [list $r 0] [list 1 [expr {$w*$r*$c}]] }

# the true return ratio, and what a voltage injection alone reads (A + Zs/Zl)
proc loop_gain {values f kind} {
    dict with values {}
    set w [expr {2*acos(-1)*$f}]
    set drive [cmul [list $gm 0] [parallel_rc $r1 $c1 $w]]
    set drive [cdiv $drive [list 1 [expr {$w*$rs*$cd}]]]
    set source [parallel_rc $rs $cd $w]
    set load [parallel_rc $rl $cl $w]
    if {$kind eq "true"} {
        return [cmul $drive [cdiv $load [cadd $load $source]]]
    }
    cadd $drive [cdiv $source $load]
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
    expr {180 - abs(atan2($im, $re)*180/acos(-1))}
}

set figures [run_known]

foreach {name values} $loops {
    tcltest::test margin_$name "the margin of loop $name is the true return ratio's" -body {
        set error [expr {[dict get $figures pm_${name}_deg] - [margin $values true]}]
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
    foreach a $margins {
        foreach b $margins {
            if {$a != $b && abs($a - $b) < 3} { incr close }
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
