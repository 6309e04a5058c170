set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools plot.tcl]

set record [file join $root build records thd_sweep.txt]
set image [file join $root doc thd_amplitude.png]
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh doc/plots/thd.tcl ?SWEEP? ?PNG?"
    exit 1
}
if {[llength $argv] >= 1} {
    set record [lindex $argv 0]
}
if {[llength $argv] == 2} {
    set image [lindex $argv 1]
}

set sources {
    model      {{model} {31 119 180}}
    transistor {{extracted transistors} {214 39 40}}
}

# amplitude_ua frequency_mhz thd_dbc source, 2 MHz lines only
set points {}
foreach row [plot::read_table $record 4 3] {
    lassign $row amplitude frequency level source
    if {![dict exists $sources $source]} {
        error "$record has source \"$source\", expected one of [join [dict keys $sources] {, }]"
    }
    if {abs($frequency - 2) > 1e-6} {
        continue
    }
    if {[dict exists $points $source $amplitude]} {
        error "$record has two $source lines at $amplitude uA and 2 MHz"
    }
    dict set points $source $amplitude $level
}
if {![dict size $points]} {
    error "$record has no line at 2 MHz"
}

set series {}
dict for {source style} $sources {
    if {![dict exists $points $source]} {
        continue
    }
    lassign $style label colour
    set amplitudes [lsort -real [dict keys [dict get $points $source]]]
    set levels [lmap amplitude $amplitudes {dict get $points $source $amplitude}]
    lappend series [dict create label $label colour $colour x $amplitudes y $levels]
}

plot::write $image $series -xtitle "Input amplitude (uA peak)" -ytitle "THD at 2 MHz (dBc)"
