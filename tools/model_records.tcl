set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tools model_fit.tcl]
namespace import model_fit::read_text model_fit::write_text model_fit::figure model_fit::check_log

set corners {tt slow fast}
set amplitudes {25 50 100 150 200}
set frequencies {1 2 5 10 20}
set transistor_points {{25 2} {50 2} {100 2} {150 2} {200 2} {100 5} {100 10} {25 20} {100 20}}
set levels {}
for {set step 2} {$step <= 32} {incr step 2} { lappend levels [expr {$step / 10.0}] }
set transistor_levels {0.2 0.4 1.2 2.6 2.8}
set jobs 4
set records [file join $root build records]

# the fitted model of each corner, from the model testbench. signoff sim exits non-zero
# on any missed row of the run, so the files it must leave are checked instead
foreach corner $corners {
    set out [file join $records fit_$corner]
    catch {exec signoff sim signoff/kaglif.toml model --corner $corner --out $out >& [file join $records fit_$corner.log]}
    set fit($corner) [file join $out spec model $corner]
    foreach file {kaglif_model.sp header.spice cells.spice .spiceinit model_parameters.txt} {
        if {![file exists [file join $fit($corner) $file]]} { error "the model testbench left no $file at $corner" }
    }
    if {![regexp {, (\S+) V, } [read_text [file join $fit($corner) model_parameters.txt]] -> vdd($corner)]} {
        error "the model parameters of $corner name no supply"
    }
}

# ngspice runs, a few at a time, each in its own folder beside the fit
set queue {}
proc enqueue {corner folder deck} {
    global queue fit
    file mkdir $folder
    file copy -force [file join $fit($corner) .spiceinit] [file join $folder .spiceinit]
    write_text [file join $folder deck.sp] $deck
    lappend queue $folder
}

proc run_queue {} {
    global queue jobs
    set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            set folder [lindex $queue 0]
            set queue [lrange $queue 1 end]
            file delete [file join $folder rc]
            exec sh -c "cd '$folder' && ngspice -b deck.sp > deck.log 2>&1; echo \$? > rc" &
            lappend running $folder
        }
        after 500
        set still {}
        foreach folder $running {
            if {[file exists [file join $folder rc]] && [string trim [read_text [file join $folder rc]]] ne ""} { continue }
            lappend still $folder
        }
        set running $still
    }
}

proc check_run {folder} {
    set rc [string trim [read_text [file join $folder rc]]]
    set log [read_text [file join $folder deck.log]]
    if {$rc ne "0"} { error "ngspice failed in $folder" }
    return [check_log $folder $log]
}

proc cells_for {corner variant} {
    global fit root
    if {$variant eq "model"} { return ".include [file join $fit($corner) kaglif_model.sp]" }
    return ".include [file join $root spice kaglif_core.sp]\n.include [file join $root spice kaglif.sp]"
}

proc deck_head {corner variant} {
    global fit root
    return "kaglif record
.include [file join $fit($corner) header.spice]
.include [file join $fit($corner) cells.spice]
[cells_for $corner $variant]
.include [file join $root benches fixture.sp]
.include [file join $root benches wires.sp]

vdd vdd 0 {vdd}
xdut iin ilp ibp ihp vag vdd 0 kaglif
"
}

# thd: a uniform grid of 500 samples a period for tools/thd.tcl, and at least 2 us of
# settling ahead of its last four periods
proc thd_deck {corner variant amplitude frequency} {
    set hz [expr {$frequency * 1e6}]
    set step [expr {1.0 / (500 * $hz)}]
    set periods [expr {max(8, int(ceil(2e-6 * $hz)) + 4)}]
    set stop [expr {$periods / $hz}]
    return "[deck_head $corner $variant]itone dac_ref iin dc 0 sin(0 ${amplitude}u ${frequency}meg)

.control
save i(vmlp)
tran $step $stop 0 $step
linearize i(vmlp)
set wr_singlescale
set wr_vecnames
wrdata thd.dat i(vmlp)
.endc
.end
"
}

# lp response against the level of the next stage's input, which sets the ilp pin
proc level_deck {corner variant levels} {
    return "[deck_head $corner $variant]idac dac_ref iin dc 0 ac 1

.control
save i(vmlp)
foreach level $levels
  alter vlp dc=\$level
  ac dec 50 100k 200meg
  let lp_db = db(i(vmlp))
  let gain_db = -99
  let f3db_mhz = 0
  meas ac gain_low find lp_db at=1e6
  let gain_db = gain_low
  let lp_3db = gain_low - 3
  meas ac f3db when lp_db=lp_3db fall=1
  let f3db_mhz = f3db/1e6
  echo \"level \$level gain_db \$&gain_db f3db_mhz \$&f3db_mhz\"
  destroy all
end
.endc
.end
"
}

foreach corner $corners {
    foreach amplitude $amplitudes {
        foreach frequency $frequencies {
            set folder [file join $records thd_$corner model_${amplitude}ua_${frequency}mhz]
            enqueue $corner $folder [thd_deck $corner model $amplitude $frequency]
            set thd_run($corner,model,$amplitude,$frequency) $folder
        }
    }
    set folder [file join $records level_$corner model]
    enqueue $corner $folder [level_deck $corner model $levels]
    set level_run($corner,model) $folder
}
foreach point $transistor_points {
    lassign $point amplitude frequency
    set folder [file join $records thd_tt transistor_${amplitude}ua_${frequency}mhz]
    enqueue tt $folder [thd_deck tt transistor $amplitude $frequency]
    set thd_run(tt,transistor,$amplitude,$frequency) $folder
}
set folder [file join $records level_tt transistor]
enqueue tt $folder [level_deck tt transistor $transistor_levels]
set level_run(tt,transistor) $folder
run_queue

# results
foreach key [array names thd_run] {
    lassign [split $key ,] corner variant amplitude frequency
    set folder $thd_run($key)
    if {[catch {
        check_run $folder
        set output [exec tclsh [file join $root tools thd.tcl] [file join $folder thd.dat] [expr {$frequency * 1e6}] -periods 4]
        set thd($key) [format %.1f [figure $output thd_dbc]]
    } message]} {
        set thd($key) failed
        lappend failures "THD, $variant, $corner, $amplitude uA, $frequency MHz: $message"
    }
}
foreach key [array names level_run] {
    lassign [split $key ,] corner variant
    if {[catch {
        set log [check_run $level_run($key)]
        foreach {- level gain corner_mhz} [regexp -all -inline -line {^level (\S+) gain_db (\S+) f3db_mhz (\S+)} $log] {
            set response($key,[format %.1f $level]) [list [format %.2f $gain] [format %.2f $corner_mhz]]
        }
    } message]} {
        lappend failures "LP response, $variant, $corner: $message"
    }
}

# thd sweep for the datasheet plot, at tt
set sweep "# written by tools/model_records.tcl: amplitude_ua frequency_mhz thd_dbc source, at tt\n"
foreach variant {model transistor} {
    foreach amplitude $amplitudes {
        foreach frequency $frequencies {
            set key tt,$variant,$amplitude,$frequency
            if {[info exists thd($key)] && $thd($key) ne "failed"} {
                append sweep "$amplitude $frequency $thd($key) $variant\n"
            }
        }
    }
}
write_text [file join $records thd_sweep.txt] $sweep

# the record
set text ".. written by tools/model_records.tcl (make model-records); the prose around the tables is in doc/model.rst\n\n"

# fitted parameters and the three corners of each fit
foreach corner $corners {
    foreach line [split [read_text [file join $fit($corner) model_parameters.txt]] \n] {
        if {[regexp {^(\w+)\s+(\S+)\s+(\S+)$} $line -> name value unit]} {
            set parameter($corner,$name) $value
            set parameter_unit($name) $unit
            if {$corner eq [lindex $corners 0]} { lappend parameter_names $name }
        }
    }
    set log [read_text [file join $fit($corner) command.log]]
    foreach name {transistor_corner_mhz model_corner_mhz static_corner_mhz corner_error_pct static_corner_error_pct} {
        set fit_figure($corner,$name) [figure $log $name]
    }
}
proc table {title header rows} {
    set text ".. list-table:: $title\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        set mark "*"
        foreach cell $row {
            append text "   $mark - $cell\n"
            set mark " "
        }
    }
    return "$text\n"
}

set rows {}
foreach corner $corners {
    set row [list $corner]
    foreach {name unit} {transistor_corner_mhz MHz model_corner_mhz MHz corner_error_pct % static_corner_mhz MHz \
        static_corner_error_pct %} {
        lappend row "$fit_figure($corner,$name) $unit"
    }
    lappend rows $row
}
append text [table "LP corner of the filter with transistor, fitted and static conveyors" \
    {corner transistors model error {static model} error} $rows]

set rows {}
foreach name $parameter_names {
    set row [list $name $parameter_unit($name)]
    foreach corner $corners { lappend row $parameter($corner,$name) }
    lappend rows $row
}
append text [table "Fitted parameters" [concat parameter unit $corners] $rows]

foreach corner $corners {
    set rows {}
    foreach amplitude $amplitudes {
        set row [list "$amplitude uA"]
        foreach frequency $frequencies { lappend row $thd($corner,model,$amplitude,$frequency) }
        lappend rows $row
    }
    append text [table "THD of the LP output with the model conveyors, $corner, in dBc" \
        [concat amplitude [lmap frequency $frequencies {string cat $frequency " MHz"}]] $rows]
}

set rows {}
foreach point $transistor_points {
    lassign $point amplitude frequency
    lappend rows [list "$amplitude uA" "$frequency MHz" $thd(tt,model,$amplitude,$frequency) \
        $thd(tt,transistor,$amplitude,$frequency)]
}
append text [table "THD at tt, model against transistors, in dBc" {amplitude frequency model transistors} $rows]

foreach corner $corners {
    set variants [expr {$corner eq "tt" ? {model transistor} : {model}}]
    set header {{ilp level} {model gain} {model corner}}
    if {$corner eq "tt"} { lappend header {transistor gain} {transistor corner} }
    set rows {}
    foreach level $levels {
        set level [format %.1f $level]
        if {$level >= $vdd($corner)} { continue }
        set row [list "$level V"]
        foreach variant $variants {
            if {[info exists response($corner,$variant,$level)]} {
                lassign $response($corner,$variant,$level) gain corner_mhz
                lappend row "$gain dB" "$corner_mhz MHz"
            } else {
                lappend row "not run" "not run"
            }
        }
        lappend rows $row
    }
    append text [table "LP gain at 1 MHz and -3 dB corner against the ilp pin level, $corner" $header $rows]
}
if {[info exists failures]} {
    append text "Runs that failed:\n\n"
    foreach failure $failures { append text "- $failure\n" }
    append text \n
}
write_text [file join $root doc model_records_table.rst] $text
puts "wrote doc/model_records_table.rst and build/records/thd_sweep.txt"
if {[info exists failures]} {
    puts stderr [join $failures \n]
    exit 1
}
