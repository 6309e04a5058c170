#!/usr/bin/env tclsh

namespace eval noise_rank {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# integrated output noise of every device, from ngspice 'print all' in the noise2 plot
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

# a device's parts are named after it with a suffix, so keep the names that extend no other name
proc noise_rank::devices {totals} {
    set result {}
    dict for {name value} $totals {
        set part 0
        set start 0
        while {[set index [string first _ $name $start]] >= 0} {
            if {[dict exists $totals [string range $name 0 [expr {$index - 1}]]]} {
                set part 1
                break
            }
            set start [expr {$index + 1}]
        }
        if {!$part} {
            lappend result [list $name $value]
        }
    }
    return [lsort -real -decreasing -index 1 $result]
}

proc noise_rank::instance {name} {
    regsub {^n\.} $name {} name
    return [join [lrange [split $name .] 0 end-1] .]
}

proc noise_rank::main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: tclsh tools/noise_rank.tcl RECORD ?DEVICE ...?"
    }
    set path [lindex $arguments 0]
    if {![file isfile $path] && [file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    lassign [read_totals $path] overall totals
    set ranked [devices $totals]
    if {[llength $ranked] < 3} {
        error "noise record $path has fewer than three devices"
    }

    # named devices are looked up first, so a failure prints no figure
    set named {}
    foreach device [lrange $arguments 1 end] {
        set value ""
        foreach entry $ranked {
            if {[instance [lindex $entry 0]] eq $device} {
                set value [lindex $entry 1]
                break
            }
        }
        if {$value eq ""} {
            error "noise record $path has no device $device"
        }
        lappend named [lindex [split $device .] end] $value
    }

    set rank 0
    foreach entry [lrange $ranked 0 2] {
        incr rank
        lassign $entry name value
        puts [format "largest %d: %s %.3f nA" $rank [instance $name] [expr {$value * 1e9}]]
        puts [format "noise_top%d_na = %.3f" $rank [expr {$value * 1e9}]]
    }
    foreach {label value} $named {
        puts [format "noise_%s_na = %.3f" $label [expr {$value * 1e9}]]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {noise_rank::main $argv} message]} {
        puts stderr "noise_rank: $message"
        exit 1
    }
}
