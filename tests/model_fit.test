package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools model_fit.tcl]
namespace import model_fit::*

set pi 3.141592653589793
set frequencies {}
for {set step 0} {$step <= 80} {incr step} {
    lappend frequencies [expr {1e5 * pow(10, $step / 20.0)}]
}

proc pole_response {h0 pole} {
    global frequencies
    set result {}
    foreach frequency $frequencies {
        lappend result [div [list $h0 0.0] [list 1.0 [expr {$frequency / $pole}]]]
    }
    return $result
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a synthetic conveyor in the characterisation bench: x into 2.05 kohm, every other pin
# held by a source, one drive at a time
set known {
    beta1 0.998 tau_beta1 2e-11 beta2 1.003 tau_beta2 4e-11 r_x 6.0 l_x 2.5e-6 c_x 95e-15
    alpha_p1 0.501 tau_alpha_p1 3e-11 alpha_p2 0.499 tau_alpha_p2 5e-11 alpha_n 0.497 tau_alpha_n 1.6e-9
    c_y1 54e-15 c_y2 59e-15 c_pair1 27e-15 c_pair2 28e-15 c_zp1 31e-15 c_zp2 32e-15 c_zn 99e-15
    g_zp1 9e-8 g_zp2 8e-8 g_zn 4e-8
}

proc synthetic_runs {parameters} {
    global frequencies pi
    dict with parameters {}
    set load 2050.0
    foreach name {y1 y2 ref x zp1 zp2 zn} { set $name [dict create frequency $frequencies] }
    foreach frequency $frequencies {
        set s [list 0.0 [expr {2 * $pi * $frequency}]]
        set track1 [div [list $beta1 0.0] [add {1.0 0.0} [scale $s $tau_beta1]]]
        set track2 [div [list $beta2 0.0] [add {1.0 0.0} [scale $s $tau_beta2]]]
        set z [add [list $r_x 0.0] [scale $s $l_x]]
        set conductance [add [list [expr {1 / $load}] 0.0] [scale $s [expr {$c_x + $c_pair1}]]]
        foreach name {p1 p2 n} {
            set copy($name) [div [list [set alpha_$name] 0.0] [add {1.0 0.0} [scale $s [set tau_alpha_$name]]]]
        }
        # v(x) (1 + z g) = b + z (s c_pair1 v(y1) + i_injected)
        foreach drive {y1 y2 ref x} {
            set vy1 [expr {$drive eq "y1" ? 1.0 : 0.0}]
            set vy2 [expr {$drive eq "y2" ? 1.0 : 0.0}]
            set vref [expr {$drive eq "ref" ? 1.0 : 0.0}]
            set injected [expr {$drive eq "x" ? 1.0 : 0.0}]
            set b [add [list $vref 0.0] [sub [scale $track1 [expr {$vy1 - $vref}]] [scale $track2 [expr {$vy2 - $vref}]]]]
            set vx [div [add $b [mul $z [add [scale $s [expr {$c_pair1 * $vy1}]] [list $injected 0.0]]]] \
                [add {1.0 0.0} [mul $z $conductance]]]
            set branch [sub [sub [mul $vx $conductance] [scale $s [expr {$c_pair1 * $vy1}]]] [list $injected 0.0]]
            set values(vx) $vx
            set values(ix) [scale $vx [expr {1 / $load}]]
            set values(iz1) [mul $copy(p1) $branch]
            set values(iz2) [mul $copy(p2) $branch]
            set values(izn) [scale [mul $copy(n) $branch] -1.0]
            set values(iy1) [scale [add [scale $s [expr {$c_y1 * $vy1}]] [mul [scale $s $c_pair1] [sub [list $vy1 0.0] $vx]]] -1.0]
            set values(iy2) [scale [scale $s [expr {$c_y2 * $vy2 + $c_pair2 * ($vy2 - $vref)}]] -1.0]
            switch $drive {
                y1 { set vectors {vx ix iz1 iz2 izn iy1}; set alias {vx ix iz1 iz2 izn iy} }
                y2 { set vectors {vx ix iz1 iz2 izn iy2}; set alias {vx ix iz1 iz2 izn iy} }
                ref { set vectors {vx iy1 iy2}; set alias {vx iy1 iy2} }
                x { set vectors {vx ix iz1 iz2 izn}; set alias {vx ix iz1 iz2 izn} }
            }
            foreach vector $vectors name $alias { dict lappend $drive $name $values($vector) }
        }
        foreach port {zp1 zp2 zn} {
            dict lappend $port i [scale [add [list [set g_$port] 0.0] [scale $s [set c_$port]]] -1.0]
        }
    }
    set runs {}
    foreach name {y1 y2 ref x zp1 zp2 zn} { dict set runs $name [set $name] }
    return $runs
}

test one_pole_known {a one-pole response gives its dc value and time constant} -body {
    lassign [one_pole $frequencies [pole_response 0.5 100e6] 1e6 60e6] h0 tau
    list [close_to $h0 0.5 1e-9] [close_to $tau [expr {1 / (2 * $pi * 100e6)}] 1e-6]
} -result {1 1}

test one_pole_factor_two {a pole at twice the frequency halves the time constant} -body {
    lassign [one_pole $frequencies [pole_response 0.5 200e6] 1e6 60e6] h0 tau
    close_to $tau [expr {1 / (2 * $pi * 200e6)}] 1e-6
} -result 1

test one_pole_sign {an inverting response keeps its sign} -body {
    lassign [one_pole $frequencies [pole_response -0.5 100e6] 1e6 60e6] h0 tau
    list [close_to $h0 -0.5 1e-9] [close_to $tau [expr {1 / (2 * $pi * 100e6)}] 1e-6]
} -result {1 1}

test one_pole_lead {a phase lead gives a negative time constant} -body {
    set response {}
    foreach frequency $frequencies { lappend response [list 0.5 [expr {0.5 * $frequency / 300e6}]] }
    lassign [one_pole $frequencies $response 1e6 60e6] h0 tau
    close_to $tau [expr {-1 / (2 * $pi * 300e6)}] 1e-6
} -result 1

test one_pole_zero_dc {a response that is zero at the lowest frequency fails} -body {
    set response [lreplace [pole_response 0.5 100e6] 0 0 {0.0 0.0}]
    one_pole $frequencies $response 1e6 60e6
} -returnCodes error -match glob -result {*zero*}

test one_pole_narrow_band {a band with fewer than three frequencies fails} -body {
    one_pole $frequencies [pole_response 0.5 100e6] 1e6 1.05e6
} -returnCodes error -match glob -result {*fewer than three*}

test capacitance_sign {a capacitance and its negative} -body {
    set positive {}
    set negative {}
    foreach frequency $frequencies {
        lappend positive [list 0.0 [expr {2 * $pi * $frequency * 50e-15}]]
        lappend negative [list 0.0 [expr {-2 * $pi * $frequency * 50e-15}]]
    }
    list [close_to [capacitance $frequencies $positive 1e6 60e6] 50e-15 1e-9] \
        [close_to [capacitance $frequencies $negative 1e6 60e6] -50e-15 1e-9]
} -result {1 1}

test series_rl_known {r plus s l} -body {
    set impedance {}
    foreach frequency $frequencies { lappend impedance [list 5.0 [expr {2 * $pi * $frequency * 2.5e-6}]] }
    lassign [series_rl $frequencies $impedance 1e6 60e6] r l
    list [close_to $r 5.0 1e-9] [close_to $l 2.5e-6 1e-9]
} -result {1 1}

test curvature_known {a cubic copy gives its gain and normalised coefficients} -body {
    set x {}
    set y {}
    for {set step -25} {$step <= 25} {incr step} {
        set current [expr {$step * 1e-5}]
        lappend x $current
        lappend y [expr {1e-7 + 0.5 * ($current - 10.0 * $current ** 2 + 8e4 * $current ** 3)}]
    }
    lassign [curvature $x $y] gain k2 k3
    list [close_to $gain 0.5 1e-6] [close_to $k2 -10.0 1e-6] [close_to $k3 8e4 1e-6]
} -result {1 1 1}

test curvature_short {too few points fail} -body {
    curvature {1 2 3} {1 2 3}
} -returnCodes error -match glob -result {*five or more*}

test tracking_both_orders {the worst copy is found in either order} -body {
    list [format %.3f [tracking_error {0.5 0.51 0.495} 0.5]] [format %.3f [tracking_error {0.495 0.51 0.5} 0.5]] \
        [format %.3f [tracking_error {0.51 0.485} 0.5]] [format %.3f [tracking_error {0.485 0.51} 0.5]]
} -result {2.000 2.000 3.000 3.000}

test corner_error_both_orders {the corner error is the same size either way round} -body {
    list [format %.3f [corner_error 19.0 20.0]] [format %.3f [corner_error 21.0 20.0]]
} -result {5.000 5.000}

test corner_error_missing {a missing corner fails} -body {
    corner_error 0 18.4
} -returnCodes error -match glob -result {*no corner*}

test conveyor_known {the synthetic conveyor's matrix comes back} -body {
    set fitted [conveyor [synthetic_runs $known] 1e6 60e6]
    set wrong {}
    dict for {name value} $known {
        if {![close_to [dict get $fitted $name] $value 0.005]} { lappend wrong "$name [dict get $fitted $name] $value" }
    }
    set wrong
} -result {}

test conveyor_inductance {doubling l_x doubles the fitted inductance} -body {
    set doubled [dict replace $known l_x 5e-6]
    close_to [dict get [conveyor [synthetic_runs $doubled] 1e6 60e6] l_x] 5e-6 0.005
} -result 1

test conveyor_missing_run {a missing run fails} -body {
    conveyor [dict remove [synthetic_runs $known] zn] 1e6 60e6
} -returnCodes error -match glob -result {*zn*}

proc window {level low high knee supply} {
    expr {0.5 / (1 + exp(($low - $level) / $knee)) + 0.5 / (1 + exp(($high - ($supply - $level)) / $knee))}
}

test headroom_known {the window of a known copy comes back} -body {
    set levels {}
    set gains {}
    for {set step 0} {$step <= 330} {incr step 2} {
        set level [expr {$step / 100.0}]
        lappend levels $level
        lappend gains [window $level 0.2 0.3 0.05 3.3]
    }
    lassign [headroom $levels $gains 3.3] low high knee
    list [close_to $low 0.2 0.02] [close_to $high 0.3 0.02] [close_to $knee 0.05 0.1]
} -result {1 1 1}

test headroom_sides {the two rails are told apart in either order} -body {
    set levels {}
    set first {}
    set second {}
    for {set step 0} {$step <= 330} {incr step 2} {
        set level [expr {$step / 100.0}]
        lappend levels $level
        lappend first [window $level 0.1 0.4 0.05 3.3]
        lappend second [window $level 0.4 0.1 0.05 3.3]
    }
    lassign [headroom $levels $first 3.3] low_first high_first
    lassign [headroom $levels $second 3.3] low_second high_second
    list [close_to $low_first 0.1 0.05] [close_to $high_first 0.4 0.05] [close_to $low_second 0.4 0.05] \
        [close_to $high_second 0.1 0.05]
} -result {1 1 1 1}

test headroom_open {a copy that never loses its gain fails} -body {
    headroom {0 0.5 1 1.5 2 2.5 3} {1 1 1 1 1 1 1} 3.3
} -returnCodes error -match glob -result {*never crosses*}

test headroom_falling_levels {levels that do not rise fail} -body {
    headroom {0 0.5 1 0.8 2 2.5 3} {0.5 1 1 1 1 1 0.5} 3.3
} -returnCodes error -match glob -result {*do not rise*}

test level_rise_known {a known rise comes back from two currents either side} -body {
    set rate {apply {{current} {expr {2.0 * (1 - 1500.0 * $current + 3.5e7 * $current ** 2)}}}}
    lassign [level_rise 2.0 -1e-4 [{*}$rate -1e-4] 0.9e-4 [{*}$rate 0.9e-4] 1e-3] a1 a2
    list [close_to $a1 -1500.0 1e-9] [close_to $a2 3.5e7 1e-9]
} -result {1 1}

test level_rise_order {the rise keeps its sign whichever side is larger} -body {
    lassign [level_rise 1.0 -1e-4 1.2 1e-4 1.5 1e-3] a1_up
    lassign [level_rise 1.0 -1e-4 1.5 1e-4 1.2 1e-3] a1_down
    list [expr {$a1_up > 0}] [expr {$a1_down < 0}] [close_to $a1_up [expr {-$a1_down}] 1e-9]
} -result {1 1 1}

test level_rise_negative {a rate that falls to zero within the limit fails} -body {
    level_rise 1.0 -1e-4 0.8 1e-4 0.8 1e-3
} -returnCodes error -match glob -result {*falls to zero*}

test level_rise_same_side {two currents on one side fail} -body {
    level_rise 1.0 1e-5 1.1 1e-4 1.2 1e-3
} -returnCodes error -match glob -result {*either side*}

test check_log_error {a log that reports an ngspice error fails} -body {
    check_log deck.sp "Circuit: kaglif\nError: no such vector i(vmlp)\n"
} -returnCodes error -match glob -result {deck.sp: Error: no such vector*}

test check_log_clean {a clean log is returned} -body {
    check_log deck.sp "f3db_mhz = 18.4\n"
} -result "f3db_mhz = 18.4\n"

set cases [file join $root tests cases]

test read_ac_garbled {a garbled simulation result fails} -body {
    read_ac [file join $cases model_garbled.txt] {vx}
} -returnCodes error -match glob -result {*not a number*}

test read_ac_columns {a result with the wrong number of vectors fails} -body {
    read_ac [file join $cases model_two_vectors.txt] {vx}
} -returnCodes error -match glob -result {*expected 3 columns*}

test read_ac_missing {a missing simulation result fails} -body {
    read_ac [file join $cases no_such_run.txt] {vx}
} -returnCodes error -match glob -result {*no simulation result*}

test read_ac_empty {an empty simulation result fails} -body {
    read_ac [file join $cases empty.dat] {vx}
} -returnCodes error -match glob -result {*fewer than 3 rows*}

test read_ac_known {a result reads back as complex pairs} -body {
    set run [read_ac [file join $cases model_two_vectors.txt] {vx ix}]
    lassign [lindex [dict get $run ix] 2] real imaginary
    list [expr {[lindex [dict get $run frequency] 1] == 2e6}] [expr {$real == 0.25}] [expr {$imaginary == -0.5}]
} -result {1 1 1}

test read_sweep_garbled {a garbled sweep fails} -body {
    read_sweep [file join $cases model_garbled.txt] {ix}
} -returnCodes error -match glob -result {*columns*}

cleanupTests
if {$tcltest::numTests(Failed) > 0} { exit 1 }
