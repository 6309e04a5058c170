set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tools plot.tcl]

set corners {
    tt   {tt, 27 C, 3.3 V}    {44 160 44}
    fast {fast, 85 C, 3.6 V}  {214 39 40}
}

# frequency and LP noise in A/rtHz, since the testbench reads 1 V per ampere
proc read_density {path} {
    set frequencies {}
    set densities {}
    foreach row [plot::read_table $path 2] {
        lassign $row frequency density
        if {$density <= 0} {
            error "$path has a noise density of $density at $frequency Hz"
        }
        lappend frequencies $frequency
        lappend densities [expr {$density * 1e12}]
    }
    if {abs([lindex $frequencies 0] / 1e3 - 1) > 1e-6
            || [lindex $frequencies end] < 19e6 || [lindex $frequencies end] > 20e6 * (1 + 1e-6)} {
        error "$path does not run from 1 kHz to 20 MHz"
    }
    list $frequencies $densities
}

set series {}
foreach {corner label colour} $corners {
    lassign [read_density [plot::run_file $root noise_$corner noise_density.dat]] frequencies densities
    lappend series [dict create label $label colour $colour x $frequencies y $densities]
}

plot::write [file join $root doc noise_density.png] $series -xscale log -xrange {1e3 2e7} \
    -xtitle "Frequency (Hz)" -ytitle "LP output noise (pA/rtHz)" -legend top-right
