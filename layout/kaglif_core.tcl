set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/gds
file mkdir $gds
drc off
snap internal

# drawing primitives, in um on the 5 nm grid
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    if {$::measuring} return
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via between metal n and n+1, with pads that meet the area rules
proc via {n x y {dx 0.15} {dy 0.25}} {
    square via$n $x $y 0.2
    foreach metal [list metal$n metal[expr {$n + 1}]] {
        rect $metal [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc place {cell x y} {
    if {$::measuring} return
    getcell $cell child 0 0 parent [um $x] [um $y]
}

# EXTBlock (111/0) over rppd, which the kit's Magic output leaves out: a
# read-only GDS cell per resistor size, written here and copied into the output
proc gds_record {type datatype {data ""}} {
    return [binary format Scca* [expr {4 + [string length $data]}] $type $datatype $data]
}

proc write_block {file name x y} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set out [gds_record 0 2 [binary format S 600]][gds_record 1 2 $stamp][gds_record 2 6 blocks]
    append out [gds_record 3 5 [binary format H16H16 3E4189374BC6A7EF 3944B82FA09B5A51]]
    if {[string length $name] % 2} { append name "\0" }
    append out [gds_record 5 2 $stamp][gds_record 6 6 $name][gds_record 8 0]
    append out [gds_record 13 2 [binary format S 111]][gds_record 14 2 [binary format S 0]]
    append out [gds_record 16 3 [binary format I10 [list -$x -$y $x -$y $x $y -$x $y -$x -$y]]]
    append out [gds_record 17 0][gds_record 7 0][gds_record 4 0]
    set channel [open $file wb]
    puts -nonewline $channel $out
    close $channel
}

# device cells
proc mos_cell {type w l} {
    if {$::measuring} return
    return [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0]
}

proc res_cell {w l} {
    global gds
    if {$::measuring} return
    set key [format "extblock_%d_%d" [expr {round($w * 1000)}] [expr {round($l * 1000)}]]
    if {[cellname list exists $key] == 0} {
        set edit [cellname list self]
        write_block $gds/$key.gds $key [expr {round($w * 500 + 180)}] [expr {round($l * 500 + 610)}]
        gds readonly true
        gds read $gds/$key.gds
        load $edit
    }
    return [list [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0] $key]
}

proc cap_cell {size count} {
    if {$::measuring} return
    return [magic::gencell_makecell sg13g2::cap_cmim w $size l $size nx 1 ny $count]
}

proc raise {y} {
    global ceiling
    set ceiling [expr {max($ceiling, $y)}]
}

# pins: net, layer (metal2 or metal4, metal5 for a link from the row below), x, and the
# y where the wire leaves the device
proc pin {net layer x y} {
    global pins
    lappend pins [list $net $layer $x $y]
}

# one finger; gate contact away from the channel, source and drain strips in metal1
# alone, to keep drain-source coupling low, taken down at their channel ends; a dummy
# ties drain, gate and source together in metal1 and up to the tap strip
proc finger {type w l drain gate source {tap ""}} {
    global x base
    set xc [expr {$x + $l / 2.0 + 0.59}]
    set yc [expr {$base + $w / 2.0 + 0.095}]
    place [mos_cell $type $w $l] $xc $yc
    set strip [expr {$l / 2.0 + 0.19}]
    set top [expr {$yc + $w / 2.0}]
    set x [expr {$x + $l + 1.38}]
    rect metal2 [expr {$xc - 0.15}] [expr {$top + 0.1}] [expr {$xc + 0.15}] [expr {$top + 0.6}]
    if {$tap ne ""} {
        rect metal1 [expr {$xc - $strip - 0.13}] [expr {$top - 0.3}] [expr {$xc + $strip + 0.13}] [expr {$top + 0.3}]
        rect metal1 [expr {$xc - 0.15}] $top [expr {$xc + 0.15}] $tap
        return $top
    }
    foreach net [list $drain $source] side {-1 1} {
        set column [expr {$xc + $side * $strip}]
        via 1 $column [expr {$base + 0.22}]
        pin $net metal2 $column [expr {$base + 0.22}]
    }
    via 2 $xc [expr {$top + 0.35}]
    via 3 $xc [expr {$top + 0.35}]
    pin $gate metal4 $xc [expr {$top + 0.35}]
    return $top
}

# fingers in one well or substrate region, with a tap strip over their gates. A vss
# line runs down between neighbouring gate drops of two different guarded nets.
proc group {type bulk fingers {guarded {}}} {
    global x base
    set left $x
    set top $base
    foreach {device w l drain gate source} $fingers {
        set top [expr {max($top, $base + $w - 0.095)}]
    }
    set tap [expr {$top + 1.4}]
    set x [expr {$x + 1.0}]
    set previous {}
    foreach {device w l drain gate source} $fingers {
        set xc [expr {$x + $l / 2.0 + 0.59}]
        if {$device eq "dummy"} {
            finger $type $w $l $bulk $bulk $bulk $tap
            set previous {}
            continue
        }
        set high [finger $type $w $l $drain $gate $source]
        lassign $previous net column end
        if {$net ne "" && $net ne $gate && $net in $guarded && $gate in $guarded} {
            pin vss metal4 [expr {($column + $xc) / 2.0}] [expr {max($end, $high) + 0.35}]
        }
        set previous [list $gate $xc $high]
    }
    set right [expr {$x - 0.1}]
    raise [expr {$tap + 1.0}]
    if {$type eq "pmos"} {
        rect nwell [expr {$left - 0.7}] [expr {$base - 0.8}] [expr {$right + 0.7}] [expr {$tap + 1.0}]
        rect hvnsd $left [expr {$tap - 0.3}] $right [expr {$tap + 0.3}]
        rect hvnsc [expr {$left + 0.1}] [expr {$tap - 0.1}] [expr {$right - 0.1}] [expr {$tap + 0.1}]
    } else {
        rect hvpsd $left [expr {$tap - 0.3}] $right [expr {$tap + 0.3}]
        rect hvpsc [expr {$left + 0.1}] [expr {$tap - 0.1}] [expr {$right - 0.1}] [expr {$tap + 0.1}]
    }
    rect metal1 [expr {$left + 0.05}] [expr {$tap - 0.15}] [expr {$right - 0.05}] [expr {$tap + 0.15}]
    set stack [expr {$left + 0.4}]
    via 1 $stack $tap
    via 2 $stack $tap
    via 3 $stack $tap
    pin $bulk metal4 $stack $tap
    set x [expr {$x + 2.0}]
}

# rppd in segments of length l (ends: first, last and an even segment count) folded with
# jumpers, so that both ends come out at the bottom; a single segment brings its top end
# down on metal4
proc resistor {w l ends} {
    global x base
    lassign $ends first last
    set segments [expr {[llength $ends] > 2 ? [lindex $ends 2] : 1}]
    lassign [res_cell $w $l] cell block
    set yc [expr {$base + $l / 2.0 + 0.6}]
    set pad [expr {$l / 2.0 + 0.24}]
    set pitch [expr {$w + 1.4}]
    for {set i 0} {$i < $segments} {incr i} {
        set xc [expr {$x + 0.7 + $w / 2.0 + $i * $pitch}]
        place $cell $xc $yc
        place $block $xc $yc
        if {$i > 0} {
            set y [expr {$i % 2 ? $yc + $pad : $yc - $pad}]
            rect metal2 [expr {$xc - $pitch}] [expr {$y - 0.15}] $xc [expr {$y + 0.15}]
        }
    }
    set x0 [expr {$x + 0.7 + $w / 2.0}]
    pin $first metal2 $x0 [expr {$yc - $pad}]
    if {$segments % 2} {
        via 2 $xc [expr {$yc + $pad}]
        via 3 $xc [expr {$yc + $pad}]
        pin $last metal4 $xc [expr {$yc + $pad}]
    } else {
        pin $last metal2 $xc [expr {$yc - $pad}]
    }
    raise [expr {$yc + $pad + 0.6}]
    set x [expr {$x + 0.7 + $segments * $pitch + 0.3}]
}

# a column of MIM units with plates joined by the generator; the bottom plate comes down
# on a metal5 tab, the top plate on a TopMetal1 tab through TopVia1
proc capacitor {size count top bottom {columns 1}} {
    global x base
    set pitch [expr {$size + 1.8}]
    set half [expr {$size / 2.0 + 0.6}]
    set y0 [expr {$base + 4.0 + $half}]
    set yc [expr {$y0 + ($count - 1) * $pitch / 2.0}]
    set cell [cap_cell $size $count]
    for {set i 0} {$i < $columns} {incr i} {
        set xc [expr {$x + $half + $i * ($size + 1.8)}]
        place $cell $xc $yc
        if {$i > 0} {
            rect metal5 [expr {$xc - $half - 1.3}] [expr {$y0 - 2.0}] [expr {$xc - $half + 0.1}] [expr {$y0 + 2.0}]
            rect metal6 [expr {$xc - $size / 2.0 - 2.4}] [expr {$y0 + 2.5}] [expr {$xc - $size / 2.0 + 0.6}] [expr {$y0 + 5.0}]
        }
    }
    set left [expr {$x + 1.0}]
    rect metal5 $left [expr {$base + 0.1}] [expr {$left + 1.0}] [expr {$y0 - $half + 0.1}]
    via 4 [expr {$left + 0.5}] [expr {$base + 0.4}]
    pin $bottom metal4 [expr {$left + 0.5}] [expr {$base + 0.4}]
    set right [expr {$x + 2 * $half - 3.0}]
    rect metal6 [expr {$right - 0.82}] [expr {$base + 0.3}] [expr {$right + 0.82}] [expr {$y0 - $half + 2.0}]
    rect metal5 [expr {$right - 0.5}] [expr {$base + 0.2}] [expr {$right + 0.5}] [expr {$base + 2.2}]
    square via5 $right [expr {$base + 1.6}] 0.62
    via 4 $right [expr {$base + 0.5}]
    pin $top metal4 $right [expr {$base + 0.5}]
    raise [expr {$y0 + ($count - 1) * $pitch + $half + 0.5}]
    set x [expr {$x + $columns * ($size + 1.8) + 1.0}]
}

# common-centroid array of single MIM units. Each net (with its unit count) takes
# point-symmetric pairs of places from the centre outwards, an odd count the centre
# itself. Spare places and a ring around the grid hold dummies, whose top plate is
# shorted to the shared bottom plate so that LVS drops them. Under each row a lane
# takes every top plate down through TopVia1 to one metal4 track per net, which
# metal3 lines at the right join.
proc cap_array {size columns rows nets bottom} {
    global x base
    set cx [expr {($columns - 1) / 2.0}]
    set cy [expr {($rows - 1) / 2.0}]
    set free {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            lappend free [list $i $j [expr {($i - $cx) ** 2 + ($j - $cy) ** 2}]]
        }
    }
    set free [lsort -real -index 2 $free]
    set units {}
    foreach {net count} $nets {
        if {$count % 2} {
            if {[lindex $free 0 2] != 0} { error "$net needs a centre place" }
            dict set units [lrange [lindex $free 0] 0 1] $net
            set free [lrange $free 1 end]
            incr count -1
        }
        for {} {$count > 0} {incr count -2} {
            set index [lsearch -exact -index 2 -not -real $free 0]
            if {$index < 0} { error "no place left for $net" }
            lassign [lindex $free $index] i j
            set mirror [list [expr {$columns - 1 - $i}] [expr {$rows - 1 - $j}]]
            dict set units [list $i $j] $net
            dict set units $mirror $net
            set free [lsearch -all -inline -not -regexp $free "^($i $j|$mirror) "]
        }
    }

    set half [expr {$size / 2.0 + 0.6}]
    set pitch [expr {$size + 1.8}]
    set rise [expr {$size + 5.3}]
    set left [expr {$x + 1.0}]
    set right [expr {$left + ($columns + 2) * $pitch + 0.4}]
    set cell [cap_cell $size 1]
    set netnames {}
    foreach {net count} $nets { lappend netnames $net }
    for {set j 0} {$j < $rows + 2} {incr j} {
        set lane [expr {$base + 1.0 + $j * $rise}]
        set yc [expr {$lane + 4.0 + $half}]
        rect metal5 $left [expr {$yc - $half}] [expr {$right - 1.0}] [expr {$yc + $half}]
        set reach {}
        for {set i 0} {$i < $columns + 2} {incr i} {
            set xc [expr {$left + $half + $i * $pitch}]
            place $cell $xc $yc
            set patch [expr {$xc + $half - 3.0}]
            rect metal6 [expr {$patch - 0.82}] [expr {$lane + 1.7}] [expr {$patch + 0.82}] [expr {$yc - $half + 2.0}]
            square via5 $patch [expr {$lane + 3.0}] 0.62
            set key [list [expr {$i - 1}] [expr {$j - 1}]]
            if {![dict exists $units $key]} {
                rect metal5 [expr {$patch - 0.5}] [expr {$lane + 2.4}] [expr {$patch + 0.5}] [expr {$yc - $half + 0.5}]
                continue
            }
            rect metal5 [expr {$patch - 0.5}] [expr {$lane + 0.2}] [expr {$patch + 0.5}] [expr {$lane + 3.6}]
            set k [lsearch -exact $netnames [dict get $units $key]]
            via 4 $patch [expr {$lane + 1.1 + 1.2 * $k}] 0.25 0.15
            if {![dict exists $reach $k]} { dict set reach $k $patch }
        }

        # tracks kept off the bottom plates on either side of the lane
        dict for {k start} $reach {
            set line [expr {$right + 2.0 * $k}]
            set ty [expr {$lane + 1.1 + 1.2 * $k}]
            rect metal4 [expr {$start - 0.25}] [expr {$ty - 0.15}] [expr {$line + 0.25}] [expr {$ty + 0.15}]
            via 3 $line $ty 0.15 0.25
            dict set tops $k $ty
        }
    }
    dict for {k ty} $tops {
        set line [expr {$right + 2.0 * $k}]
        rect metal3 [expr {$line - 0.15}] [expr {$base + 0.25}] [expr {$line + 0.15}] $ty
        via 3 $line [expr {$base + 0.5}]
        pin [lindex $netnames $k] metal4 $line [expr {$base + 0.5}]
    }
    rect metal5 $left [expr {$base + 0.1}] [expr {$left + 1.0}] [expr {$base + 5.0 + ($rows + 1) * $rise + $half}]
    via 4 [expr {$left + 0.5}] [expr {$base + 0.4}]
    pin $bottom metal4 [expr {$left + 0.5}] [expr {$base + 0.4}]
    raise [expr {$base + 1.0 + ($rows + 2) * $rise}]
    set x [expr {$right + 2.0 * [llength $netnames] + 1.0}]
}

# channel of metal3 tracks under the row, each entry a net (or a sense track such as
# x1:s) with its width and the space kept on either side of it. Nets that no entry
# names follow with the default width and space. A track takes the highest level that
# it clears in the order given, so the nets listed first sit next to their pins.
# Tracks of the nets in exits (by default every port) run on to the right edge, where
# the label sits. An entry "shield" puts a vss track over the full length of the two
# tracks beside it, each on a level of its own. A shield is tied to every vss drop
# that it crosses, and to a strap at the edge when it runs that far. Returns the
# channel depth.
proc channel {tracks ports {exits *}} {
    global pins x base edges levels measuring
    if {$exits eq "*"} { set exits $ports }
    set edge [expr {[info exists ::edge] ? $::edge : $x + 2.0}]
    if {$x + 2.0 > $edge + 0.001} { error "row ends at $x, past the edge" }
    set cell [cellname list self]
    set edges($cell) [expr {$edge + 0.25}]
    set used {}
    foreach item $pins {
        foreach net [lindex $item 0] {
            if {$net ni $used} { lappend used $net }
        }
    }
    set names {}
    set count 0
    set entries {}
    foreach entry $tracks {
        if {[lindex $entry 0] eq "shield"} {
            set entry [lreplace $entry 0 0 vss:shield[incr count]]
        } elseif {[lindex $entry 0] ni $used} {
            continue
        }
        lappend entries $entry
        lappend names [lindex $entry 0]
    }
    foreach net $used {
        if {$net ni $names} {
            lappend entries $net
            lappend names $net
        }
    }

    set reach {}
    foreach item $pins {
        foreach net [lindex $item 0] {
            dict lappend reach $net [lindex $item 2]
        }
    }

    # spans, shields last
    foreach name $names {
        if {[string match vss:shield* $name]} continue
        set columns [expr {[dict exists $reach $name] ? [dict get $reach $name] : {}}]
        set net [lindex [split $name :] 0]
        set port [expr {$net in $exits && ($name eq $net || [string match *:s $name])}]
        if {$port} { lappend columns $edge }
        if {[llength $columns] == 0} { error "track $name has no pin" }
        dict set spans $name [list [expr {[tcl::mathfunc::min {*}$columns] - 0.25}] [expr {[tcl::mathfunc::max {*}$columns] + 0.25}] $port]
    }
    set shields {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]
        if {![string match vss:shield* $name]} continue
        set sides [list [dict get $spans [lindex $names $i-1]] [dict get $spans [lindex $names $i+1]]]
        set x1 [tcl::mathfunc::min [lindex $sides 0 0] [lindex $sides 1 0]]
        set x2 [tcl::mathfunc::max [lindex $sides 0 1] [lindex $sides 1 1]]
        dict set spans $name [list $x1 $x2 0]
        lappend shields $name
    }

    # levels, from the top
    set rows {}
    for {set i 0} {$i < [llength $entries]} {incr i} {
        lassign [lindex $entries $i] name width space
        if {$width eq ""} { set width 0.3 }
        if {$space eq ""} { set space 0.35 }
        lassign [dict get $spans $name] x1 x2 port
        set alone 0
        foreach other [list $name [lindex $names $i-1] [lindex $names $i+1]] {
            if {$other in $shields} { set alone 1 }
        }
        set row [expr {$alone ? [llength $rows] : 0}]
        while {$row < [llength $rows]} {
            set clear 1
            foreach span [lindex $rows $row] {
                lassign $span a b
                if {$x1 < $b + 1.0 && $x2 > $a - 1.0} { set clear 0; break }
            }
            if {$clear} { break }
            incr row
        }
        if {$row == [llength $rows]} { lappend rows {} }
        lset rows $row [concat [lindex $rows $row] [list [list $x1 $x2]]]
        dict set placed $name [list $row $x1 $x2 $width $space $port]
    }
    set top [expr {$base - 1.5}]
    set y $top
    set under 0.0
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set width 0.0
        set space $under
        set under 0.0
        dict for {name item} $placed {
            if {[lindex $item 0] == $row} {
                set width [expr {max($width, [lindex $item 3])}]
                set space [expr {max($space, [lindex $item 4])}]
                set under [expr {max($under, [lindex $item 4])}]
            }
        }
        set y [expr {$y - $space - $width / 2.0}]
        set level($row) $y
        set y [expr {$y - $width / 2.0}]
    }
    if {$measuring} { return [expr {$top - $y}] }

    # a rising link lands through a metal4 pad, which no gate drop from above may pass
    foreach rise $pins {
        lassign $rise net layer column
        if {$layer ne "metal5"} continue
        foreach item $pins {
            lassign $item nets layer px py
            if {$layer eq "metal4" && $py > $top && abs($px - $column) < 0.6 && $net ni $nets} {
                error "link $net at $column um lands under the drop of $nets"
            }
        }
    }

    # shields join every vss drop inside their span
    set ties [dict create]
    for {set i 0} {$i < [llength $pins]} {incr i} {
        lassign [lindex $pins $i] nets layer px
        if {"vss" ni $nets} continue
        foreach name $shields {
            lassign [dict get $spans $name] x1 x2
            if {$px > $x1 + 0.25 && $px < $x2 - 0.25} {
                lset pins $i 0 [concat [lindex $pins $i 0] $name]
                dict incr ties $name
            }
        }
    }
    set strap {}
    foreach name $shields {
        if {[lindex [dict get $spans $name] 1] > $edge} {
            lappend strap $name
        } elseif {![dict exists $ties $name]} {
            error "$name crosses no vss drop"
        }
    }
    if {[llength $strap]} {
        set py $level([lindex [dict get $placed [lindex $strap 0]] 0])
        lappend pins [list [concat vss $strap] metal4 [expr {$edge - 1.0}] $py]
    }

    # drops from the pins, then the tracks; links from the row below rise on metal5,
    # clear of the metal2 and metal4 drops that come down from this row
    foreach item $pins {
        lassign $item nets layer px py
        set n [expr {$layer eq "metal2" ? 2 : 3}]
        set low $py
        set high $py
        if {$layer eq "metal5"} { via 4 $px $py }
        foreach net $nets {
            set ty $level([lindex [dict get $placed $net] 0])
            set low [expr {min($low, $ty - 0.15)}]
            set high [expr {max($high, $ty + 0.15)}]
            via $n $px $ty 0.25 0.15
            if {$layer eq "metal5"} { via 4 $px $ty 0.25 0.15 }
        }
        rect $layer [expr {$px - 0.1}] $low [expr {$px + 0.1}] $high
    }
    dict for {name item} $placed {
        lassign $item row x1 x2 width space port
        set ty $level($row)
        rect metal3 $x1 [expr {$ty - $width / 2.0}] $x2 [expr {$ty + $width / 2.0}]
        if {$port} {
            set net [lindex [split $name :] 0]
            dict set levels($cell) $name $ty
            box values [um [expr {$x2 - 0.4}]] [um [expr {$ty - 0.1}]] [um [expr {$x2 - 0.2}]] [um [expr {$ty + 0.1}]]
            label $net c metal3
            if {$net eq $name} { port make [expr {[lsearch -exact $ports $net] + 1}] }
        }
    }
    return [expr {$top - $y}]
}

# nets carried up through the row to the channel above, on metal4 columns of their own,
# next in the row or from column at through parts that have no metal4
proc link {nets {pitch 0.8} {at ""}} {
    global x links
    set column [expr {$at eq "" ? $x + 0.6 : $at}]
    foreach net $nets {
        lappend links [list $net $column]
        set column [expr {$column + $pitch}]
    }
    if {$at eq ""} { set x [expr {$column - $pitch + 0.8}] }
}

# a row of devices over its own channel, stacked on the row below. The body runs twice,
# first to size the channel that its pins need, then to draw the row just above it.
proc row {tracks exits body} {
    global x base pins ceiling measuring links rising roof
    set below $rising
    foreach pass {1 0} {
        set measuring $pass
        set x 0.0
        set pins $below
        set links {}
        set ceiling $base
        uplevel 1 $body
        foreach link $links {
            pin [lindex $link 0] metal4 [lindex $link 1] $ceiling
        }
        set depth [channel $tracks $::terminals $exits]
        if {$pass} { set base [expr {$roof + $depth + 2.5}] }
    }
    puts [format "row %.1f um wide, channel and devices from %.1f to %.1f um" $x [expr {$base - 1.5 - $depth}] $ceiling]
    set roof $ceiling
    set rising {}
    foreach link $links {
        lappend rising [list [lindex $link 0] metal5 [lindex $link 1] $ceiling]
    }
}

proc begin {cell} {
    global pins x base levels rising roof ceiling
    cellname create $cell
    load $cell
    set pins {}
    set x 0.0
    set base 1.5
    set ceiling $base
    set levels($cell) {}
    set rising {}
    set roof -1.0
}

set measuring 0

source $root/layout/khn_rc.tcl

# the summer takes a shorter zero resistor, in the same footprint
foreach {conveyor zero_segment} {dvcc 10.5 dvcc_summer 7.0} {
    source $root/layout/dvcc.tcl
}
source $root/layout/assembly.tcl
if {[info exists drawing_only]} { return }

# one cell per run, because a second gds write in one session drops the rppd pSD
set cell $env(LAYOUT_CELL)
load $cell
gds write $gds/$cell.gds
quit -noprompt
