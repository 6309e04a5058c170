#!/usr/bin/env tclsh

namespace eval noise_rank {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# integrated output noise from ngspice 'print all' in the noise2 plot
proc noise_rank::read_totals {path} {
    variable number
    if {![file isfile $path]} {
        error "noise record $path not found"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set totals [dict create]
    set overall ""
    foreach line $lines {
        if {![regexp {^onoise_total(_\S.*)? = (\S+)$} $line -> name value]} {
            continue
        }
        if {![regexp $number $value]} {
            error "noise record $path has a garbled value: $line"
        }
        if {$name eq ""} {
            set overall $value
        } else {
            dict set totals [string range $name 1 end] $value
        }
    }
    if {$overall eq ""} {
        error "noise record $path holds no onoise_total"
    }
    return [list $overall $totals]
}

# The totals that ngspice prints for a compiled device overstate its noise, while its
# components (flicker, channel, body thermal) add up in power to the circuit total. So
# only the components are used: the names that no other name extends.
proc noise_rank::components {totals} {
    set parents [dict create]
    dict for {name value} $totals {
        set start 0
        while {[set index [string first _ $name $start]] >= 0} {
            set prefix [string range $name 0 [expr {$index - 1}]]
            if {[dict exists $totals $prefix]} {
                dict set parents $prefix 1
            }
            set start [expr {$index + 1}]
        }
    }
    set result [dict create]
    dict for {name value} $totals {
        if {![dict exists $parents $name]} {
            dict set result $name $value
        }
    }
    return $result
}

# instance path of a component, without the n. of the compiled device
proc noise_rank::path {name} {
    regsub {^n\.} $name {} name
    return $name
}

# noise power summed over the components under each prefix, as rms, in the prefixes' order
proc noise_rank::by_cell {parts prefixes} {
    set power [dict create]
    foreach prefix $prefixes {
        dict set power $prefix 0.0
    }
    dict for {name value} $parts {
        set path [path $name]
        set owner ""
        foreach prefix $prefixes {
            if {[string first "$prefix." $path] == 0 && [string length $prefix] > [string length $owner]} {
                set owner $prefix
            }
        }
        if {$owner ne ""} {
            dict set power $owner [expr {[dict get $power $owner] + $value * $value}]
        }
    }
    set result {}
    dict for {prefix sum} $power {
        lappend result $prefix [expr {sqrt($sum)}]
    }
    return $result
}

# devices ranked by the rms of their components, for reading only
proc noise_rank::devices {parts} {
    set power [dict create]
    dict for {name value} $parts {
        set device [join [lrange [split [path $name] .] 0 end-1] .]
        if {![dict exists $power $device]} {
            dict set power $device 0.0
        }
        dict set power $device [expr {[dict get $power $device] + $value * $value}]
    }
    set result {}
    dict for {device sum} $power {
        lappend result [list $device [expr {sqrt($sum)}]]
    }
    return [lsort -real -decreasing -index 1 $result]
}

proc noise_rank::main {arguments} {
    if {[llength $arguments] < 2} {
        error "usage: tclsh tools/noise_rank.tcl RECORD CELL ?CELL ...?"
    }
    set path [lindex $arguments 0]
    if {![file isfile $path] && [file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    lassign [read_totals $path] overall totals
    set parts [components $totals]
    if {[dict size $parts] == 0} {
        error "noise record $path lists no components"
    }

    # the components must account for the circuit total, or the record is not what it seems
    set sum 0.0
    dict for {name value} $parts {
        set sum [expr {$sum + $value * $value}]
    }
    if {abs(sqrt($sum) / $overall - 1.0) > 0.01} {
        error [format "noise record %s: components give %.4g, the total is %.4g" $path [expr {sqrt($sum)}] $overall]
    }

    set cells [by_cell $parts [lrange $arguments 1 end]]
    foreach {prefix value} $cells {
        if {$value <= 0} {
            error "noise record $path has no component under $prefix"
        }
    }

    foreach entry [lrange [devices $parts] 0 4] {
        lassign $entry device value
        puts [format "device %s %.3f nA (%.1f %% of the power)" $device [expr {$value * 1e9}] [expr {100 * ($value / $overall) ** 2}]]
    }
    foreach {prefix value} $cells {
        puts [format "noise_%s_na = %.3f" [lindex [split $prefix .] end] [expr {$value * 1e9}]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {noise_rank::main $argv} message]} {
        puts stderr "noise_rank: $message"
        exit 1
    }
}
