#!/usr/bin/env tclsh

namespace eval thd {
    variable pi [expr {acos(-1.0)}]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable usage "usage: tclsh tools/thd.tcl RECORD FUNDAMENTAL_HZ\
        ?-periods N? ?-harmonics H? ?-column K?"
}

proc thd::is_number {field} {
    variable number
    regexp $number $field
}

proc thd::locate {path} {
    if {[file isfile $path]} {
        return $path
    }
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set candidate [file join $::env(SIGNOFF_DIR) $path]
        if {[file isfile $candidate]} {
            return $candidate
        }
        error "record $path not found here or in $::env(SIGNOFF_DIR)"
    }
    error "record $path not found"
}

proc thd::read_record {path {column 1}} {
    if {$column < 1} {
        error "column $column is not a data column"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set times {}
    set values {}
    set width 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # optional header of vector names
        if {!$width} {
            set width [llength $fields]
            if {$column >= $width} {
                error "$path has no data column $column"
            }
            if {![is_number [lindex $fields 0]]} {
                continue
            }
        }

        if {[llength $fields] != $width} {
            error "$path line $line_number has a column count of [llength $fields] instead of $width"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $line_number has a non-numeric field \"$field\""
            }
        }
        lappend times [scan [lindex $fields 0] %g]
        lappend values [scan [lindex $fields $column] %g]
    }

    if {![llength $times]} {
        error "$path holds no data rows"
    }
    dict create time $times signal $values
}

proc thd::window {times values frequency periods} {
    set count [llength $times]
    if {$count < 2} {
        error "record holds too few samples for a time step"
    }

    # uniform step
    set step [expr {([lindex $times end] - [lindex $times 0]) / ($count - 1)}]
    if {$step <= 0} {
        error "record time does not increase"
    }
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $step) > 1e-3 * $step} {
            error [format "time step is not uniform near t = %g s (%g s against a mean of %g s),\
                linearize the record before wrdata" [lindex $times $index] $gap $step]
        }
    }

    # demand whole samples per period rather than resample, because linear interpolation
    # adds distortion of its own and the limit keeps leakage of the fundamental below -80 dBc
    set exact [expr {1.0 / ($frequency * $step)}]
    set period [expr {round($exact)}]
    if {$period < 1 || abs($exact - $period) * $periods > 0.01} {
        error [format "a period of %g Hz spans %.4f steps of %g s, not a whole number"\
            $frequency $exact $step]
    }

    # last whole periods
    set length [expr {$period * $periods}]
    if {$count < $length} {
        error "record holds $count samples, fewer than the $length of $periods whole periods"
    }
    list $period [lrange $values end-[expr {$length - 1}] end]
}

proc thd::harmonic {samples period order} {
    variable pi
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        set angle [expr {2.0 * $pi * (($order * $index) % $period) / $period}]
        set real [expr {$real + $sample * cos($angle)}]
        set imaginary [expr {$imaginary - $sample * sin($angle)}]
        incr index
    }
    expr {2.0 * hypot($real, $imaginary) / [llength $samples]}
}

proc thd::decibel {ratio} {
    # floor at -300 dBc, so an ideal tone still gives a finite figure
    expr {10.0 * log10(max($ratio, 1e-30))}
}

proc thd::measure {samples period {harmonics 9}} {
    if {$harmonics < 3} {
        error "harmonics must be at least 3, not $harmonics"
    }
    if {2 * $harmonics >= $period} {
        error "$period samples per period cannot resolve harmonic $harmonics"
    }

    # remove the bias current
    set sum 0.0
    set peak 0.0
    foreach sample $samples {
        set sum [expr {$sum + $sample}]
        set peak [expr {max($peak, abs($sample))}]
    }
    set mean [expr {$sum / [llength $samples]}]
    set centred [lmap sample $samples {expr {$sample - $mean}}]

    set fundamental [harmonic $centred $period 1]
    if {$fundamental <= 1e-9 * $peak} {
        error [format "fundamental amplitude is zero (%g against a peak of %g)" $fundamental $peak]
    }

    set total 0.0
    set worst 2
    set worst_amplitude -1.0
    for {set order 2} {$order <= $harmonics} {incr order} {
        set amplitude [harmonic $centred $period $order]
        set ratio($order) [expr {($amplitude / $fundamental) ** 2}]
        set total [expr {$total + $ratio($order)}]
        if {$amplitude > $worst_amplitude} {
            set worst $order
            set worst_amplitude $amplitude
        }
    }

    dict create \
        thd_dbc [decibel $total] \
        thd_h2_dbc [decibel $ratio(2)] \
        thd_h3_dbc [decibel $ratio(3)] \
        thd_worst_harmonic $worst
}

proc thd::positive_integer {name value} {
    if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
        error "$name needs a positive integer, not \"$value\""
    }
    scan $value %d
}

proc thd::main {arguments} {
    variable usage

    # arguments
    if {[llength $arguments] < 2 || [llength $arguments] % 2} {
        error $usage
    }
    lassign $arguments record frequency
    if {![is_number $frequency] || [scan $frequency %g] <= 0} {
        error "fundamental must be a positive frequency in Hz, not \"$frequency\""
    }
    set frequency [scan $frequency %g]
    set options {-periods 4 -harmonics 9 -column 1}
    foreach {name value} [lrange $arguments 2 end] {
        if {![dict exists $options $name]} {
            error "unknown option \"$name\"\n$usage"
        }
        dict set options $name [positive_integer $name $value]
    }

    set path [locate $record]
    set data [read_record $path [dict get $options -column]]
    lassign [window [dict get $data time] [dict get $data signal] $frequency \
        [dict get $options -periods]] period samples
    set result [measure $samples $period [dict get $options -harmonics]]

    dict for {name value} $result {
        if {$name eq "thd_worst_harmonic"} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.3f" $name $value]
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {thd::main $::argv} message]} {
        puts stderr "thd: $message"
        exit 1
    }
}
