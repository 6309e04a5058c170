set root [file dirname [file dirname [file normalize [info script]]]]
set gds $root/build/gds
file mkdir $gds
drc off
snap internal

# drawing primitives, in um on the 5 nm grid
proc um {value} { return [format %.3fum [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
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
    return [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 topc 1 botc 0 viasrc 0 viadrn 0]
}

proc res_cell {w l} {
    global gds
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
    return [magic::gencell_makecell sg13g2::cap_cmim w $size l $size nx 1 ny $count]
}

# pins: net, layer (metal2 or metal4), x, and the y where the wire leaves the device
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
    set x [expr {$x + $columns * ($size + 1.8) + 1.0}]
}

# channel of metal3 tracks under the row, each entry a net (or a sense track such as
# x1:s) with its width and the space above it. A track takes the highest level that it
# clears in the order given, so the nets listed first sit next to their pins. Port and
# sense tracks run on to the right edge, where the label sits. An entry "shield" puts a
# vss track over the full length of the two tracks beside it, each on a level of its
# own. A shield is tied to every vss drop that it crosses, and to a strap at the edge
# when it runs that far.
proc channel {tracks ports} {
    global pins x edges levels
    set edge [expr {$x + 2.0}]
    set cell [cellname list self]
    set edges($cell) [expr {$edge + 0.25}]
    set levels($cell) {}
    set names {}
    set count 0
    set entries {}
    foreach entry $tracks {
        if {[lindex $entry 0] eq "shield"} { set entry [lreplace $entry 0 0 vss:shield[incr count]] }
        lappend entries $entry
        lappend names [lindex $entry 0]
    }

    set reach {}
    foreach item $pins {
        foreach net [lindex $item 0] {
            if {$net ni $names} { error "net $net has no track" }
            dict lappend reach $net [lindex $item 2]
        }
    }

    # spans, shields last
    foreach name $names {
        if {[string match vss:shield* $name]} continue
        set columns [expr {[dict exists $reach $name] ? [dict get $reach $name] : {}}]
        set net [lindex [split $name :] 0]
        set port [expr {$net in $ports && ($name eq $net || [string match *:s $name])}]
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
    set y 0.0
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set width 0.0
        set space 0.0
        dict for {name item} $placed {
            if {[lindex $item 0] == $row} {
                set width [expr {max($width, [lindex $item 3])}]
                set space [expr {max($space, [lindex $item 4])}]
            }
        }
        set y [expr {$y - $space - $width / 2.0}]
        set level($row) $y
        set y [expr {$y - $width / 2.0}]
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

    # drops from the pins, then the tracks
    foreach item $pins {
        lassign $item nets layer px py
        set n [expr {$layer eq "metal2" ? 2 : 3}]
        set low $py
        foreach net $nets {
            set ty $level([lindex [dict get $placed $net] 0])
            set low [expr {min($low, $ty)}]
            via $n $px $ty 0.25 0.15
        }
        rect $layer [expr {$px - 0.1}] [expr {$low - 0.15}] [expr {$px + 0.1}] $py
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
}

proc begin {cell} {
    global pins x base
    cellname create $cell
    load $cell
    set pins {}
    set x 0.0
    set base 1.5
}

source $root/layout/khn_rc.tcl
source $root/layout/dvcc.tcl
source $root/layout/assembly.tcl
if {[info exists drawing_only]} { return }

# one cell per run, because a second gds write in one session drops the rppd pSD
set cell $env(LAYOUT_CELL)
load $cell
gds write $gds/$cell.gds
quit -noprompt
