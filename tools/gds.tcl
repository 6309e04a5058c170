namespace eval gds {
    variable record_names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR
        0x06 STRNAME 0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF
        0x0c TEXT 0x0d LAYER 0x0e DATATYPE 0x0f WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x15 NODE 0x16 TEXTTYPE 0x17 PRESENTATION
        0x19 STRING 0x1a STRANS 0x1b MAG 0x1c ANGLE 0x1f REFLIBS 0x20 FONTS
        0x21 PATHTYPE 0x22 GENERATIONS 0x23 ATTRTABLE 0x26 ELFLAGS 0x27 ELKEY
        0x2a NODETYPE 0x2b PROPATTR 0x2c PROPVALUE 0x2d BOX 0x2e BOXTYPE
        0x2f PLEX 0x30 BGNEXTN 0x31 ENDEXTN
    }
    variable element_kinds {BOUNDARY PATH SREF AREF TEXT NODE BOX}
}

proc gds::field {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

proc gds::real8 {bytes} {
    binary scan $bytes cu* values
    set first [lindex $values 0]
    set mantissa 0
    foreach byte [lrange $values 1 end] {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * pow(16, ($first & 0x7f) - 64)}]
    expr {$first & 0x80 ? -$value : $value}
}

proc gds::decode {datatype body} {
    switch -- $datatype {
        0 { return {} }
        1 - 2 { binary scan $body S* values }
        3 { binary scan $body I* values }
        5 {
            set values {}
            for {set i 0} {$i + 8 <= [string length $body]} {incr i 8} {
                lappend values [real8 [string range $body $i [expr {$i + 7}]]]
            }
        }
        6 { set values [string trimright $body "\0"] }
        default { error "data type $datatype is not GDS-II" }
    }
    return $values
}

# library as a dict: unit_um (um per database unit) and cells (name -> element list)
proc gds::read {path} {
    variable record_names
    variable element_kinds
    if {![file isfile $path]} {
        error "GDS file $path not found"
    }
    set channel [open $path rb]
    set data [::read $channel]
    close $channel

    set size [string length $data]
    set offset 0
    set cells [dict create]
    set unit_um ""
    set cell ""
    set element ""
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "$path: truncated record at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$offset == 0 && ($type != 0 || $datatype != 2)} {
            error "$path: not a GDS-II stream (no HEADER record)"
        }
        if {$length < 4 || $length % 2} {
            error "$path: garbled record length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            error "$path: truncated record at byte $offset"
        }
        set name [field $record_names [format 0x%02x $type] ""]
        if {$name eq ""} {
            error "$path: unknown record type $type at byte $offset"
        }
        if {$datatype > 6 || $datatype == 4} {
            error "$path: garbled data type $datatype at byte $offset"
        }
        set values [decode $datatype [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]]
        set at $offset
        incr offset $length

        if {$element ne ""} {
            switch -- $name {
                ENDEL {
                    dict lappend cells $cell $element
                    set element ""
                }
                LAYER - DATATYPE - BOXTYPE - TEXTTYPE - WIDTH - PATHTYPE - BGNEXTN - ENDEXTN -
                SNAME - STRANS - MAG - ANGLE - COLROW - XY {
                    dict set element $name $values
                }
                ELFLAGS - PLEX - PROPATTR - PROPVALUE - PRESENTATION - STRING - NODETYPE - ELKEY {}
                default {
                    error "$path: record $name inside an element at byte $at"
                }
            }
            continue
        }
        switch -- $name {
            HEADER - BGNLIB - LIBNAME - REFLIBS - FONTS - GENERATIONS - ATTRTABLE {}
            UNITS {
                if {[llength $values] != 2 || [lindex $values 1] <= 0} {
                    error "$path: garbled UNITS record"
                }
                set unit_um [expr {[lindex $values 1] * 1e6}]
            }
            BGNSTR {
                set cell ""
            }
            STRNAME {
                set cell $values
                if {[dict exists $cells $cell]} {
                    error "$path: cell $cell defined twice"
                }
                dict set cells $cell {}
            }
            ENDSTR {
                set cell ""
            }
            ENDLIB {
                set ended 1
                break
            }
            default {
                if {$name ni $element_kinds || $cell eq ""} {
                    error "$path: record $name out of place at byte $at"
                }
                set element [dict create kind $name]
            }
        }
    }
    if {!$ended} {
        error "$path: truncated, no ENDLIB record"
    }
    if {$unit_um eq ""} {
        error "$path: no UNITS record"
    }
    dict create unit_um $unit_um cells $cells
}

# child to parent matrix {a b c d}; with the origin {tx ty} appended it maps
# x' = a x + b y + tx, y' = c x + d y + ty
proc gds::placement {element cell} {
    set strans [field $element STRANS 0]
    if {$strans & 0x0006} {
        error "reference to [dict get $element SNAME] in $cell uses an absolute magnification or angle"
    }
    set mirror [expr {($strans & 0x8000) != 0}]
    set magnification [field $element MAG 1.0]
    set angle [field $element ANGLE 0.0]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "reference to [dict get $element SNAME] in $cell is rotated by $angle degrees, not Manhattan"
    }
    lassign [lindex {{1 0 0 1} {0 -1 1 0} {-1 0 0 -1} {0 1 -1 0}} [expr {$quarter % 4}]] a b c d
    if {$mirror} {
        set b [expr {-$b}]
        set d [expr {-$d}]
    }
    if {$magnification != 1.0} {
        foreach name {a b c d} {
            set $name [expr {[set $name] * $magnification}]
        }
    }
    list $a $b $c $d
}

proc gds::transform_rects {transform rects} {
    lassign $transform a b c d e f
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set u1 [expr {$a * $x1 + $b * $y1 + $e}]
        set v1 [expr {$c * $x1 + $d * $y1 + $f}]
        set u2 [expr {$a * $x2 + $b * $y2 + $e}]
        set v2 [expr {$c * $x2 + $d * $y2 + $f}]
        lappend result [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] \
            [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
    }
    return $result
}

proc gds::um {x y unit} {
    format "(%.3f, %.3f) um" [expr {$x * $unit}] [expr {$y * $unit}]
}

# rectilinear polygon cut into rectangles by even-odd slabs
proc gds::polygon_rects {points where unit} {
    set count [expr {[llength $points] / 2}]
    if {[lindex $points 0] == [lindex $points end-1] && [lindex $points 1] == [lindex $points end]} {
        incr count -1
    }
    if {$count < 3} {
        error "boundary $where has fewer than three points"
    }
    set verticals {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] x1 y1
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "non-Manhattan boundary $where, edge [um $x1 $y1 $unit] to [um $x2 $y2 $unit]"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend verticals [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]
    set rects {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set xs {}
        foreach edge $verticals {
            lassign $edge x bottom top
            if {$bottom <= $low && $top >= $high} {
                lappend xs $x
            }
        }
        foreach {left right} [lsort -real $xs] {
            if {$right > $left} {
                lappend rects [list $left $low $right $high]
            }
        }
    }
    return $rects
}

proc gds::path_rects {element where unit} {
    set type [field $element PATHTYPE 0]
    set half [expr {abs([field $element WIDTH 0]) / 2.0}]
    if {$half == 0} {
        return {}
    }
    if {$half == round($half)} {
        set half [expr {round($half)}]
    }
    switch -- $type {
        0 { set begin 0; set end 0 }
        2 { set begin $half; set end $half }
        4 {
            set begin [field $element BGNEXTN 0]
            set end [field $element ENDEXTN 0]
        }
        default { error "path $where has round ends (type $type), not Manhattan" }
    }
    set points [dict get $element XY]
    set last [expr {[llength $points] / 2 - 2}]
    if {$last < 0} {
        error "path $where has fewer than two points"
    }
    set rects {}
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        set start [expr {$i == 0 ? $begin : $half}]
        set stop [expr {$i == $last ? $end : $half}]
        if {$y1 == $y2 && $x1 != $x2} {
            if {$x1 > $x2} {
                lassign [list $x2 $x1 $start $stop] x1 x2 stop start
            }
            lappend rects [list [expr {$x1 - $start}] [expr {$y1 - $half}] [expr {$x2 + $stop}] [expr {$y1 + $half}]]
        } elseif {$x1 == $x2 && $y1 != $y2} {
            if {$y1 > $y2} {
                lassign [list $y2 $y1 $start $stop] y1 y2 stop start
            }
            lappend rects [list [expr {$x1 - $half}] [expr {$y1 - $start}] [expr {$x1 + $half}] [expr {$y2 + $stop}]]
        } elseif {$x1 != $x2} {
            error "non-Manhattan path $where, segment [um $x1 $y1 $unit] to [um $x2 $y2 $unit]"
        }
    }
    return $rects
}

proc gds::cell_shapes {library cell layers memo_name stack} {
    upvar $memo_name memo
    if {[dict exists $memo $cell]} {
        return [dict get $memo $cell]
    }
    if {$cell in $stack} {
        error "cell $cell contains itself"
    }
    if {![dict exists $library cells $cell]} {
        error "cell $cell is referenced but not defined"
    }
    set shapes [dict create]
    foreach layer $layers {
        dict set shapes $layer {}
    }
    foreach element [dict get $library cells $cell] {
        set kind [dict get $element kind]
        switch -- $kind {
            BOUNDARY - BOX - PATH {
                set layer [field $element LAYER ""]/[field $element DATATYPE [field $element BOXTYPE 0]]
                if {$layer ni $layers} {
                    continue
                }
                set where "on $layer in $cell"
                if {$kind eq "PATH"} {
                    set rects [path_rects $element $where [dict get $library unit_um]]
                } else {
                    set rects [polygon_rects [dict get $element XY] $where [dict get $library unit_um]]
                }
                dict lappend shapes $layer {*}$rects
            }
            SREF - AREF {
                set child [dict get $element SNAME]
                set inner [cell_shapes $library $child $layers memo [linsert $stack end $cell]]
                set matrix [placement $element $cell]
                set points [dict get $element XY]
                if {$kind eq "SREF"} {
                    set origins [list [lrange $points 0 1]]
                } else {
                    lassign $points x0 y0 x1 y1 x2 y2
                    lassign [dict get $element COLROW] columns rows
                    if {$columns < 1 || $rows < 1} {
                        error "array of $child in $cell has $columns columns and $rows rows"
                    }
                    set origins {}
                    for {set row 0} {$row < $rows} {incr row} {
                        for {set column 0} {$column < $columns} {incr column} {
                            lappend origins [list \
                                [expr {$x0 + ($x1 - $x0) * $column / $columns + ($x2 - $x0) * $row / $rows}] \
                                [expr {$y0 + ($y1 - $y0) * $column / $columns + ($y2 - $y0) * $row / $rows}]]
                        }
                    }
                }
                foreach origin $origins {
                    set transform [concat $matrix $origin]
                    dict for {layer rects} $inner {
                        if {[llength $rects]} {
                            dict lappend shapes $layer {*}[transform_rects $transform $rects]
                        }
                    }
                }
            }
        }
    }
    dict set memo $cell $shapes
    return $shapes
}

# flattened rectangles of the named layers ("8/0") under top, in database units
proc gds::flatten {library top layers} {
    if {![dict exists $library cells $top]} {
        set names [lsort [dict keys [dict get $library cells]]]
        error "top cell $top not found (cells: [join $names {, }])"
    }
    set memo [dict create]
    cell_shapes $library $top $layers memo {}
}
