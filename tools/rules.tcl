#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] gds.tcl]

# layers from the kit's layer map: Activ 1/0, nSD:block 7/21, Metal1 8/0, Metal2 10/0,
# pSD 14/0, IND 27/0, Metal3 30/0, NWell 31/0, PWell:block 46/21, Metal4 50/0, Metal5 67/0,
# TopMetal2 134/0
namespace eval rules {
    variable usage "usage: tclsh tools/rules.tcl lu_b|wide_space GDS TOP ?-require {Metal1 ...}?"
    variable layers {
        Activ 1/0 nsd_block 7/21 pSD 14/0 NWell 31/0 pwell_block 46/21 IND 27/0
        Metal1 8/0 Metal2 10/0 Metal3 30/0 Metal4 50/0 Metal5 67/0 TopMetal2 134/0
    }
    variable lu_b_limit_um 20.0
    variable lu_b_tolerance_um 0.005

    # rule, width above which a line is wide, run above which the space applies, space
    variable wide_rules {
        Metal1 {{M1.e 0.3 1.0 0.22} {M1.f 10.0 10.0 0.6}}
        Metal2 {{M2.e 0.39 1.0 0.24} {M2.f 10.0 10.0 0.6}}
        Metal3 {{M3.e 0.39 1.0 0.24} {M3.f 10.0 10.0 0.6}}
        Metal4 {{M4.e 0.39 1.0 0.24} {M4.f 10.0 10.0 0.6}}
        Metal5 {{M5.e 0.39 1.0 0.24} {M5.f 10.0 10.0 0.6}}
        TopMetal2 {{TM2.bR 5.0 50.0 5.0}}
    }
}

namespace eval geometry {}

proc geometry::union_intervals {intervals} {
    set result {}
    set low ""
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval x1 x2
        if {$x2 <= $x1} {
            continue
        }
        if {$low eq ""} {
            lassign $interval low high
        } elseif {$x1 <= $high} {
            if {$x2 > $high} {
                set high $x2
            }
        } else {
            lappend result [list $low $high]
            set low $x1
            set high $x2
        }
    }
    if {$low ne ""} {
        lappend result [list $low $high]
    }
    return $result
}

proc geometry::subtract_intervals {a b} {
    set result {}
    set j 0
    set count [llength $b]
    foreach interval $a {
        lassign $interval low high
        while {$j < $count && [lindex $b $j 1] <= $low} {
            incr j
        }
        for {set k $j} {$k < $count && [lindex $b $k 0] < $high} {incr k} {
            lassign [lindex $b $k] start stop
            if {$start > $low} {
                lappend result [list $low $start]
            }
            if {$stop > $low} {
                set low $stop
            }
            if {$low >= $high} {
                break
            }
        }
        if {$low < $high} {
            lappend result [list $low $high]
        }
    }
    return $result
}

proc geometry::intersect_intervals {a b} {
    set result {}
    set i 0
    set j 0
    while {$i < [llength $a] && $j < [llength $b]} {
        lassign [lindex $a $i] a1 a2
        lassign [lindex $b $j] b1 b2
        set low [expr {max($a1, $b1)}]
        set high [expr {min($a2, $b2)}]
        if {$low < $high} {
            lappend result [list $low $high]
        }
        if {$a2 < $b2} {
            incr i
        } else {
            incr j
        }
    }
    return $result
}

# horizontal slabs {low high intervals} of a op b, op one of or, and, minus
proc geometry::slabs {op a {b {}}} {
    set ys {}
    foreach rect $a {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    foreach rect $b {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    set sorted(a) [lsort -real -index 1 $a]
    set sorted(b) [lsort -real -index 1 $b]
    set active(a) {}
    set active(b) {}
    set next(a) 0
    set next(b) 0
    set result {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        foreach side {a b} {
            set count [llength $sorted($side)]
            while {$next($side) < $count && [lindex $sorted($side) $next($side) 1] <= $low} {
                lassign [lindex $sorted($side) $next($side)] x1 y1 x2 y2
                lappend active($side) [list $x1 $x2 $y2]
                incr next($side)
            }
            set kept {}
            foreach entry $active($side) {
                if {[lindex $entry 2] > $low} {
                    lappend kept $entry
                }
            }
            set active($side) $kept
        }
        switch -- $op {
            or { set intervals [union_intervals [concat $active(a) $active(b)]] }
            and { set intervals [intersect_intervals [union_intervals $active(a)] [union_intervals $active(b)]] }
            minus { set intervals [subtract_intervals [union_intervals $active(a)] [union_intervals $active(b)]] }
        }
        if {[llength $intervals]} {
            lappend result [list $low $high $intervals]
        }
    }
    return $result
}

# slabs as rectangles, equal intervals of adjoining slabs joined
proc geometry::rects {slabs} {
    set result {}
    set open [dict create]
    set previous ""
    foreach slab $slabs {
        lassign $slab low high intervals
        set continued [dict create]
        foreach interval $intervals {
            if {$previous ne "" && $previous == $low && [dict exists $open $interval]} {
                dict set continued $interval [dict get $open $interval]
                dict unset open $interval
            } else {
                dict set continued $interval $low
            }
        }
        dict for {interval start} $open {
            lappend result [list [lindex $interval 0] $start [lindex $interval 1] $previous]
        }
        set open $continued
        set previous $high
    }
    dict for {interval start} $open {
        lappend result [list [lindex $interval 0] $start [lindex $interval 1] $previous]
    }
    return $result
}

proc geometry::key {side coordinate} {
    return "$side [expr {double($coordinate)}]"
}

# boundary of the slabs as key "side coordinate" -> intervals, the side naming where the outside lies
proc geometry::edges {slabs} {
    set raw [dict create]
    set previous_high ""
    set previous {}
    foreach slab [concat $slabs [list {{} {} {}}]] {
        lassign $slab low high intervals
        if {$previous_high ne "" && $low ne "" && $previous_high == $low} {
            set tops [subtract_intervals $previous $intervals]
            set bottoms [subtract_intervals $intervals $previous]
        } else {
            set tops $previous
            set bottoms $intervals
        }
        foreach interval $tops {
            dict lappend raw [key T $previous_high] $interval
        }
        foreach interval $bottoms {
            dict lappend raw [key B $low] $interval
        }
        foreach interval $intervals {
            lassign $interval x1 x2
            dict lappend raw [key L $x1] [list $low $high]
            dict lappend raw [key R $x2] [list $low $high]
        }
        set previous $intervals
        set previous_high $high
    }
    set result [dict create]
    dict for {name intervals} $raw {
        dict set result $name [union_intervals $intervals]
    }
    return $result
}

proc geometry::transpose {rects} {
    lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list $y1 $x1 $y2 $x2
    }
}

# erosion by a square twice half wide, along x and then along y. A line exactly twice half
# wide erodes to nothing, so only a line wider than the rule's width counts as wide.
proc geometry::erode {slabs half} {
    set shrunk {}
    foreach slab $slabs {
        lassign $slab low high intervals
        foreach interval $intervals {
            lassign $interval x1 x2
            if {$x2 - $x1 > 2 * $half} {
                lappend shrunk [list $low [expr {$x1 + $half}] $high [expr {$x2 - $half}]]
            }
        }
    }
    set result {}
    foreach slab [slabs or $shrunk] {
        lassign $slab low high intervals
        set kept {}
        foreach interval $intervals {
            lassign $interval y1 y2
            if {$y2 - $y1 > 2 * $half} {
                lappend kept [list [expr {$y1 + $half}] [expr {$y2 - $half}]]
            }
        }
        if {[llength $kept]} {
            lappend result [list $low $high $kept]
        }
    }
    transpose [rects $result]
}

proc geometry::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

# rectangles grouped into touching sets, bin is the grid pitch of the search
proc geometry::groups {rects bin} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set bins [dict create]
    set i 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        for {set column [expr {int(floor($x1 / $bin))}]} {$column <= int(floor($x2 / $bin))} {incr column} {
            for {set row [expr {int(floor($y1 / $bin))}]} {$row <= int(floor($y2 / $bin))} {incr row} {
                dict lappend bins "$column $row" $i
            }
        }
        incr i
    }
    dict for {name members} $bins {
        foreach i $members {
            foreach j $members {
                if {$j <= $i || ![touch [lindex $rects $i] [lindex $rects $j]]} {
                    continue
                }
                set root_i $i
                while {$parent($root_i) != $root_i} {
                    set root_i $parent($root_i)
                }
                set root_j $j
                while {$parent($root_j) != $root_j} {
                    set root_j $parent($root_j)
                }
                if {$root_i != $root_j} {
                    set parent([expr {max($root_i, $root_j)}]) [expr {min($root_i, $root_j)}]
                }
            }
        }
    }
    set result [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set root $i
        while {$parent($root) != $root} {
            set root $parent($root)
        }
        dict lappend result $root [lindex $rects $i]
    }
    dict values $result
}

proc rules::um {value unit} {
    format %.3f [expr {$value * $unit}]
}

proc rules::point {x y unit} {
    return "([um $x $unit], [um $y $unit])"
}

proc rules::database {value_um unit} {
    set value [expr {$value_um / $unit}]
    if {abs($value - round($value)) > 1e-6} {
        error "$value_um um is not on the database grid of $unit um"
    }
    expr {round($value)}
}

proc rules::load {path top names} {
    variable layers
    set library [gds::read $path]
    set numbers [lmap name $names {dict get $layers $name}]
    set flat [gds::flatten $library $top $numbers]
    set shapes [dict create]
    foreach name $names number $numbers {
        dict set shapes $name [dict get $flat $number]
    }
    list [dict get $library unit_um] $shapes
}

proc rules::require {shapes name} {
    variable layers
    if {![llength [dict get $shapes $name]]} {
        error "layer $name ([dict get $layers $name]) has no shapes"
    }
}

proc rules::distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0)}]
    expr {hypot($dx, $dy)}
}

proc rules::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {hypot(max(0, $bx1 - $ax2, $ax1 - $bx2), max(0, $by1 - $ay2, $ay1 - $by2))}
}

# largest distance from a point of rect a to rect b, found at a corner of a
proc rules::reach {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {hypot(max(0, $bx1 - $ax1, $ax2 - $bx2), max(0, $by1 - $ay1, $ay2 - $by2))}
}

# ties that can be nearest somewhere in rect, found by rings of bins around it
proc rules::candidates {rect ties bins pitch extent} {
    lassign $rect x1 y1 x2 y2
    set column0 [expr {int(floor($x1 / $pitch))}]
    set column1 [expr {int(floor($x2 / $pitch))}]
    set row0 [expr {int(floor($y1 / $pitch))}]
    set row1 [expr {int(floor($y2 / $pitch))}]
    lassign $extent column_min row_min column_max row_max
    set last [expr {max(0, $column0 - $column_min, $column_max - $column1, $row0 - $row_min, $row_max - $row1)}]
    set bound Inf
    set seen [dict create]
    for {set ring 0} {$ring <= $last} {incr ring} {
        # past six rings every tie is taken, which is cheaper than walking empty bins
        if {$ring > 6} {
            set indices {}
            for {set index 0} {$index < [llength $ties]} {incr index} {
                lappend indices $index
            }
        } else {
            set indices {}
            for {set column [expr {$column0 - $ring}]} {$column <= $column1 + $ring} {incr column} {
                for {set row [expr {$row0 - $ring}]} {$row <= $row1 + $ring} {incr row} {
                    set edge [expr {$column == $column0 - $ring || $column == $column1 + $ring \
                        || $row == $row0 - $ring || $row == $row1 + $ring}]
                    if {$edge && [dict exists $bins "$column $row"]} {
                        lappend indices {*}[dict get $bins "$column $row"]
                    }
                }
            }
        }
        foreach index $indices {
            if {[dict exists $seen $index]} {
                continue
            }
            set tie [lindex $ties $index]
            dict set seen $index [gap $rect $tie]
            set bound [expr {min($bound, [reach $rect $tie])}]
        }
        if {$ring > 6 || $ring * $pitch >= $bound} {
            break
        }
    }
    set result {}
    dict for {index gap} $seen {
        if {$gap <= $bound} {
            lappend result [lindex $ties $index]
        }
    }
    return $result
}

# farthest point of an N+ area from the ties, by branch and bound. The distance to one tie
# is largest at a corner of a cell, so the least such corner value over the ties caps the
# whole cell, and a cell is split until its cap is within the tolerance (5 nm) of the best
# corner found. The figure is therefore exact to 5 nm and does not rest on sampled points.
proc rules::farthest {area ties bins pitch extent limit tolerance global} {
    set best -1.0
    set best_point {}
    foreach rect $area {
        set stack [list [list $rect [candidates $rect $ties $bins $pitch $extent]]]
        while {[llength $stack]} {
            lassign [lindex $stack end] cell near
            set stack [lrange $stack 0 end-1]
            lassign $cell x1 y1 x2 y2
            set upper Inf
            foreach tie $near {
                set upper [expr {min($upper, [reach $cell $tie])}]
            }
            foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
                set nearest Inf
                foreach tie $near {
                    set nearest [expr {min($nearest, [distance $x $y $tie])}]
                }
                if {$nearest > $best} {
                    set best $nearest
                    set best_point [list $x $y]
                }
            }
            if {$upper <= $best + $tolerance || $upper <= min($global + $tolerance, $limit)} {
                continue
            }
            if {max($x2 - $x1, $y2 - $y1) < $tolerance / 4.0} {
                continue
            }
            set kept {}
            foreach tie $near {
                if {[gap $cell $tie] <= $upper} {
                    lappend kept $tie
                }
            }
            if {$x2 - $x1 >= $y2 - $y1} {
                set middle [expr {($x1 + $x2) / 2.0}]
                lappend stack [list [list $x1 $y1 $middle $y2] $kept] [list [list $middle $y1 $x2 $y2] $kept]
            } else {
                set middle [expr {($y1 + $y2) / 2.0}]
                lappend stack [list [list $x1 $y1 $x2 $middle] $kept] [list [list $x1 $middle $x2 $y2] $kept]
            }
        }
    }
    list $best $best_point
}

proc rules::bounds {rects} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    list $x1 $y1 $x2 $y2
}

proc rules::lu_b {path top options} {
    variable lu_b_limit_um
    variable lu_b_tolerance_um
    if {[llength $options]} {
        error "lu_b takes no options: $options"
    }
    lassign [load $path $top {Activ pSD nsd_block NWell pwell_block}] unit shapes
    require $shapes Activ

    # n+ and ties as the kit's deck derives them, without its 1 nm DigiSub border
    set wells [concat [dict get $shapes NWell] [dict get $shapes pwell_block]]
    set nplus [geometry::rects [geometry::slabs minus [dict get $shapes Activ] \
        [concat [dict get $shapes pSD] [dict get $shapes nsd_block] $wells]]]
    set pplus [geometry::rects [geometry::slabs and [dict get $shapes Activ] [dict get $shapes pSD]]]
    set ties [geometry::rects [geometry::slabs minus $pplus $wells]]
    if {![llength $nplus]} {
        error "no N+ Activ outside NWell and PWell:block in $top"
    }
    set pitch [database 10.0 $unit]
    set areas [lsort -command rules::by_corner [lmap area [geometry::groups $nplus $pitch] {bounds_first $area}]]
    puts "lu_b_n_areas = [llength $areas]"
    puts "lu_b_ties = [llength [geometry::groups $ties $pitch]]"
    if {![llength $ties]} {
        puts "lu_b_worst_um = none"
        puts "LU.b violation: no substrate tie (p+ Activ outside NWell and PWell:block) in $top"
        puts "lu_b_violations = [llength $areas]"
        return 1
    }

    # ties binned on a 10 um grid
    set bins [dict create]
    set index 0
    foreach tie $ties {
        lassign $tie x1 y1 x2 y2
        for {set column [expr {int(floor($x1 / $pitch))}]} {$column <= int(floor($x2 / $pitch))} {incr column} {
            for {set row [expr {int(floor($y1 / $pitch))}]} {$row <= int(floor($y2 / $pitch))} {incr row} {
                dict lappend bins "$column $row" $index
            }
        }
        incr index
    }
    set columns [lsort -integer [lmap name [dict keys $bins] {lindex $name 0}]]
    set rows [lsort -integer [lmap name [dict keys $bins] {lindex $name 1}]]
    set extent [list [lindex $columns 0] [lindex $rows 0] [lindex $columns end] [lindex $rows end]]

    set limit [database $lu_b_limit_um $unit]
    set tolerance [expr {$lu_b_tolerance_um / $unit}]
    set worst -1.0
    set worst_point {}
    set worst_area {}
    set violations {}
    foreach area $areas {
        lassign [farthest [lrange $area 1 end] $ties $bins $pitch $extent $limit $tolerance $worst] distance at
        if {$distance > $worst} {
            set worst $distance
            set worst_point $at
            set worst_area [lindex $area 0]
        }
        if {$distance > $limit} {
            lappend violations [list $distance $at [lindex $area 0]]
        }
    }

    puts "lu_b_worst_um = [um $worst $unit]"
    lassign $worst_area x1 y1 x2 y2
    puts "farthest point [point {*}$worst_point $unit] of the N+ area [point $x1 $y1 $unit]-[point $x2 $y2 $unit]"
    foreach violation [lsort -real -decreasing -index 0 $violations] {
        lassign $violation distance at box
        lassign $box x1 y1 x2 y2
        puts "LU.b violation: N+ area [point $x1 $y1 $unit]-[point $x2 $y2 $unit] reaches\
            [um $distance $unit] um from a substrate tie at [point {*}$at $unit]"
    }
    puts "lu_b_violations = [llength $violations]"
    expr {[llength $violations] > 0}
}

proc rules::bounds_first {area} {
    linsert [lsort -real -index 0 [lsort -real -index 1 $area]] 0 [bounds $area]
}

proc rules::by_corner {a b} {
    lassign [lindex $a 0] ax ay
    lassign [lindex $b 0] bx by
    if {$ax != $bx} {
        return [expr {$ax < $bx ? -1 : 1}]
    }
    expr {$ay < $by ? -1 : ($ay > $by ? 1 : 0)}
}

# wide boundary: the parts of the metal's own edges that lie on a wide part, found from
# the sides of the eroded rectangles moved out by half the width
proc rules::wide_edges {eroded half metal_edges} {
    set raw [dict create]
    foreach rect $eroded {
        lassign $rect x1 y1 x2 y2
        foreach {side coordinate low high} [list \
                R [expr {$x2 + $half}] [expr {$y1 - $half}] [expr {$y2 + $half}] \
                L [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$y2 + $half}] \
                T [expr {$y2 + $half}] [expr {$x1 - $half}] [expr {$x2 + $half}] \
                B [expr {$y1 - $half}] [expr {$x1 - $half}] [expr {$x2 + $half}]] {
            set name [geometry::key $side $coordinate]
            if {[dict exists $metal_edges $name]} {
                foreach interval [geometry::intersect_intervals [list [list $low $high]] [dict get $metal_edges $name]] {
                    dict lappend raw $name $interval
                }
            }
        }
    }
    set result {}
    dict for {name intervals} $raw {
        lassign $name side coordinate
        foreach interval [geometry::union_intervals $intervals] {
            lappend result [list $side $coordinate {*}$interval]
        }
    }
    return $result
}

proc rules::edge_bins {metal_edges pitch} {
    set bins [dict create]
    dict for {name intervals} $metal_edges {
        lassign $name side coordinate
        set column [expr {int(floor($coordinate / $pitch))}]
        foreach interval $intervals {
            lassign $interval low high
            for {set row [expr {int(floor($low / $pitch))}]} {$row <= int(floor($high / $pitch))} {incr row} {
                dict lappend bins "$side $column $row" [list $coordinate $low $high]
            }
        }
    }
    return $bins
}

# facing pairs of a wide edge and any metal edge within the window. Edges of the same shape
# are paired too, so a notch beside a wide arm is judged, which the kit's deck leaves to
# M1.b and Mn.b. Metal lying between two facing edges does not shield them.
proc rules::facing {wide bins pitch window} {
    set opposite {R L L R T B B T}
    set pairs [dict create]
    foreach edge $wide {
        lassign $edge side coordinate low high
        set facing [dict get $opposite $side]
        if {$side in {R T}} {
            set near [expr {$coordinate + 1e-9}]
            set far [expr {$coordinate + $window}]
        } else {
            set near [expr {$coordinate - $window}]
            set far [expr {$coordinate - 1e-9}]
        }
        for {set column [expr {int(floor($near / $pitch))}]} {$column <= int(floor($far / $pitch))} {incr column} {
            for {set row [expr {int(floor($low / $pitch))}]} {$row <= int(floor($high / $pitch))} {incr row} {
                if {![dict exists $bins "$facing $column $row"]} {
                    continue
                }
                foreach other [dict get $bins "$facing $column $row"] {
                    lassign $other position start stop
                    if {$position < $near || $position > $far} {
                        continue
                    }
                    set run_low [expr {max($low, $start)}]
                    set run_high [expr {min($high, $stop)}]
                    if {$run_high <= $run_low} {
                        continue
                    }
                    set gap [expr {abs($position - $coordinate)}]
                    set across [lsort -real [list $coordinate $position]]
                    if {$side in {R L}} {
                        set region [list [lindex $across 0] $run_low [lindex $across 1] $run_high]
                    } else {
                        set region [list $run_low [lindex $across 0] $run_high [lindex $across 1]]
                    }
                    dict set pairs $region [list $gap [expr {$run_high - $run_low}] $region]
                }
            }
        }
    }
    dict values $pairs
}

proc rules::wide_space {path top options} {
    variable wide_rules
    set required {Metal1}
    foreach {option value} $options {
        if {$option ne "-require" || $value eq ""} {
            error "unknown option $option"
        }
        set required $value
    }
    foreach name $required {
        if {![dict exists $wide_rules $name]} {
            error "unknown metal $name"
        }
    }
    set metals [dict keys $wide_rules]
    lassign [load $path $top [concat $metals IND]] unit shapes
    foreach name $required {
        require $shapes $name
    }

    set total 0
    foreach metal $metals {
        set rects [dict get $shapes $metal]
        puts "${metal}_rectangles = [llength $rects]"

        # merged metal and its boundary
        set slabs [geometry::slabs or $rects]
        set metal_edges [geometry::edges $slabs]
        set source $slabs
        # topmetal2 under IND does not count towards the width
        if {$metal eq "TopMetal2" && [llength [dict get $shapes IND]]} {
            set source [geometry::slabs minus $rects [dict get $shapes IND]]
        }
        foreach rule [dict get $wide_rules $metal] {
            lassign $rule name width_um run_um space_um
            set half [database [expr {$width_um / 2.0}] $unit]
            set run [database $run_um $unit]
            set space [database $space_um $unit]
            set window [expr {2 * $space}]
            set pitch [expr {max($window, [database 2.0 $unit])}]
            set wide [wide_edges [geometry::erode $source $half] $half $metal_edges]

            # smallest space within twice the rule's, and the violations
            set smallest Inf
            set violations {}
            foreach pair [facing $wide [edge_bins $metal_edges $pitch] $pitch $window] {
                lassign $pair gap length region
                if {$length <= $run} {
                    continue
                }
                set smallest [expr {min($smallest, $gap)}]
                if {$gap < $space} {
                    lappend violations $pair
                }
            }
            if {$smallest == Inf} {
                puts "${name}_space_um = none"
            } else {
                puts "${name}_space_um = [um $smallest $unit]"
            }
            foreach pair [lsort -real -index 0 [lsort -real -index {2 0} [lsort -real -index {2 1} $violations]]] {
                lassign $pair gap length region
                lassign $region x1 y1 x2 y2
                puts "$name violation: space [um $gap $unit] um under $space_um um beside a line wider\
                    than $width_um um over a [um $length $unit] um run, [point $x1 $y1 $unit]-[point $x2 $y2 $unit]"
            }
            incr total [llength $violations]
        }
    }
    puts "wide_space_violations = $total"
    expr {$total > 0}
}

proc rules::main {arguments} {
    variable usage
    if {[llength $arguments] < 3} {
        puts stderr $usage
        return 2
    }
    lassign $arguments command path top
    set options [lrange $arguments 3 end]
    if {$command ni {lu_b wide_space}} {
        puts stderr $usage
        return 2
    }
    if {[catch {$command $path $top $options} result]} {
        puts stderr "rules: $result"
        return 2
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [rules::main $argv]
}
