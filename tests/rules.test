package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set tool [file join $root tools rules.tcl]
set cases [file join $root tests cases rules]
set scratch [file join $root build rules_test_[pid]]
file delete -force $scratch
file mkdir $scratch

source [file join $root tests gds_writer.tcl]

proc stream {case {reverse 0}} {
    global cases scratch
    set path [file join $scratch [file rootname $case][expr {$reverse ? "_reversed" : ""}].gds]
    if {![file exists $path]} {
        gds_writer::write [file join $cases $case] $path $reverse
    }
    return $path
}

# exit status, standard output and standard error of one check
proc check {rule path top args} {
    global tool scratch
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $tool $rule $path $top {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $errors]
    set message [read -nonewline $channel]
    close $channel
    dict create status $status stdout $output stderr $message
}

proc figure {result name} {
    if {[regexp -line "^[string map {. \\.} $name] = (\\S+)$" [dict get $result stdout] -> value]} {
        return $value
    }
    return missing
}

proc violations {result rule} {
    regexp -all -inline -line "^[string map {. \\.} $rule] violation: .*$" [dict get $result stdout]
}

# status, the rule's figure and its number of violations
proc wide {case top rule args} {
    set result [check wide_space [stream $case] $top {*}$args]
    list [dict get $result status] [figure $result ${rule}_space_um] [llength [violations $result $rule]]
}

proc latchup {case top} {
    set result [check lu_b [stream $case] $top]
    list [dict get $result status] [figure $result lu_b_worst_um] [figure $result lu_b_violations]
}

# status, the first lines of standard error and whether any figure was printed
proc failure {result} {
    list [dict get $result status] [lindex [split [dict get $result stderr] \n] 0] \
        [regexp -line {^\S+ = } [dict get $result stdout]]
}

# metal1
tcltest::test m1-pass {space of 0.22 um beside a 0.5 um line passes} -body {
    wide metal1.txt m1_pass M1.e
} -result {0 0.220 0}

tcltest::test m1-fail {space of 0.215 um beside a 0.5 um line fails} -body {
    wide metal1.txt m1_fail M1.e
} -result {1 0.215 1}

tcltest::test m1-width-at {a line exactly 0.3 um wide is not wide} -body {
    wide metal1.txt m1_width_at M1.e
} -result {0 none 0}

tcltest::test m1-width-over {a line 0.305 um wide is wide} -body {
    wide metal1.txt m1_width_over M1.e
} -result {1 0.200 1}

tcltest::test m1-run-at {a run of exactly 1 um is exempt} -body {
    wide metal1.txt m1_run_at M1.e
} -result {0 none 0}

tcltest::test m1-run-over {a run of 1.005 um is not} -body {
    wide metal1.txt m1_run_over M1.e
} -result {1 0.200 1}

tcltest::test m1-tiles {width and run are those of the merged metal, not of its tiles} -body {
    set result [check wide_space [stream metal1.txt] m1_tiles]
    list [dict get $result status] [violations $result M1.e]
} -result {1 {{M1.e violation: space 0.200 um under 0.22 um beside a line wider than 0.3 um over a 5.000 um run, (0.500, 0.000)-(0.700, 5.000)}}}

tcltest::test m1-above {a neighbour above a horizontal line is placed in y} -body {
    set result [check wide_space [stream metal1.txt] m1_above]
    list [dict get $result status] [violations $result M1.e]
} -result {1 {{M1.e violation: space 0.200 um under 0.22 um beside a line wider than 0.3 um over a 5.000 um run, (0.000, 0.500)-(5.000, 0.700)}}}

tcltest::test m1-notch {a notch between two wide arms of one shape fails} -body {
    set result [check wide_space [stream metal1.txt] m1_notch]
    list [dict get $result status] [violations $result M1.e]
} -result {1 {{M1.e violation: space 0.200 um under 0.22 um beside a line wider than 0.3 um over a 4.500 um run, (0.500, 0.500)-(0.700, 5.000)}}}

tcltest::test m1-orders {two violations give the same worst and the same list in either order} -body {
    set forward [check wide_space [stream metal1.txt] m1_two]
    set backward [check wide_space [stream metal1.txt 1] m1_two]
    list [figure $forward M1.e_space_um] [expr {[dict get $forward stdout] eq [dict get $backward stdout]}] \
        [lindex [violations $forward M1.e] 0] [llength [violations $backward M1.e]]
} -result {0.200 1 {M1.e violation: space 0.200 um under 0.22 um beside a line wider than 0.3 um over a 5.000 um run, (0.500, 0.000)-(0.700, 5.000)} 2}

tcltest::test m1f-pass {space of 0.6 um beside a 10.5 um line over 12 um passes} -body {
    wide metal1.txt m1_f_pass M1.f
} -result {0 0.600 0}

tcltest::test m1f-fail {space of 0.59 um there fails} -body {
    wide metal1.txt m1_f_fail M1.f
} -result {1 0.590 1}

tcltest::test m1f-width-at {a line exactly 10 um wide keeps the 0.22 um rule} -body {
    wide metal1.txt m1_f_width_at M1.f
} -result {0 none 0}

tcltest::test m1f-width-over {a line 10.005 um wide takes the 0.6 um rule} -body {
    wide metal1.txt m1_f_width_over M1.f
} -result {1 0.500 1}

tcltest::test m1f-run-at {a run of exactly 10 um keeps the 0.22 um rule} -body {
    wide metal1.txt m1_f_run_at M1.f
} -result {0 none 0}

tcltest::test m1f-run-over {a run of 10.005 um takes the 0.6 um rule} -body {
    wide metal1.txt m1_f_run_over M1.f
} -result {1 0.500 1}

# metal2 to metal5
tcltest::test mn-pass {space of 0.24 um beside a 0.4 um Metal2 line passes} -body {
    wide metaln.txt mn_pass M2.e -require Metal2
} -result {0 0.240 0}

tcltest::test mn-fail {space of 0.235 um there fails} -body {
    wide metaln.txt mn_fail M2.e -require Metal2
} -result {1 0.235 1}

tcltest::test mn-width-at {a Metal2 line exactly 0.39 um wide is not wide} -body {
    wide metaln.txt mn_width_at M2.e -require Metal2
} -result {0 none 0}

tcltest::test mn-width-over {a Metal2 line 0.395 um wide is wide} -body {
    wide metaln.txt mn_width_over M2.e -require Metal2
} -result {1 0.200 1}

tcltest::test mn-layers {each metal is read from its own layer and judged by its own rule} -body {
    set result [check wide_space [stream metaln.txt] mn_layers]
    list [dict get $result status] [lmap rule {M1.e M2.e M3.e M4.e M5.e} {figure $result ${rule}_space_um}] \
        [lmap rule {M1.e M2.e M3.e M4.e M5.e} {llength [violations $result $rule]}]
} -result {1 {0.230 0.230 0.220 0.210 0.200} {0 1 1 1 1}}

tcltest::test mn-f {space of 0.59 um beside a 10.5 um Metal3 line fails} -body {
    wide metaln.txt mn_f_fail M3.f -require Metal3
} -result {1 0.590 1}

# topmetal2
tcltest::test tm2-pass {space of 5 um beside a 5.5 um line over 60 um passes} -body {
    wide topmetal2.txt tm2_pass TM2.bR -require TopMetal2
} -result {0 5.000 0}

tcltest::test tm2-fail {space of 4.9 um there fails} -body {
    wide topmetal2.txt tm2_fail TM2.bR -require TopMetal2
} -result {1 4.900 1}

tcltest::test tm2-width-at {a line exactly 5 um wide is not wide} -body {
    wide topmetal2.txt tm2_width_at TM2.bR -require TopMetal2
} -result {0 none 0}

tcltest::test tm2-width-over {a line 5.005 um wide is wide} -body {
    wide topmetal2.txt tm2_width_over TM2.bR -require TopMetal2
} -result {1 4.000 1}

tcltest::test tm2-run-at {a run of exactly 50 um is exempt} -body {
    wide topmetal2.txt tm2_run_at TM2.bR -require TopMetal2
} -result {0 none 0}

tcltest::test tm2-run-over {a run of 50.005 um is not} -body {
    wide topmetal2.txt tm2_run_over TM2.bR -require TopMetal2
} -result {1 4.000 1}

tcltest::test tm2-inductor {TopMetal2 under IND does not count towards the width} -body {
    wide topmetal2.txt tm2_inductor TM2.bR -require TopMetal2
} -result {0 none 0}

# placements
tcltest::test rotated {a line placed at 90 degrees} -body {
    set result [check wide_space [stream transform.txt] rotated]
    list [dict get $result status] [violations $result M1.e]
} -result {1 {{M1.e violation: space 0.200 um under 0.22 um beside a line wider than 0.3 um over a 5.000 um run, (0.000, 0.000)-(0.200, 5.000)}}}

tcltest::test mirrored {a line mirrored and placed at 90 degrees} -body {
    set result [check wide_space [stream transform.txt] mirrored]
    list [dict get $result status] [violations $result M1.e]
} -result {1 {{M1.e violation: space 0.200 um under 0.22 um beside a line wider than 0.3 um over a 5.000 um run, (0.500, 0.000)-(0.700, 5.000)}}}

tcltest::test arrayed {three rows of an array, 0.2 um apart} -body {
    set result [check wide_space [stream transform.txt] arrayed]
    list [dict get $result status] [figure $result Metal1_rectangles] [llength [violations $result M1.e]] \
        [string match {*(0.000, 1.200)-(5.000, 1.400)} [lindex [violations $result M1.e] end]]
} -result {1 3 2 1}

tcltest::test paths {a path with square ends and a box} -body {
    set result [check wide_space [stream transform.txt] paths]
    list [dict get $result status] [lmap line [violations $result M1.e] {lindex [split $line ,] end-2}]
} -result {1 {{ (-0.250} { (0.000}}}

tcltest::test turned {a placement at 45 degrees fails, naming the reference} -body {
    failure [check wide_space [stream transform.txt] turned]
} -result {2 {rules: reference to line in turned is rotated by 45.0 degrees, not Manhattan} 0}

# lu.b
tcltest::test lu-pass {N+ reaching 19.9 um from a tie passes} -body {
    latchup lu_b.txt lu_pass
} -result {0 19.900 0}

tcltest::test lu-fail {N+ reaching 20.1 um from a tie fails} -body {
    latchup lu_b.txt lu_fail
} -result {1 20.100 1}

tcltest::test lu-vertical {the same distances along y} -body {
    concat [latchup lu_b.txt lu_vertical] [latchup lu_b.txt lu_vertical_fail]
} -result {0 19.900 0 1 20.100 1}

tcltest::test lu-diagonal {distance is euclidean} -body {
    latchup lu_b.txt lu_diagonal
} -result {0 18.385 0}

tcltest::test lu-merged {abutting N+ rectangles form one area} -body {
    set result [check lu_b [stream lu_b.txt] lu_merged]
    list [dict get $result status] [figure $result lu_b_n_areas] [violations $result LU.b]
} -result {1 1 {{LU.b violation: N+ area (5.000, 0.000)-(21.100, 1.000) reaches 20.100 um from a substrate tie at (21.100, 0.000)}}}

tcltest::test lu-orders {two violations give the same worst and the same list in either order} -body {
    set forward [check lu_b [stream lu_b.txt] lu_two]
    set backward [check lu_b [stream lu_b.txt 1] lu_two]
    list [figure $forward lu_b_worst_um] [expr {[dict get $forward stdout] eq [dict get $backward stdout]}] \
        [llength [violations $backward LU.b]] [string match {*(0.000, 5.000)-(1.000, 22.000) reaches 21.000 um*} \
        [lindex [violations $backward LU.b] 0]]
} -result {21.000 1 2 1}

tcltest::test lu-wells {N+ in NWell or under PWell:block is left out} -body {
    latchup lu_b.txt lu_wells
} -result {0 2.000 0}

tcltest::test lu-tie-in-well {p+ Activ inside NWell is no substrate tie} -body {
    latchup lu_b.txt lu_tie_in_well
} -result {1 39.000 1}

tcltest::test lu-no-tie {N+ with no tie at all fails} -body {
    set result [check lu_b [stream lu_b.txt] lu_no_tie]
    list [dict get $result status] [figure $result lu_b_worst_um] [llength [violations $result LU.b]]
} -result {1 none 1}

tcltest::test lu-rotated {N+ placed at 90 degrees} -body {
    latchup lu_b.txt lu_rotated
} -result {0 9.849 0}

tcltest::test lu-mirrored {N+ mirrored and placed at 90 degrees} -body {
    latchup lu_b.txt lu_mirrored
} -result {0 10.296 0}

tcltest::test lu-flipped {N+ mirrored only} -body {
    latchup lu_b.txt lu_flipped
} -result {0 14.036 0}

# errors
tcltest::test missing-file {a missing file fails} -body {
    failure [check lu_b [file join $scratch no_such.gds] top]
} -match glob -result {2 {rules: GDS file * not found} 0}

tcltest::test garbled-file {a file that is not GDS-II fails} -body {
    failure [check wide_space [file join $cases metal1.txt] m1_pass]
} -match glob -result {2 {rules: * not a GDS-II stream*} 0}

tcltest::test truncated-file {a truncated stream fails} -body {
    set channel [open [stream metal1.txt] rb]
    set data [read $channel]
    close $channel
    set path [file join $scratch truncated.gds]
    set channel [open $path wb]
    puts -nonewline $channel [string range $data 0 end-30]
    close $channel
    failure [check wide_space $path m1_pass]
} -match glob -result {2 {rules: *truncated*} 0}

tcltest::test missing-top {a missing top cell fails} -body {
    failure [check wide_space [stream metal1.txt] kaglif_core]
} -match glob -result {2 {rules: top cell kaglif_core not found*} 0}

tcltest::test missing-metal1 {Metal1 must be present} -body {
    failure [check wide_space [stream lu_b.txt] lu_pass]
} -result {2 {rules: layer Metal1 (8/0) has no shapes} 0}

tcltest::test missing-activ {Activ must be present} -body {
    failure [check lu_b [stream metal1.txt] m1_pass]
} -result {2 {rules: layer Activ (1/0) has no shapes} 0}

tcltest::test no-nplus {a layout with no N+ outside a well fails} -body {
    failure [check lu_b [stream lu_b.txt] lu_no_nplus]
} -result {2 {rules: no N+ Activ outside NWell and PWell:block in lu_no_nplus} 0}

tcltest::test slanted {a slanted Metal1 edge fails, naming the shape} -body {
    failure [check wide_space [stream metal1.txt] m1_slanted]
} -result {2 {rules: non-Manhattan boundary on 8/0 in m1_slanted, edge (1.500, 1.000) um to (1.000, 0.000) um} 0}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
