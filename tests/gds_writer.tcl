# GDS-II stream from a case text, 1 nm database unit, coordinates in um:
#   cell NAME
#   rect LAYER/TYPE x1 y1 x2 y2          written as a BOUNDARY
#   box LAYER/TYPE x1 y1 x2 y2           written as a BOX
#   polygon LAYER/TYPE x y x y ...
#   path LAYER/TYPE WIDTH PATHTYPE x y x y ...
#   sref CELL x y ?angle A? ?mirror? ?mag M?
#   aref CELL COLUMNS ROWS x y COLUMN_PITCH ROW_PITCH ?angle A? ?mirror?

namespace eval gds_writer {}

proc gds_writer::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 72057594037927936.0))}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gds_writer::record {type datatype {payload ""}} {
    binary format SucucuA* [expr {4 + [string length $payload]}] $type $datatype $payload
}

proc gds_writer::text {type value} {
    if {[string length $value] % 2} {
        append value "\0"
    }
    record $type 6 $value
}

proc gds_writer::nm {value} {
    expr {round($value * 1000.0)}
}

proc gds_writer::points {values} {
    record 0x10 3 [binary format I* [lmap value $values {nm $value}]]
}

proc gds_writer::layer {name} {
    lassign [split $name /] number type
    return [record 0x0d 2 [binary format S $number]][record 0x0e 2 [binary format S $type]]
}

proc gds_writer::transform {options} {
    set flags 0
    set angle 0
    set magnification 1
    for {set i 0} {$i < [llength $options]} {incr i} {
        switch -- [lindex $options $i] {
            mirror { set flags 0x8000 }
            angle { set angle [lindex $options [incr i]] }
            mag { set magnification [lindex $options [incr i]] }
            default { error "unknown placement option [lindex $options $i]" }
        }
    }
    set result [record 0x1a 1 [binary format S $flags]]
    if {$magnification != 1} {
        append result [record 0x1b 5 [real8 $magnification]]
    }
    if {$angle != 0} {
        append result [record 0x1c 5 [real8 $angle]]
    }
    return $result
}

proc gds_writer::element {words} {
    set arguments [lrange $words 1 end]
    switch -- [lindex $words 0] {
        rect {
            lassign $arguments name x1 y1 x2 y2
            return [record 0x08 0][layer $name][points [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]][record 0x11 0]
        }
        box {
            lassign $arguments name x1 y1 x2 y2
            lassign [split $name /] number type
            return [record 0x2d 0][record 0x0d 2 [binary format S $number]][record 0x2e 2 [binary format S $type]][points \
                [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]][record 0x11 0]
        }
        polygon {
            set name [lindex $arguments 0]
            set values [lrange $arguments 1 end]
            lappend values {*}[lrange $values 0 1]
            return [record 0x08 0][layer $name][points $values][record 0x11 0]
        }
        path {
            lassign $arguments name width type
            return [record 0x09 0][layer $name][record 0x21 2 [binary format S $type]][record 0x0f 3 \
                [binary format I [nm $width]]][points [lrange $arguments 3 end]][record 0x11 0]
        }
        sref {
            lassign $arguments child x y
            return [record 0x0a 0][text 0x12 $child][transform [lrange $arguments 3 end]][points \
                [list $x $y]][record 0x11 0]
        }
        aref {
            lassign $arguments child columns rows x y column_pitch row_pitch
            set corners [list $x $y [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]
            return [record 0x0b 0][text 0x12 $child][transform [lrange $arguments 7 end]][record 0x13 2 \
                [binary format SS $columns $rows]][points $corners][record 0x11 0]
        }
        default {
            error "unknown case line: $words"
        }
    }
}

# elements of each cell written in reverse order when reverse is set
proc gds_writer::write {case_path gds_path {reverse 0}} {
    set channel [open $case_path r]
    set lines [split [read $channel] \n]
    close $channel

    set cells {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[lindex $line 0] eq "cell"} {
            lappend cells [lindex $line 1] {}
        } else {
            lset cells end [linsert [lindex $cells end] end $line]
        }
    }

    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set stream [record 0x00 2 [binary format S 600]][record 0x01 2 $stamp][text 0x02 cases]
    append stream [record 0x03 5 [real8 0.001][real8 1e-9]]
    foreach {name elements} $cells {
        if {$reverse} {
            set elements [lreverse $elements]
        }
        append stream [record 0x05 2 $stamp][text 0x06 $name]
        foreach words $elements {
            append stream [element $words]
        }
        append stream [record 0x07 0]
    }
    append stream [record 0x04 0]

    set channel [open $gds_path wb]
    puts -nonewline $channel $stream
    close $channel
}
