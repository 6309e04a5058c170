namespace eval plot {
    variable width 600
    variable height 400
    variable area {70 16 584 352}

    variable background {255 255 255}
    variable ink {0 0 0}
    variable grid {200 200 200}
    variable minor {232 232 232}
    variable defaults {
        {31 119 180} {214 39 40} {44 160 44} {255 127 14}
        {148 103 189} {140 86 75} {227 119 194} {23 190 207}
    }

    # 5 by 7 glyphs, one row a number, most significant of 5 bits on the left
    variable glyphs {
        " " {0x00 0x00 0x00 0x00 0x00 0x00 0x00}
        "." {0x00 0x00 0x00 0x00 0x00 0x0C 0x0C}
        "," {0x00 0x00 0x00 0x00 0x0C 0x04 0x08}
        ":" {0x00 0x0C 0x0C 0x00 0x0C 0x0C 0x00}
        "-" {0x00 0x00 0x00 0x1F 0x00 0x00 0x00}
        "+" {0x00 0x04 0x04 0x1F 0x04 0x04 0x00}
        "=" {0x00 0x00 0x1F 0x00 0x1F 0x00 0x00}
        "/" {0x00 0x01 0x02 0x04 0x08 0x10 0x00}
        "(" {0x02 0x04 0x08 0x08 0x08 0x04 0x02}
        ")" {0x08 0x04 0x02 0x02 0x02 0x04 0x08}
        "%" {0x18 0x19 0x02 0x04 0x08 0x13 0x03}
        "_" {0x00 0x00 0x00 0x00 0x00 0x00 0x1F}
        "0" {0x0E 0x11 0x13 0x15 0x19 0x11 0x0E}
        "1" {0x04 0x0C 0x04 0x04 0x04 0x04 0x0E}
        "2" {0x0E 0x11 0x01 0x02 0x04 0x08 0x1F}
        "3" {0x1F 0x02 0x04 0x02 0x01 0x11 0x0E}
        "4" {0x02 0x06 0x0A 0x12 0x1F 0x02 0x02}
        "5" {0x1F 0x10 0x1E 0x01 0x01 0x11 0x0E}
        "6" {0x06 0x08 0x10 0x1E 0x11 0x11 0x0E}
        "7" {0x1F 0x01 0x02 0x04 0x08 0x08 0x08}
        "8" {0x0E 0x11 0x11 0x0E 0x11 0x11 0x0E}
        "9" {0x0E 0x11 0x11 0x0F 0x01 0x02 0x0C}
        "A" {0x0E 0x11 0x11 0x11 0x1F 0x11 0x11}
        "B" {0x1E 0x11 0x11 0x1E 0x11 0x11 0x1E}
        "C" {0x0E 0x11 0x10 0x10 0x10 0x11 0x0E}
        "D" {0x1C 0x12 0x11 0x11 0x11 0x12 0x1C}
        "E" {0x1F 0x10 0x10 0x1E 0x10 0x10 0x1F}
        "F" {0x1F 0x10 0x10 0x1E 0x10 0x10 0x10}
        "G" {0x0E 0x11 0x10 0x17 0x11 0x11 0x0F}
        "H" {0x11 0x11 0x11 0x1F 0x11 0x11 0x11}
        "I" {0x0E 0x04 0x04 0x04 0x04 0x04 0x0E}
        "J" {0x07 0x02 0x02 0x02 0x02 0x12 0x0C}
        "K" {0x11 0x12 0x14 0x18 0x14 0x12 0x11}
        "L" {0x10 0x10 0x10 0x10 0x10 0x10 0x1F}
        "M" {0x11 0x1B 0x15 0x15 0x11 0x11 0x11}
        "N" {0x11 0x11 0x19 0x15 0x13 0x11 0x11}
        "O" {0x0E 0x11 0x11 0x11 0x11 0x11 0x0E}
        "P" {0x1E 0x11 0x11 0x1E 0x10 0x10 0x10}
        "Q" {0x0E 0x11 0x11 0x11 0x15 0x12 0x0D}
        "R" {0x1E 0x11 0x11 0x1E 0x14 0x12 0x11}
        "S" {0x0F 0x10 0x10 0x0E 0x01 0x01 0x1E}
        "T" {0x1F 0x04 0x04 0x04 0x04 0x04 0x04}
        "U" {0x11 0x11 0x11 0x11 0x11 0x11 0x0E}
        "V" {0x11 0x11 0x11 0x11 0x11 0x0A 0x04}
        "W" {0x11 0x11 0x11 0x15 0x15 0x15 0x0A}
        "X" {0x11 0x11 0x0A 0x04 0x0A 0x11 0x11}
        "Y" {0x11 0x11 0x11 0x0A 0x04 0x04 0x04}
        "Z" {0x1F 0x01 0x02 0x04 0x08 0x10 0x1F}
        "a" {0x00 0x00 0x0E 0x01 0x0F 0x11 0x0F}
        "b" {0x10 0x10 0x16 0x19 0x11 0x11 0x1E}
        "c" {0x00 0x00 0x0E 0x10 0x10 0x11 0x0E}
        "d" {0x01 0x01 0x0D 0x13 0x11 0x11 0x0F}
        "e" {0x00 0x00 0x0E 0x11 0x1F 0x10 0x0E}
        "f" {0x06 0x09 0x08 0x1C 0x08 0x08 0x08}
        "g" {0x00 0x0F 0x11 0x11 0x0F 0x01 0x0E}
        "h" {0x10 0x10 0x16 0x19 0x11 0x11 0x11}
        "i" {0x04 0x00 0x0C 0x04 0x04 0x04 0x0E}
        "j" {0x02 0x00 0x06 0x02 0x02 0x12 0x0C}
        "k" {0x10 0x10 0x12 0x14 0x18 0x14 0x12}
        "l" {0x0C 0x04 0x04 0x04 0x04 0x04 0x0E}
        "m" {0x00 0x00 0x1A 0x15 0x15 0x11 0x11}
        "n" {0x00 0x00 0x16 0x19 0x11 0x11 0x11}
        "o" {0x00 0x00 0x0E 0x11 0x11 0x11 0x0E}
        "p" {0x00 0x00 0x1E 0x11 0x1E 0x10 0x10}
        "q" {0x00 0x00 0x0D 0x13 0x0F 0x01 0x01}
        "r" {0x00 0x00 0x16 0x19 0x10 0x10 0x10}
        "s" {0x00 0x00 0x0E 0x10 0x0E 0x01 0x1E}
        "t" {0x08 0x08 0x1C 0x08 0x08 0x09 0x06}
        "u" {0x00 0x00 0x11 0x11 0x11 0x13 0x0D}
        "v" {0x00 0x00 0x11 0x11 0x11 0x0A 0x04}
        "w" {0x00 0x00 0x11 0x11 0x15 0x15 0x0A}
        "x" {0x00 0x00 0x11 0x0A 0x04 0x0A 0x11}
        "y" {0x00 0x00 0x11 0x11 0x0F 0x01 0x0E}
        "z" {0x00 0x00 0x1F 0x02 0x04 0x08 0x1F}
    }

    variable prefixes {-15 f -12 p -9 n -6 u -3 m 0 {} 3 k 6 M 9 G 12 T}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# input checks

proc plot::check_number {value what} {
    variable number
    if {![regexp $number $value] || abs(double($value)) > 1.7976931348623157e308} {
        error "$what \"$value\" is not a number"
    }
}

proc plot::check_series {series scale} {
    set index 0
    foreach entry $series {
        incr index
        set name [expr {[dict exists $entry label] ? [dict get $entry label] : "series $index"}]
        foreach key {x y} {
            if {![dict exists $entry $key]} {
                error "$name has no $key values"
            }
        }
        set xs [dict get $entry x]
        set ys [dict get $entry y]
        if {[llength $xs] == 0 || [llength $ys] == 0} {
            error "$name is empty"
        }
        if {[llength $xs] != [llength $ys]} {
            error "$name has [llength $xs] x values and [llength $ys] y values"
        }
        foreach x $xs y $ys {
            check_number $x "$name x value"
            check_number $y "$name y value"
        }
        if {$scale eq "log"} {
            foreach x $xs {
                if {$x <= 0} {
                    error "$name x value $x is not positive on a logarithmic axis"
                }
            }
        }
        set previous {}
        foreach x $xs {
            if {$previous ne {} && $x <= $previous} {
                error "$name x values are not increasing at $x after $previous"
            }
            set previous $x
        }
        if {[dict exists $entry colour]} {
            set colour [dict get $entry colour]
            if {[llength $colour] != 3} {
                error "$name colour \"$colour\" is not three components"
            }
            foreach component $colour {
                if {![string is integer -strict $component] || $component < 0 || $component > 255} {
                    error "$name colour \"$colour\" is not three components from 0 to 255"
                }
            }
        }
    }
}

proc plot::check_range {range scale what} {
    if {[llength $range] != 2} {
        error "$what \"$range\" is not two numbers"
    }
    lassign $range low high
    check_number $low $what
    check_number $high $what
    if {$low >= $high} {
        error "$what \"$range\" is not increasing"
    }
    if {$scale eq "log" && $low <= 0} {
        error "$what \"$range\" is not positive on a logarithmic axis"
    }
}

# axes and labels

proc plot::step {span} {
    set magnitude [expr {10.0 ** floor(log10($span / 6.0))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$span / $step <= 8} {
            return $step
        }
    }
    return [expr {10 * $magnitude}]
}

proc plot::decimals {step} {
    for {set digits 0} {$digits < 12} {incr digits} {
        set scaled [expr {$step * 10.0 ** $digits}]
        if {abs($scaled - round($scaled)) < 1e-6 * $scaled} {
            return $digits
        }
    }
    return $digits
}

proc plot::linear_label {value digits} {
    set text [format %.*f $digits $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc plot::decade_label {exponent} {
    variable prefixes
    set power [expr {3 * int(floor($exponent / 3.0))}]
    if {![dict exists $prefixes $power]} {
        return "1e$exponent"
    }
    return [expr {10 ** ($exponent - $power)}][dict get $prefixes $power]
}

proc plot::auto_range {values scale} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$scale eq "log"} {
        if {$low == $high} {
            return [list [expr {$low / 10.0}] [expr {$high * 10.0}]]
        }
        return [list $low $high]
    }
    if {$low == $high} {
        set low [expr {$low - 1.0}]
        set high [expr {$high + 1.0}]
    }
    set step [step [expr {$high - $low}]]
    list [expr {floor($low / $step + 1e-9) * $step}] [expr {ceil($high / $step - 1e-9) * $step}]
}

# ticks as {value label} pairs
proc plot::ticks {range scale} {
    lassign $range low high
    set result {}
    if {$scale eq "log"} {
        set first [expr {int(ceil(log10($low) - 1e-9))}]
        set last [expr {int(floor(log10($high) + 1e-9))}]
        for {set exponent $first} {$exponent <= $last} {incr exponent} {
            lappend result [list [expr {10.0 ** $exponent}] [decade_label $exponent]]
        }
        return $result
    }
    set step [step [expr {$high - $low}]]
    set digits [decimals $step]
    set first [expr {int(ceil($low / $step - 1e-9))}]
    set last [expr {int(floor($high / $step + 1e-9))}]
    for {set count $first} {$count <= $last} {incr count} {
        set value [expr {$count * $step}]
        lappend result [list $value [linear_label $value $digits]]
    }
    return $result
}

proc plot::column {x} {
    variable area
    variable xscale
    variable xrange
    lassign $area left top right bottom
    lassign $xrange low high
    if {$xscale eq "log"} {
        set fraction [expr {(log10($x) - log10($low)) / (log10($high) - log10($low))}]
    } else {
        set fraction [expr {($x - $low) / double($high - $low)}]
    }
    expr {$left + $fraction * ($right - $left)}
}

proc plot::row {y} {
    variable area
    variable yrange
    lassign $area left top right bottom
    lassign $yrange low high
    expr {$bottom - ($y - $low) / double($high - $low) * ($bottom - $top)}
}

# canvas

proc plot::colour_index {colour} {
    variable palette
    set index [lsearch -exact $palette $colour]
    if {$index < 0} {
        set index [llength $palette]
        lappend palette $colour
    }
    return $index
}

proc plot::dot {column row index} {
    variable pixels
    variable width
    variable height
    if {$column >= 0 && $column < $width && $row >= 0 && $row < $height} {
        lset pixels [expr {$row * $width + $column}] $index
    }
}

proc plot::fill {left top right bottom index} {
    for {set row $top} {$row <= $bottom} {incr row} {
        for {set column $left} {$column <= $right} {incr column} {
            dot $column $row $index
        }
    }
}

proc plot::segment {column1 row1 column2 row2 index {pen 1}} {
    set column1 [expr {int(round($column1))}]
    set row1 [expr {int(round($row1))}]
    set column2 [expr {int(round($column2))}]
    set row2 [expr {int(round($row2))}]
    set delta_column [expr {abs($column2 - $column1)}]
    set delta_row [expr {-abs($row2 - $row1)}]
    set step_column [expr {$column1 < $column2 ? 1 : -1}]
    set step_row [expr {$row1 < $row2 ? 1 : -1}]
    set error [expr {$delta_column + $delta_row}]
    while 1 {
        for {set offset_row 0} {$offset_row < $pen} {incr offset_row} {
            for {set offset_column 0} {$offset_column < $pen} {incr offset_column} {
                dot [expr {$column1 + $offset_column}] [expr {$row1 + $offset_row}] $index
            }
        }
        if {$column1 == $column2 && $row1 == $row2} {
            break
        }
        set double [expr {2 * $error}]
        if {$double >= $delta_row} {
            incr error $delta_row
            incr column1 $step_column
        }
        if {$double <= $delta_column} {
            incr error $delta_column
            incr row1 $step_row
        }
    }
}

# Liang-Barsky clipping to the plot area less the pen width, so far-off
# points cost nothing
proc plot::clip {column1 row1 column2 row2} {
    variable area
    lassign $area left top right bottom
    incr right -1
    incr bottom -1
    set delta_column [expr {$column2 - $column1}]
    set delta_row [expr {$row2 - $row1}]
    set enter 0.0
    set leave 1.0
    foreach p [list [expr {-$delta_column}] $delta_column [expr {-$delta_row}] $delta_row] \
            q [list [expr {$column1 - $left}] [expr {$right - $column1}] \
                   [expr {$row1 - $top}] [expr {$bottom - $row1}]] {
        if {$p == 0} {
            if {$q < 0} {
                return {}
            }
            continue
        }
        set ratio [expr {double($q) / $p}]
        if {$p < 0} {
            set enter [expr {max($enter, $ratio)}]
        } else {
            set leave [expr {min($leave, $ratio)}]
        }
    }
    if {$enter > $leave} {
        return {}
    }
    list [expr {$column1 + $enter * $delta_column}] [expr {$row1 + $enter * $delta_row}] \
        [expr {$column1 + $leave * $delta_column}] [expr {$row1 + $leave * $delta_row}]
}

proc plot::text_width {text} {
    expr {[string length $text] ? 6 * [string length $text] - 1 : 0}
}

# left edge and top row, or bottom row and left column when upright
proc plot::text {column row text index {upright 0}} {
    variable glyphs
    set position 0
    foreach character [split $text {}] {
        if {![dict exists $glyphs $character]} {
            error "no glyph for \"$character\" in \"$text\""
        }
        set line 0
        foreach bits [dict get $glyphs $character] {
            for {set bit 0} {$bit < 5} {incr bit} {
                if {$bits & (0x10 >> $bit)} {
                    if {$upright} {
                        dot [expr {$column + $line}] [expr {$row - $position - $bit}] $index
                    } else {
                        dot [expr {$column + $position + $bit}] [expr {$row + $line}] $index
                    }
                }
            }
            incr line
        }
        incr position 6
    }
}

# whitespace-separated records without blank and # lines, every column a
# number except those listed in words
# the one file of that name in a run folder of make plots
proc plot::run_file {root run name} {
    set found [glob -nocomplain [file join $root build plots $run spec * * $name]]
    if {[llength $found] != 1} {
        error "build/plots/$run holds [llength $found] copies of $name instead of one, run make plots"
    }
    lindex $found 0
}

proc plot::read_table {path count {words {}}} {
    variable number
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {[llength $fields] != $count} {
            error "$path line $line_number has [llength $fields] fields instead of $count"
        }
        set position 0
        foreach field $fields {
            if {$position ni $words && (![regexp $number $field]
                    || abs(double($field)) > 1.7976931348623157e308)} {
                error "$path line $line_number field [expr {$position + 1}] \"$field\" is not a number"
            }
            incr position
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "$path holds no data"
    }
    return $rows
}

# png

proc plot::chunk {type data} {
    set body $type$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}

proc plot::encode {} {
    variable pixels
    variable palette
    variable width
    variable height
    set raw {}
    for {set row 0} {$row < $height} {incr row} {
        set start [expr {$row * $width}]
        append raw \x00 [binary format c* [lrange $pixels $start [expr {$start + $width - 1}]]]
    }
    set colours {}
    foreach colour $palette {
        append colours [binary format c3 $colour]
    }
    set png [binary format H16 89504E470D0A1A0A]
    append png [chunk IHDR [binary format IIccccc $width $height 8 3 0 0 0]]
    append png [chunk PLTE $colours] [chunk IDAT [zlib compress $raw 9]] [chunk IEND {}]
    return $png
}

# the whole image is made in memory and renamed into place, so a failure
# never leaves an empty or partial file behind
proc plot::save {path data} {
    set temporary $path.[pid].part
    if {[catch {
        set channel [open $temporary wb]
        puts -nonewline $channel $data
        close $channel
        file rename -force $temporary $path
    } message options]} {
        catch {close $channel}
        file delete -force $temporary
        return -options $options $message
    }
}

# legend corner with the fewest series pixels under it
proc plot::legend_place {box_width box_height placement first_series} {
    variable area
    variable pixels
    variable width
    lassign $area left top right bottom
    set corners [dict create \
        top-right [list [expr {$right - 6 - $box_width}] [expr {$top + 6}]] \
        top-left [list [expr {$left + 6}] [expr {$top + 6}]] \
        bottom-right [list [expr {$right - 6 - $box_width}] [expr {$bottom - 6 - $box_height}]] \
        bottom-left [list [expr {$left + 6}] [expr {$bottom - 6 - $box_height}]]]
    if {$placement ne "auto"} {
        if {![dict exists $corners $placement]} {
            error "legend place \"$placement\" is not auto or one of [dict keys $corners]"
        }
        return [dict get $corners $placement]
    }
    set best {}
    set fewest {}
    dict for {name corner} $corners {
        lassign $corner column row
        set count 0
        for {set line $row} {$line < $row + $box_height} {incr line} {
            set start [expr {$line * $width + $column}]
            foreach index [lrange $pixels $start [expr {$start + $box_width - 1}]] {
                if {$index >= $first_series} {
                    incr count
                }
            }
        }
        if {$fewest eq {} || $count < $fewest} {
            set fewest $count
            set best $corner
        }
    }
    return $best
}

proc plot::write {path series args} {
    variable width
    variable height
    variable area
    variable pixels
    variable palette
    variable background
    variable ink
    variable grid
    variable minor
    variable defaults
    variable xscale
    variable xrange
    variable yrange

    set options [dict create -xscale linear -xtitle {} -ytitle {} -xrange {} -yrange {} \
        -notes {} -legend auto]
    if {[llength $args] % 2} {
        error "option \"[lindex $args end]\" has no value"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "unknown option \"$name\", expected one of [join [dict keys $options] {, }]"
        }
        dict set options $name $value
    }
    set xscale [dict get $options -xscale]
    if {$xscale ni {linear log}} {
        error "x scale \"$xscale\" is not linear or log"
    }
    if {[llength $series] == 0} {
        error "no series to plot"
    }
    check_series $series $xscale

    set all_x {}
    set all_y {}
    foreach entry $series {
        lappend all_x {*}[dict get $entry x]
        lappend all_y {*}[dict get $entry y]
    }
    set xrange [dict get $options -xrange]
    if {$xrange eq {}} {
        set xrange [auto_range $all_x $xscale]
    }
    check_range $xrange $xscale "x range"
    set yrange [dict get $options -yrange]
    if {$yrange eq {}} {
        set yrange [auto_range $all_y linear]
    }
    check_range $yrange linear "y range"
    foreach note [dict get $options -notes] {
        if {[llength $note] != 3} {
            error "note \"$note\" is not x, y and text"
        }
        check_number [lindex $note 0] "note x"
        check_number [lindex $note 1] "note y"
        if {$xscale eq "log" && [lindex $note 0] <= 0} {
            error "note x [lindex $note 0] is not positive on a logarithmic axis"
        }
    }

    set palette [list $background $ink $grid $minor]
    set pixels [lrepeat [expr {$width * $height}] 0]
    lassign $area left top right bottom

    # grid
    set xticks [ticks $xrange $xscale]
    set yticks [ticks $yrange linear]
    if {$xscale eq "log"} {
        lassign $xrange low high
        for {set exponent [expr {int(floor(log10($low)))}]} {10.0 ** $exponent < $high} {incr exponent} {
            foreach factor {2 3 4 5 6 7 8 9} {
                set x [expr {$factor * 10.0 ** $exponent}]
                if {$x > $low && $x < $high} {
                    set column [expr {int(round([column $x]))}]
                    segment $column $top $column $bottom 3
                }
            }
        }
    }
    foreach tick $xticks {
        set column [expr {int(round([column [lindex $tick 0]]))}]
        segment $column $top $column $bottom 2
    }
    foreach tick $yticks {
        set row [expr {int(round([row [lindex $tick 0]]))}]
        segment $left $row $right $row 2
    }

    # series
    set first_series 4
    set count 0
    set entries {}
    foreach entry $series {
        if {[dict exists $entry colour]} {
            set colour [dict get $entry colour]
        } else {
            set colour [lindex $defaults [expr {$count % [llength $defaults]}]]
        }
        incr count
        set index [colour_index $colour]
        set previous {}
        foreach x [dict get $entry x] y [dict get $entry y] {
            set point [list [column $x] [row $y]]
            if {$previous eq {}} {
                set previous $point
            }
            set piece [clip {*}$previous {*}$point]
            if {$piece ne {}} {
                segment {*}$piece $index 2
            }
            set previous $point
        }
        if {[dict exists $entry label] && [dict get $entry label] ne {}} {
            set label [dict get $entry label]
            if {![dict exists $entries $label]} {
                dict set entries $label $index
            }
        }
    }

    segment $left $top $right $top 1
    segment $left $bottom $right $bottom 1
    segment $left $top $left $bottom 1
    segment $right $top $right $bottom 1

    # tick labels and titles
    foreach tick $xticks {
        lassign $tick value label
        set column [expr {int(round([column $value]))}]
        segment $column $bottom $column [expr {$bottom + 3}] 1
        text [expr {$column - [text_width $label] / 2}] [expr {$bottom + 6}] $label 1
    }
    foreach tick $yticks {
        lassign $tick value label
        set row [expr {int(round([row $value]))}]
        segment [expr {$left - 3}] $row $left $row 1
        text [expr {$left - 6 - [text_width $label]}] [expr {$row - 3}] $label 1
    }
    set xtitle [dict get $options -xtitle]
    text [expr {($left + $right - [text_width $xtitle]) / 2}] [expr {$bottom + 24}] $xtitle 1
    set ytitle [dict get $options -ytitle]
    text 8 [expr {($top + $bottom + [text_width $ytitle]) / 2}] $ytitle 1 1

    foreach note [dict get $options -notes] {
        lassign $note x y label
        text [expr {int(round([column $x]))}] [expr {int(round([row $y])) - 3}] $label 1
    }

    # legend
    if {[dict size $entries]} {
        set longest 0
        foreach label [dict keys $entries] {
            set longest [expr {max($longest, [text_width $label])}]
        }
        set box_width [expr {$longest + 38}]
        set box_height [expr {11 * [dict size $entries] + 7}]
        lassign [legend_place $box_width $box_height [dict get $options -legend] $first_series] \
            column row
        fill $column $row [expr {$column + $box_width - 1}] [expr {$row + $box_height - 1}] 0
        set far_column [expr {$column + $box_width - 1}]
        set far_row [expr {$row + $box_height - 1}]
        segment $column $row $far_column $row 1
        segment $column $far_row $far_column $far_row 1
        segment $column $row $column $far_row 1
        segment $far_column $row $far_column $far_row 1
        set line [expr {$row + 5}]
        dict for {label index} $entries {
            segment [expr {$column + 6}] [expr {$line + 3}] [expr {$column + 24}] [expr {$line + 3}] \
                $index 2
            text [expr {$column + 32}] $line $label 1
            incr line 11
        }
    }

    save $path [encode]
}
