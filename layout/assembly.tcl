foreach cell {dvcc dvcc_summer khn_rc} {
    load $cell
    select top cell
    set bounds($cell) [box values]
}
cellname create kaglif_core
load kaglif_core

# instance, cell, and the bus line that each port of the cell lands on
set instances {
    xu1 dvcc_summer {y1 a y2 c1 ref vag x x1 xs x1:s zp1 c1 zp2 ihp zn vss ib ib1 it it1 vdd vdd vss vss}
    xu2 dvcc {y1 c1 y2 vag ref vag x x2 xs x2:s zp1 c2 zp2 ibp zn vss ib ib2 it it2 vdd vdd vss vss}
    xu3 dvcc {y1 c2 y2 vag ref vag x x3 xs x3:s zp1 ilp zp2 vss zn a ib ib3 it it3 vdd vdd vss vss}
    xrc khn_rc {a a c1 c1 c2 c2 x1 x1 x1:s x1:s x2 x2 x2:s x2:s x3 x3 x3:s x3:s vag vag vss vss}
}

# bus lines between the conveyors and khn_rc, left to right; x and its sense line
# join only at the resistor. Each shield is a vss line as long as its two neighbours.
set bus {
    x1 x1:s shield x2 x2:s shield x3 x3:s shield a shield c1 shield c2 shield vag shield
    ihp shield ibp shield ilp shield ib1 ib2 ib3 it1 it2 it3 {vdd 2.0} {vss 2.0}
}
set ports {a ilp ibp ihp vag ib1 ib2 ib3 it1 it2 it3 vdd vss}
set right $edges(dvcc)
set places {}
set bx [expr {$right + 2.0}]
foreach entry $bus {
    lassign $entry net width
    if {$width eq ""} { set width 0.4 }
    lappend places [expr {$bx + $width / 2.0}] $width
    set bx [expr {$bx + $width + 0.6}]
}
set span [expr {$bx - $right + 2.0}]

# conveyors stacked upwards from u3, left of the bus; khn_rc mirrored right of it, with
# its resistors level with u2, moved by steps until no stub of its own meets one of a
# conveyor on the same level
proc stubs {cell oy start nets} {
    global levels bus places
    set result {}
    foreach {port net} $nets {
        set ty [expr {$oy + [dict get $levels($cell) $port]}]
        set column [lindex $places [expr {2 * [lsearch -exact -index 0 $bus $net]}]]
        lappend result [list $net $ty [expr {$port in {vdd vss} ? 1.0 : 0.3}] $start $column]
    }
    return $result
}

proc clash {ours theirs} {
    foreach one $ours {
        lassign $one net ty tw start column
        foreach other $theirs {
            lassign $other net2 ty2 tw2 start2 column2
            set apart [expr {max($start, $column) < min($start2, $column2) || max($start2, $column2) < min($start, $column)}]
            if {$net ne $net2 && !$apart && abs($ty - $ty2) < ($tw + $tw2) / 2.0 + 0.3} { return 1 }
        }
    }
    return 0
}

lassign $bounds(dvcc) x1 y1 x2 y2
set pitch [expr {$y2 - $y1 + 3.0}]
set top [expr {3 * $pitch - 3.0}]
set stubs {}
foreach {name cell nets} $instances {
    if {$cell ne "khn_rc"} {
        set oy [expr {(3 - [string index $name 2]) * $pitch - $y1}]
        set start $right
        getcell $cell child 0 0 parent [um 0] [um $oy]
    } else {
        set start [expr {$right + $span}]
        set oy [expr {max(0.0, 1.5 * $pitch - [dict get $levels($cell) x2])}]
        while {[clash [stubs $cell $oy $start $nets] $stubs]} { set oy [expr {$oy + 0.5}] }
        getcell $cell h child 0 0 parent [um [expr {$start + $edges($cell)}]] [um $oy]
    }
    identify $name
    set stubs [concat $stubs [stubs $cell $oy $start $nets]]
}
set reach {}
foreach stub $stubs {
    lassign $stub net ty tw start
    dict lappend reach $net [list $ty $tw $start]
}

# extents of the bus lines
set high [expr {$top + 1.0}]
set bar [expr {$top + 2.0}]
foreach entry $bus {
    set net [lindex $entry 0]
    if {$net eq "shield"} continue
    set ys {}
    foreach stub [dict get $reach $net] { lappend ys [lindex $stub 0] }
    set upper [expr {$net in $ports ? $high : [tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net eq "vss"} { set upper [expr {$bar + 0.5}] }
    dict set extent $net [list [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] $upper]
}
for {set i 0} {$i < [llength $bus]} {incr i} {
    if {[lindex $bus $i] ne "shield"} continue
    lassign [dict get $extent [lindex $bus $i-1 0]] low1
    lassign [dict get $extent [lindex $bus $i+1 0]] low2
    dict set extent shield$i [list [expr {min($low1, $low2)}] [expr {$bar + 0.25}]]
}

# bus: stubs on metal3 from each track end, lines on metal4, shields tied to vss by a
# metal3 bar over the stubs
set first ""
for {set i 0} {$i < [llength $bus]} {incr i} {
    set net [lindex $bus $i 0]
    lassign [lrange $places [expr {2 * $i}] [expr {2 * $i + 1}]] bx width
    if {$net eq "shield"} {
        lassign [dict get $extent shield$i] low upper
        rect metal4 [expr {$bx - $width / 2.0}] $low [expr {$bx + $width / 2.0}] $upper
        via 3 $bx $bar 0.25 0.15
        if {$first eq ""} { set first $bx }
        continue
    }
    set length 0.0
    foreach stub [dict get $reach $net] {
        lassign $stub ty tw start
        set side [expr {$start < $bx ? -1 : 1}]
        rect metal3 [expr {$start + $side * 0.5}] [expr {$ty - $tw / 2.0}] [expr {$bx - $side * max(0.25, $width / 2.0)}] [expr {$ty + $tw / 2.0}]
        set length [expr {$length + abs($bx - $start)}]
        foreach offset [expr {$width > 1.0 ? {-0.6 0 0.6} : {0}}] {
            via 3 [expr {$bx + $offset}] $ty 0.25 0.15
        }
    }
    lassign [dict get $extent $net] low upper
    set port [lsearch -exact $ports $net]
    rect metal4 [expr {$bx - $width / 2.0}] $low [expr {$bx + $width / 2.0}] $upper
    puts [format "route %s %.1f um" $net [expr {$length + $upper - $low}]]
    if {$port >= 0} {
        box values [um [expr {$bx - 0.1}]] [um [expr {$high - 0.3}]] [um [expr {$bx + 0.1}]] [um [expr {$high - 0.1}]]
        label $net c metal4
        port make [expr {$port + 1}]
    }
    if {$net eq "vss"} {
        foreach offset {-0.6 0 0.6} { via 3 [expr {$bx + $offset}] $bar 0.25 0.15 }
        rect metal3 [expr {$first - 0.25}] [expr {$bar - 0.15}] [expr {$bx + $width / 2.0}] [expr {$bar + 0.15}]
    }
}
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "kaglif_core %.1f um by %.1f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
