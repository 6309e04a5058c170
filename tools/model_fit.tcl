namespace eval model_fit {
    variable pi 3.141592653589793
    namespace export *
}

# complex numbers as {re im}
proc model_fit::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc model_fit::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc model_fit::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc model_fit::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} { error "division by a zero response" }
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc model_fit::scale {a factor} {
    list [expr {[lindex $a 0] * $factor}] [expr {[lindex $a 1] * $factor}]
}

# s = j 2 pi f
proc model_fit::jw {frequency} {
    variable pi
    list 0.0 [expr {2 * $pi * $frequency}]
}

# files and printed figures of the simulations
proc model_fit::read_text {path} {
    if {![file readable $path]} { error "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model_fit::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc model_fit::figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

# ngspice goes on after some errors, so a log that says so fails the run
proc model_fit::check_log {name text} {
    foreach line [split $text \n] {
        foreach pattern {{(?i)^\s*error} {(?i)timestep too small} {(?i)singular matrix} {(?i)no convergence}} {
            if {[regexp $pattern $line]} { error "$name: [string trim $line]" }
        }
    }
    return $text
}

# ngspice start-up for decks on the header that signoff writes: the kit's compiled
# devices, found beside the corner libraries that the header names, and more osdi files
proc model_fit::spiceinit {header args} {
    if {![regexp -line {^\.lib\s+(\S+)/models/cornerMOShv\.lib} [read_text $header] -> kit_ngspice]} {
        error "$header names no cornerMOShv.lib"
    }
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach device {mosvar psp103 psp103_nqs r3_cmc} {
        append init "osdi $kit_ngspice/osdi/$device.osdi\n"
    }
    foreach osdi $args { append init "osdi $osdi\n" }
    return $init
}

# one deck, written and run in a folder that holds the start-up file; returns the log
proc model_fit::simulate {folder name deck} {
    set path [file join $folder $name.sp]
    write_text $path $deck
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp >& $log}]
    cd $here
    set text [read_text $log]
    if {$failed} { error "ngspice failed on $path, see $log" }
    return [check_log $path $text]
}

# the rows of an ngspice wrdata file, each of width numbers
proc model_fit::read_rows {path width least} {
    if {![file readable $path]} { error "no simulation result $path" }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} { error "$path: expected $width columns, got: $line" }
        foreach field $fields {
            if {![regexp $number $field]} { error "$path: not a number: $field" }
        }
        lappend rows $fields
    }
    if {[llength $rows] < $least} { error "$path: fewer than $least rows" }
    return $rows
}

# complex vectors take three columns each (frequency, re, im)
proc model_fit::read_ac {path names} {
    set frequencies {}
    foreach name $names { set columns($name) {} }
    foreach fields [read_rows $path [expr {3 * [llength $names]}] 3] {
        set frequency [lindex $fields 0]
        if {[llength $frequencies] > 0 && $frequency <= [lindex $frequencies end]} {
            error "$path: frequencies do not rise at $frequency"
        }
        lappend frequencies $frequency
        set index 0
        foreach name $names {
            lappend columns($name) [lrange $fields [expr {$index + 1}] [expr {$index + 2}]]
            incr index 3
        }
    }
    set result [dict create frequency $frequencies]
    foreach name $names { dict set result $name $columns($name) }
    return $result
}

# real sweeps take two columns each (sweep value, value)
proc model_fit::read_sweep {path names} {
    foreach name $names { set columns($name) {} }
    foreach fields [read_rows $path [expr {2 * [llength $names]}] 5] {
        set index 1
        foreach name $names {
            lappend columns($name) [lindex $fields $index]
            incr index 2
        }
    }
    set result {}
    foreach name $names { dict set result $name $columns($name) }
    return $result
}

# elementwise arithmetic on response lists
proc model_fit::map {operation args} {
    set count [llength [lindex $args 0]]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set operands {}
        foreach list $args { lappend operands [lindex $list $index] }
        lappend result [{*}$operation {*}$operands]
    }
    return $result
}

proc model_fit::band_indices {frequencies low high} {
    set indices {}
    set index 0
    foreach frequency $frequencies {
        if {$frequency >= $low && $frequency <= $high} { lappend indices $index }
        incr index
    }
    if {[llength $indices] < 3} { error "fewer than three frequencies between $low and $high Hz" }
    return $indices
}

# h(f) = h0 / (1 + j 2 pi f tau): tau from the phase over the band by least squares,
# tan(phase) = -2 pi f tau, and h0 from the lowest frequency through the same pole. A
# negative tau is a phase lead.
proc model_fit::one_pole {frequencies response low high} {
    variable pi
    lassign [lindex $response 0] real imaginary
    if {$real == 0} { error "the response is zero at [lindex $frequencies 0] Hz" }
    if {abs($imaginary) > 0.05 * abs($real)} {
        error "the response is not real at [lindex $frequencies 0] Hz, so it has no dc value there"
    }
    set sign [expr {$real < 0 ? -1.0 : 1.0}]
    set numerator 0.0
    set denominator 0.0
    foreach index [band_indices $frequencies $low $high] {
        set omega [expr {2 * $pi * [lindex $frequencies $index]}]
        lassign [lindex $response $index] real imaginary
        set real [expr {$sign * $real}]
        set imaginary [expr {$sign * $imaginary}]
        if {$real <= 0} { error "the response turns by more than 90 degrees at [lindex $frequencies $index] Hz" }
        set numerator [expr {$numerator - $omega * $imaginary / $real}]
        set denominator [expr {$denominator + $omega * $omega}]
    }
    set tau [expr {$numerator / $denominator}]
    set omega [expr {2 * $pi * [lindex $frequencies 0]}]
    lassign [lindex $response 0] real imaginary
    set h0 [expr {$sign * hypot($real, $imaginary) * sqrt(1 + ($omega * $tau) ** 2)}]
    return [list $h0 $tau]
}

# y = j 2 pi f c: the mean capacitance over the band
proc model_fit::capacitance {frequencies admittance low high} {
    variable pi
    set sum 0.0
    set indices [band_indices $frequencies $low $high]
    foreach index $indices {
        set omega [expr {2 * $pi * [lindex $frequencies $index]}]
        set sum [expr {$sum + [lindex $admittance $index 1] / $omega}]
    }
    return [expr {$sum / [llength $indices]}]
}

# z = r + j 2 pi f l: r at the lowest frequency, l by least squares over the band
proc model_fit::series_rl {frequencies impedance low high} {
    variable pi
    set numerator 0.0
    set denominator 0.0
    foreach index [band_indices $frequencies $low $high] {
        set omega [expr {2 * $pi * [lindex $frequencies $index]}]
        set numerator [expr {$numerator + [lindex $impedance $index 1] * $omega}]
        set denominator [expr {$denominator + $omega * $omega}]
    }
    return [list [lindex $impedance 0 0] [expr {$numerator / $denominator}]]
}

# least-squares cubic y = c0 + c1 x + c2 x^2 + c3 x^3, returned as {c1 c2/c1 c3/c1}
proc model_fit::curvature {x y} {
    if {[llength $x] != [llength $y] || [llength $x] < 5} { error "a curvature fit needs five or more pairs" }
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 5} {incr column} { set matrix($row,$column) 0.0 }
    }
    foreach xi $x yi $y {
        for {set row 0} {$row < 4} {incr row} {
            for {set column 0} {$column < 4} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) + pow($xi, $row + $column)}]
            }
            set matrix($row,4) [expr {$matrix($row,4) + pow($xi, $row) * $yi}]
        }
    }
    # gauss-jordan with partial pivoting
    for {set pivot 0} {$pivot < 4} {incr pivot} {
        set best $pivot
        for {set row $pivot} {$row < 4} {incr row} {
            if {abs($matrix($row,$pivot)) > abs($matrix($best,$pivot))} { set best $row }
        }
        if {$matrix($best,$pivot) == 0} { error "the curvature fit is singular" }
        for {set column 0} {$column < 5} {incr column} {
            set swap $matrix($pivot,$column)
            set matrix($pivot,$column) $matrix($best,$column)
            set matrix($best,$column) $swap
        }
        for {set row 0} {$row < 4} {incr row} {
            if {$row == $pivot} { continue }
            set factor [expr {$matrix($row,$pivot) / $matrix($pivot,$pivot)}]
            for {set column $pivot} {$column < 5} {incr column} {
                set matrix($row,$column) [expr {$matrix($row,$column) - $factor * $matrix($pivot,$column)}]
            }
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        set c($row) [expr {$matrix($row,4) / $matrix($row,$row)}]
    }
    if {$c(1) == 0} { error "the copy has no linear term" }
    return [list $c(1) [expr {$c(2) / $c(1)}] [expr {$c(3) / $c(1)}]]
}

# the largest tracking error of the z copies, in percent of the nominal gain
proc model_fit::tracking_error {gains nominal} {
    if {[llength $gains] == 0} { error "no z gain to judge" }
    set worst 0.0
    foreach gain $gains {
        set error [expr {100.0 * abs($gain / $nominal - 1)}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

proc model_fit::corner_error {model transistor} {
    if {$transistor <= 0 || $model <= 0} { error "a corner of $model or $transistor Hz is no corner" }
    expr {100.0 * abs($model / $transistor - 1)}
}

# the x branch and the z- copy at one operating point, from a y1 run and an x run
# (the x run by a 1 A source into x), given the capacitances at x
proc model_fit::at_level {y1 x c_x c_pair1 low high} {
    set frequencies [dict get $y1 frequency]
    if {[dict get $x frequency] ne $frequencies} { error "the y1 and x runs have other frequencies" }
    set count [llength $frequencies]
    set s [map jw $frequencies]
    set one [lrepeat $count {1.0 0.0}]
    set negative [lrepeat $count {-1.0 0.0}]
    set pair1 [map mul $s [lrepeat $count [list $c_pair1 0.0]]]
    set node [map mul $s [lrepeat $count [list $c_x 0.0]]]

    # current out of the x branch, ahead of c_x and the pair's capacitance
    set branch_y1 [map add [dict get $y1 ix] [map add [map mul $pair1 [map sub [dict get $y1 vx] $one]] \
        [map mul $node [dict get $y1 vx]]]]
    set branch_x [map add [map sub [dict get $x ix] $one] [map mul [map add $pair1 $node] [dict get $x vx]]]

    # v(x) = -z_x i_x with y1 and y2 still
    lassign [series_rl $frequencies [map mul $negative [map div [dict get $x vx] $branch_x]] $low $high] r_x l_x
    lassign [one_pole $frequencies [map mul $negative [map div [dict get $y1 izn] $branch_y1]] $low $high] \
        alpha_n tau_alpha_n
    return [dict create r_x $r_x l_x $l_x alpha_n $alpha_n tau_alpha_n $tau_alpha_n branch_y1 $branch_y1 \
        branch_x $branch_x]
}

# a rate that rises with the x current as 1 + a1 i + a2 i^2, from its value at zero and at
# two currents either side; it must stay positive out to limit amperes either way
proc model_fit::level_rise {value0 current_low value_low current_high value_high limit} {
    foreach value [list $value0 $value_low $value_high] {
        if {$value <= 0} { error "a rate of $value is no rate" }
    }
    if {$current_low >= 0 || $current_high <= 0} { error "the two currents must lie either side of zero" }
    set low [expr {$value_low / $value0 - 1}]
    set high [expr {$value_high / $value0 - 1}]
    set determinant [expr {$current_low * $current_high ** 2 - $current_high * $current_low ** 2}]
    set a1 [expr {($low * $current_high ** 2 - $high * $current_low ** 2) / $determinant}]
    set a2 [expr {($high * $current_low - $low * $current_high) / $determinant}]
    foreach current [list [expr {-$limit}] $limit [expr {$a2 != 0 ? -$a1 / (2 * $a2) : 0}]] {
        if {abs($current) <= $limit && 1 + $a1 * $current + $a2 * $current ** 2 <= 0} {
            error "the rate falls to zero within $limit A"
        }
    }
    return [list $a1 $a2]
}

# the conveyor's linear matrix from seven ac runs of one bench: x into a load, y1, y2, ref
# and the z pins held at the analog ground by sources, each driven alone at 1 (the x run
# by a 1 A source into x). currents are those out of a pin into its bench source: ix
# through the load, iz* and iy* through the source that holds the pin.
proc model_fit::conveyor {runs low high} {
    set y1 [dict get $runs y1]
    set y2 [dict get $runs y2]
    set reference [dict get $runs ref]
    set x [dict get $runs x]
    set frequencies [dict get $y1 frequency]
    foreach run {y2 ref x zp1 zp2 zn} {
        if {[dict get $runs $run frequency] ne $frequencies} { error "the $run run has other frequencies" }
    }
    set count [llength $frequencies]
    set s [map jw $frequencies]
    set one [lrepeat $count {1.0 0.0}]
    set negative [lrepeat $count {-1.0 0.0}]

    # gate capacitance of the pairs, between y1 and xs and between y2 and ref through the
    # tail, from the ref run in which x follows ref while y1 and y2 stay still
    set c_pair1 [capacitance $frequencies [map div [dict get $reference iy1] [dict get $reference vx]] $low $high]
    set c_pair2 [capacitance $frequencies [dict get $reference iy2] $low $high]
    set pair1 [map mul $s [lrepeat $count [list $c_pair1 0.0]]]
    set into_y1 [map mul $negative [dict get $y1 iy]]
    set c_y1 [capacitance $frequencies [map sub $into_y1 [map mul $pair1 [map sub $one [dict get $y1 vx]]]] $low $high]
    set c_y2 [expr {[capacitance $frequencies [map mul $negative [dict get $y2 iy]] $low $high] - $c_pair2}]

    # x-node capacitance from the y1 and x runs, whose zp1 copies must give one alpha:
    # i_x = known + s c_x v(x)
    set known_y1 [map add [dict get $y1 ix] [map mul $pair1 [map sub [dict get $y1 vx] $one]]]
    set known_x [map add [map sub [dict get $x ix] $one] [map mul $pair1 [dict get $x vx]]]
    set sc [map div [map sub [map mul [dict get $x iz1] $known_y1] [map mul [dict get $y1 iz1] $known_x]] \
        [map sub [map mul [dict get $y1 iz1] [dict get $x vx]] [map mul [dict get $x iz1] [dict get $y1 vx]]]]
    set c_x [capacitance $frequencies $sc $low $high]
    set level [at_level $y1 $x $c_x $c_pair1 $low $high]
    dict with level {}
    set node [map mul $s [lrepeat $count [list $c_x 0.0]]]
    set branch_y2 [map add [dict get $y2 ix] [map mul [map add $node $pair1] [dict get $y2 vx]]]
    set z_x [map add [lrepeat $count [list $r_x 0.0]] [map mul $s [lrepeat $count [list $l_x 0.0]]]]

    # tracking
    lassign [one_pole $frequencies [map add [dict get $y1 vx] [map mul $z_x $branch_y1]] $low $high] beta1 tau_beta1
    lassign [one_pole $frequencies [map mul $negative [map add [dict get $y2 vx] [map mul $z_x $branch_y2]]] $low $high] \
        beta2 tau_beta2
    lassign [one_pole $frequencies [map div [dict get $y1 iz1] $branch_y1] $low $high] alpha_p1 tau_alpha_p1
    lassign [one_pole $frequencies [map div [dict get $y1 iz2] $branch_y1] $low $high] alpha_p2 tau_alpha_p2

    set result [dict create]
    foreach name {beta1 tau_beta1 beta2 tau_beta2 r_x l_x c_x alpha_p1 tau_alpha_p1 alpha_p2 tau_alpha_p2 \
        alpha_n tau_alpha_n c_y1 c_y2 c_pair1 c_pair2} {
        dict set result $name [set $name]
    }

    # z ports, driven one at a time
    foreach port {zp1 zp2 zn} {
        set admittance [map mul $negative [dict get $runs $port i]]
        dict set result c_$port [capacitance $frequencies $admittance $low $high]
        dict set result g_$port [lindex $admittance 0 0]
    }
    return $result
}

# the z+ headroom from the normalised copy gain against the pin level: a class-ab copy
# falls to half its gain as one half leaves saturation, so the window's edges are where
# the gain crosses 0.75, and v_knee = 1 / (8 slope) there fits 0.5 / (1 + exp)
proc model_fit::headroom {levels gains supply} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 5} {
        error "a headroom fit needs five or more levels with a gain each"
    }
    set upward {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        if {$index > 0 && [lindex $levels $index] <= [lindex $levels $index-1]} { error "the pin levels do not rise" }
        lappend upward $index
    }
    set crossings {}
    foreach direction {rising falling} {
        set order [expr {$direction eq "rising" ? $upward : [lreverse $upward]}]
        set found 0
        set previous {}
        foreach index $order {
            set level [lindex $levels $index]
            set gain [lindex $gains $index]
            if {$previous ne {} && $gain >= 0.75 && $previous_gain < 0.75} {
                set slope [expr {($gain - $previous_gain) / abs($level - $previous)}]
                lappend crossings [expr {$previous + ($level - $previous) * (0.75 - $previous_gain) / ($gain - $previous_gain)}] $slope
                set found 1
                break
            }
            set previous $level
            set previous_gain $gain
        }
        if {!$found} { error "the copy gain never crosses 0.75 on the $direction side of the sweep" }
    }
    lassign $crossings low slope_low high slope_high
    if {$low >= $high} { error "the headroom window is empty ($low V to $high V)" }
    set knee [expr {1.0 / (8 * max($slope_low, $slope_high))}]
    return [list $low [expr {$supply - $high}] $knee]
}
