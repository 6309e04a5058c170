set root [file dirname [file dirname [file normalize [info script]]]]
set drawing_only 1
source $root/layout/kaglif_core.tcl
set pixels 600
load kaglif_core
flatten kaglif_core_flat
load kaglif_core_flat
save $root/build/gds/kaglif_core_flat

# magic's own pnm plot draws nothing without a display, so the flat cell's
# rectangles are painted here, lowest layer first
set colours {
    nwell {225 225 170}
    hvpdiff {110 190 110} hvndiff {110 190 110} hvpdiffc {110 190 110} hvndiffc {110 190 110}
    hvpsd {110 190 110} hvnsd {110 190 110} hvpsc {110 190 110} hvnsc {110 190 110}
    hvpmos {110 190 110} hvnmos {110 190 110}
    poly {205 70 70} polycont {205 70 70} ppolyres {205 70 70}
    metal1 {80 120 225} via1 {80 120 225}
    metal2 {170 95 205} via2 {170 95 205}
    metal3 {45 170 170} via3 {45 170 170}
    metal4 {235 150 45} via4 {235 150 45}
    metal5 {150 115 75}
    mimcap {125 125 125} mimcapcontact {125 125 125} metal6 {125 125 125} via5 {125 125 125}
}
set order {}
foreach {layer colour} $colours {
    lappend order $layer
    set shapes($layer) {}
}

set channel [open $root/build/gds/kaglif_core_flat.mag]
set layer ""
while {[gets $channel line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
    if {[info exists shapes($layer)] && [lindex $line 0] eq "rect"} {
        lappend shapes($layer) [lrange $line 1 4]
    }
}
close $channel

set xs {}
set ys {}
foreach layer $order {
    foreach shape $shapes($layer) {
        lassign $shape x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
}
if {[llength $xs] == 0} { error "no drawn layer in kaglif_core" }
set left [tcl::mathfunc::min {*}$xs]
set bottom [tcl::mathfunc::min {*}$ys]
set scale [expr {($pixels - 1.0) / ([tcl::mathfunc::max {*}$xs] - $left)}]
set height [expr {int(([tcl::mathfunc::max {*}$ys] - $bottom) * $scale) + 1}]

set row [lrepeat $pixels 0]
set image [lrepeat $height $row]
set palette [list [binary format ccc 255 255 255]]
foreach layer $order {
    set index [llength $palette]
    lappend palette [binary format c3 [dict get $colours $layer]]
    foreach shape $shapes($layer) {
        lassign $shape x1 y1 x2 y2
        set c1 [expr {int(($x1 - $left) * $scale)}]
        set c2 [expr {max($c1, int(($x2 - $left) * $scale))}]
        set r1 [expr {$height - 1 - int(($y2 - $bottom) * $scale)}]
        set r2 [expr {max($r1, $height - 1 - int(($y1 - $bottom) * $scale))}]
        for {set r $r1} {$r <= $r2} {incr r} {
            for {set c $c1} {$c <= $c2} {incr c} {
                lset image $r $c $index
            }
        }
    }
}

# png with Tcl's own zlib
proc chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

set raw {}
foreach line $image {
    append raw \x00
    foreach index $line {
        append raw [lindex $palette $index]
    }
}
set png [binary format H16 89504E470D0A1A0A]
append png [chunk IHDR [binary format IIccccc $pixels $height 8 2 0 0 0]]
append png [chunk IDAT [zlib compress $raw 9]] [chunk IEND {}]
set channel [open $root/doc/layout.png wb]
puts -nonewline $channel $png
close $channel
quit -noprompt
