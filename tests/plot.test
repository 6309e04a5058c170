package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plot_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tools plot.tcl]

set colour {200 40 40}

# signature, size and pixels of an 8-bit palette png without row filters
proc read_png {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set result [dict create signature [binary encode hex [string range $data 0 7]]]
    set position 8
    set compressed {}
    set chunks {}
    while {$position < [string length $data]} {
        binary scan $data @${position}Iua4 length type
        set body [string range $data $position+8 [expr {$position + 7 + $length}]]
        lappend chunks $type
        switch -- $type {
            IHDR {
                binary scan $body IIcucucucucu width height depth kind compression filter interlace
                dict set result width $width
                dict set result height $height
                dict set result kind $kind
            }
            PLTE {
                binary scan $body cu* components
                set palette {}
                foreach {red green blue} $components {
                    lappend palette [list $red $green $blue]
                }
                dict set result palette $palette
            }
            IDAT {
                append compressed $body
            }
        }
        incr position [expr {$length + 12}]
    }
    dict set result chunks $chunks
    set raw [zlib decompress $compressed]
    set stride [expr {[dict get $result width] + 1}]
    set rows {}
    for {set row 0} {$row < [dict get $result height]} {incr row} {
        set line [string range $raw [expr {$row * $stride}] [expr {($row + 1) * $stride - 1}]]
        if {[string index $line 0] ne "\x00"} {
            error "row $row has a filter"
        }
        lappend rows [string range $line 1 end]
    }
    dict set result rows $rows
    return $result
}

proc pixel {png column row} {
    binary scan [string index [lindex [dict get $png rows] $row] $column] cu index
    lindex [dict get $png palette] $index
}

# pixel of a point in data coordinates, from the plot area and the axis ranges
proc position {x y xrange yrange {scale linear}} {
    lassign $plot::area left top right bottom
    lassign $xrange low high
    if {$scale eq "log"} {
        set fraction [expr {log10($x / $low) / log10($high / $low)}]
    } else {
        set fraction [expr {($x - $low) / double($high - $low)}]
    }
    lassign $yrange bottom_value top_value
    set height [expr {($y - $bottom_value) / double($top_value - $bottom_value)}]
    list [expr {int(round($left + $fraction * ($right - $left)))}] \
        [expr {int(round($bottom - $height * ($bottom - $top)))}]
}

# falling line y = 20 - x
set xs {0 1 2 3 4 5 6 7 8 9 10}
set ys [lmap x $xs {expr {20 - $x}}]
set linear [file join $scratch linear.png]
plot::write $linear [list [dict create colour $colour x $xs y $ys]] \
    -xrange {0 10} -yrange {0 20} -xtitle "Time (us)" -ytitle "Level (%)"

# y = 10 log10(x) over four decades
set decades {1e3 1e4 1e5 1e6 1e7}
set levels [lmap x $decades {expr {10 * log10($x)}}]
set logarithmic [file join $scratch logarithmic.png]
plot::write $logarithmic [list [dict create colour $colour x $decades y $levels]] \
    -xscale log -xrange {1e3 1e7} -yrange {0 100} -xtitle "Frequency (Hz)" -ytitle "Gain (dB)"

tcltest::test png-header {signature, IHDR first and its size} -body {
    set png [read_png $linear]
    list [dict get $png signature] [lindex [dict get $png chunks] 0] [lindex [dict get $png chunks] end] \
        [dict get $png width] [dict get $png height]
} -result {89504e470d0a1a0a IHDR IEND 600 400}

tcltest::test linear-on-line {a point of the line has the series colour} -body {
    set png [read_png $linear]
    pixel $png {*}[position 4 16 {0 10} {0 20}]
} -result $colour

tcltest::test linear-ends {both ends of the line have the series colour} -body {
    set png [read_png $linear]
    list [pixel $png {*}[position 1 19 {0 10} {0 20}]] [pixel $png {*}[position 9 11 {0 10} {0 20}]]
} -result [list $colour $colour]

tcltest::test linear-far {a pixel far from every line is background} -body {
    set png [read_png $linear]
    pixel $png {*}[position 3 5.5 {0 10} {0 20}]
} -result $plot::background

tcltest::test log-on-line {a decade point has the series colour} -body {
    set png [read_png $logarithmic]
    list [pixel $png {*}[position 1e4 40 {1e3 1e7} {0 100} log]] \
        [pixel $png {*}[position 1e6 60 {1e3 1e7} {0 100} log]]
} -result [list $colour $colour]

tcltest::test log-far {a pixel far from every line is background} -body {
    set png [read_png $logarithmic]
    pixel $png {*}[position 1.5e4 90 {1e3 1e7} {0 100} log]
} -result $plot::background

tcltest::test legend-drawn {a labelled series gets a legend sample in its colour} -body {
    set path [file join $scratch legend.png]
    plot::write $path [list [dict create label "LP tt" colour $colour x $xs y $ys]] \
        -xrange {0 10} -yrange {0 20} -legend bottom-left
    set png [read_png $path]
    lassign $plot::area left top right bottom
    set count 0
    for {set column [expr {$left + 6}]} {$column < $left + 60} {incr column} {
        for {set row [expr {$bottom - 40}]} {$row < $bottom - 6} {incr row} {
            if {[pixel $png $column $row] eq $colour} {
                incr count
            }
        }
    }
    expr {$count > 10}
} -result 1

# bad input fails and leaves no file
proc bad_plot {name series args} {
    global scratch
    set path [file join $scratch $name.png]
    set failed [catch {plot::write $path $series {*}$args} message]
    return "$failed [file exists $path] $message"
}

tcltest::test empty-series {an empty series fails} -body {
    bad_plot empty [list [dict create x {} y {}]]
} -match glob -result {1 0 *is empty}

tcltest::test no-series {no series at all fails} -body {
    bad_plot none {}
} -match glob -result {1 0 *no series*}

tcltest::test non-numeric-y {a non-numeric y value fails} -body {
    bad_plot word [list [dict create x {1 2 3} y {1 abc 3}]]
} -match glob -result {1 0 *"abc" is not a number}

tcltest::test non-numeric-x {a NaN x value fails} -body {
    bad_plot nan [list [dict create x {1 NaN 3} y {1 2 3}]]
} -match glob -result {1 0 *"NaN" is not a number}

tcltest::test log-zero {a zero x value on a log axis fails} -body {
    bad_plot zero [list [dict create x {0 10 100} y {1 2 3}]] -xscale log
} -match glob -result {1 0 *not positive*}

tcltest::test log-negative {a negative x value on a log axis fails} -body {
    bad_plot negative [list [dict create x {-1 10 100} y {1 2 3}]] -xscale log
} -match glob -result {1 0 *not positive*}

tcltest::test falling-x {x values that fall fail} -body {
    bad_plot falling [list [dict create x {1 3 2} y {1 2 3}]]
} -match glob -result {1 0 *not increasing*}

tcltest::test repeated-x {a repeated x value fails} -body {
    bad_plot repeated [list [dict create x {1 2 2 3} y {1 2 3 4}]]
} -match glob -result {1 0 *not increasing*}

tcltest::test uneven-series {x and y of different lengths fail} -body {
    bad_plot uneven [list [dict create x {1 2 3} y {1 2}]]
} -match glob -result {1 0 *3 x values and 2 y values}

tcltest::test second-series-bad {a bad second series fails the whole plot} -body {
    bad_plot second [list [dict create x {1 2} y {1 2}] [dict create x {2 1} y {1 2}]]
} -match glob -result {1 0 *not increasing*}

tcltest::test unknown-glyph {a title with no glyph fails} -body {
    bad_plot glyph [list [dict create x {1 2} y {1 2}]] -xtitle "Temperature (\u00b0C)"
} -match glob -result {1 0 *no glyph*}

tcltest::test old-file-kept {a failed plot leaves an earlier file as it was} -body {
    set path [file join $scratch kept.png]
    file copy -force $linear $path
    set before [file size $path]
    catch {plot::write $path [list [dict create x {} y {}]]}
    expr {[file size $path] == $before && [file size $path] == [file size $linear]}
} -result 1

# tables
proc table_case {name text} {
    global scratch
    set path [file join $scratch $name.txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

tcltest::test table-read {comments and blank lines are skipped} -body {
    plot::read_table [table_case good "# amplitude source\n\n10 model\n20 transistor\n"] 2 1
} -result {{10 model} {20 transistor}}

tcltest::test table-missing {a missing table fails} -body {
    plot::read_table [file join $scratch absent.txt] 2
} -returnCodes error -match glob -result {*absent.txt is missing}

tcltest::test table-garbled {a garbled number fails} -body {
    plot::read_table [table_case garbled "1 2\n3 4x\n"] 2
} -returnCodes error -match glob -result {*line 2 field 2 "4x" is not a number}

tcltest::test table-short {a short line fails} -body {
    plot::read_table [table_case short "1 2\n3\n"] 2
} -returnCodes error -match glob -result {*line 2 has 1 fields instead of 2}

tcltest::test table-empty {a table of comments alone fails} -body {
    plot::read_table [table_case comments "# nothing\n"] 2
} -returnCodes error -match glob -result {*holds no data}

# the thd generator on the hand-made sweep
tcltest::test thd-example {the thd generator plots the example sweep} -body {
    set path [file join $scratch thd_amplitude.png]
    exec [info nameofexecutable] [file join $root doc plots thd.tcl] \
        [file join $root tests cases thd_sweep_example.txt] $path
    set png [read_png $path]
    list [dict get $png width] [dict get $png height] [llength [dict get $png palette]]
} -result {600 400 6}

tcltest::test thd-missing {the thd generator fails on a missing sweep} -body {
    set path [file join $scratch thd_missing.png]
    list [catch {exec [info nameofexecutable] [file join $root doc plots thd.tcl] \
        [file join $scratch absent.txt] $path}] [file exists $path]
} -result {1 0}

file delete -force $scratch
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
