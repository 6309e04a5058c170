set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools plot.tcl]

set corners {
    tt   {tt, 27 C, 3.3 V}     {44 160 44}
    slow {slow, -40 C, 3.0 V}  {31 119 180}
    fast {fast, 85 C, 3.6 V}   {214 39 40}
}

# frequency, then real and imaginary part, for each of LP, BP and HP
proc read_response {path} {
    set rows [plot::read_table $path 9]
    set response {frequency {} LP {} BP {} HP {}}
    foreach row $rows {
        set frequency [lindex $row 0]
        foreach column {3 6} {
            if {abs([lindex $row $column] / $frequency - 1) > 1e-6} {
                error "$path has frequency columns that differ at $frequency Hz"
            }
        }
        dict lappend response frequency $frequency
        foreach output {LP BP HP} column {1 4 7} {
            set magnitude [expr {hypot([lindex $row $column], [lindex $row $column+1])}]
            if {$magnitude <= 0} {
                error "$path has a zero $output response at $frequency Hz"
            }
            dict lappend response $output [expr {20 * log10($magnitude)}]
        }
    }
    set frequencies [dict get $response frequency]
    if {abs([lindex $frequencies 0] / 1e5 - 1) > 1e-6
            || abs([lindex $frequencies end] / 1e9 - 1) > 1e-6} {
        error "$path does not run from 100 kHz to 1 GHz"
    }
    return $response
}

set series {}
set highest {}
foreach {corner label colour} $corners {
    set response [read_response [plot::run_file $root ac_$corner ac_response.dat]]
    set frequencies [dict get $response frequency]
    foreach output {LP BP HP} frequency {300e3 1.5e6 300e6} {
        set levels [dict get $response $output]
        lappend series [dict create label $label colour $colour x $frequencies y $levels]
        set index [lsearch -bisect -real $frequencies $frequency]
        set level [lindex $levels $index]
        if {![dict exists $highest $output] || $level > [lindex [dict get $highest $output] 1]} {
            dict set highest $output [list $frequency $level]
        }
    }
}

# each output named just above its highest curve
set notes {}
dict for {output point} $highest {
    lassign $point frequency level
    lappend notes [list $frequency [expr {$level + 5}] $output]
}

plot::write [file join $root doc response.png] $series -xscale log -xrange {1e5 1e9} \
    -yrange {-120 10} -xtitle "Frequency (Hz)" -ytitle "Output over input current (dB)" \
    -notes $notes -legend bottom-left
