#!/usr/bin/env tclsh

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config crossings/kaglif.toml
    variable table doc/crossings_table.rst
    variable headroom_table doc/crossings_headroom.rst
    variable out build/crossings
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}

    # each block's shortest bench with thd added, and the figures each bench must print.
    # any other figure that a bench prints goes into the table too
    variable block_benches {dvcc_block ac stability startup thd}
    variable figures {
        dvcc_block {dvcc_ugf_mhz dvcc_pm_deg dvcc_noise_1mhz_nv dvcc_noise_10mhz_nv dvcc_supply_ua}
        ac {f3db_mhz gain_1mhz_db peak_db f0_mhz}
        stability {pm_x1_deg pm_x2_deg pm_x3_deg pm_vag_deg ugf_x1_mhz ugf_x2_mhz ugf_x3_mhz ugf_vag_mhz}
        startup {settle_us}
        thd {thd_dbc thd_h2_dbc thd_h3_dbc}
        full_scale {fs20_lp_ua fs20_small_ua fs20_error_db fs20_spread_ua fs20_lp25_ua fs20_small25_ua
            fs20_error25_db fs20_spread25_ua fs20_c1_high_v fs20_c1_low_v fs20_limit_ua fs20_limit_open}
        headroom {margin_worst_v margin_devices margin_below_zero margin_nmos_x3_low_v margin_pairs_c2_high_v
            vag_v x3_low_v c2_high_v}
    }

    # the two halves of the headroom table, by device name within each conveyor
    variable nmos_half {xmxn[0-9] xmxnc[0-9] xmz[0-9]n xmz[0-9]nc}
    variable input_pairs {xmt[0-9] xmy[0-9] xmxs xmref}

    # name, words, corner, settings for --at, benches, extra options
    variable runs {
        slow_hot {slow devices, wcs passives, 85 C, 3.0 V} slow_hot {} block {}
        fast_cold {fast devices, bcs passives, -40 C, 3.0 V} fast_cold {} block {}
        slow_bcs_cold_low {slow devices, bcs passives, -40 C, 3.0 V} slow_bcs {temp=-40 vdd=3.0} block {}
        slow_bcs_cold_high {slow devices, bcs passives, -40 C, 3.6 V} slow_bcs {temp=-40 vdd=3.6} block {}
        slow_bcs_hot_low {slow devices, bcs passives, 85 C, 3.0 V} slow_bcs {temp=85 vdd=3.0} block {}
        slow_bcs_hot_high {slow devices, bcs passives, 85 C, 3.6 V} slow_bcs {temp=85 vdd=3.6} block {}
        fast_wcs_cold_low {fast devices, wcs passives, -40 C, 3.0 V} fast_wcs {temp=-40 vdd=3.0} block {}
        fast_wcs_cold_high {fast devices, wcs passives, -40 C, 3.6 V} fast_wcs {temp=-40 vdd=3.6} block {}
        fast_wcs_hot_low {fast devices, wcs passives, 85 C, 3.0 V} fast_wcs {temp=85 vdd=3.0} block {}
        fast_wcs_hot_high {fast devices, wcs passives, 85 C, 3.6 V} fast_wcs {temp=85 vdd=3.6} block {}
        full_scale_slow {full-scale tone at 20 MHz, slow devices, wcs passives, -40 C, 3.0 V} slow {} full_scale {}
        full_scale_fast {full-scale tone at 20 MHz, fast devices, bcs passives, 85 C, 3.6 V} fast {} full_scale {}
        headroom_tt_cold_low {typical devices and passives, -40 C, 3.0 V} tt {temp=-40 vdd=3.0} headroom {--schematic}
        headroom_tt_cold_high {typical devices and passives, -40 C, 3.6 V} tt {temp=-40 vdd=3.6} headroom {--schematic}
        headroom_tt_hot_low {typical devices and passives, 85 C, 3.0 V} tt {temp=85 vdd=3.0} headroom {--schematic}
        headroom_tt_hot_high {typical devices and passives, 85 C, 3.6 V} tt {temp=85 vdd=3.6} headroom {--schematic}
        headroom_slow {slow devices, wcs passives, -40 C, 3.0 V, as locked} slow {temp=-40 vdd=3.0} headroom {--schematic}
        headroom_slow_cold_high {slow devices, wcs passives, -40 C, 3.6 V} slow {temp=-40 vdd=3.6} headroom {--schematic}
        headroom_slow_hot_low {slow devices, wcs passives, 85 C, 3.0 V} slow {temp=85 vdd=3.0} headroom {--schematic}
        headroom_slow_hot_high {slow devices, wcs passives, 85 C, 3.6 V} slow {temp=85 vdd=3.6} headroom {--schematic}
        headroom_fast_cold_low {fast devices, bcs passives, -40 C, 3.0 V} fast {temp=-40 vdd=3.0} headroom {--schematic}
        headroom_fast_cold_high {fast devices, bcs passives, -40 C, 3.6 V} fast {temp=-40 vdd=3.6} headroom {--schematic}
        headroom_fast_hot_low {fast devices, bcs passives, 85 C, 3.0 V} fast {temp=85 vdd=3.0} headroom {--schematic}
        headroom_fast {fast devices, bcs passives, 85 C, 3.6 V, as locked} fast {temp=85 vdd=3.6} headroom {--schematic}
    }
}

proc crossings::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossings::block_set {group} {
    # the benches of one run: the block benches, or the one bench that names the group
    variable block_benches
    expr {$group eq "block" ? $block_benches : [list $group]}
}

proc crossings::entries {path kind} {
    # the quoted keys of every [[kind]] entry of a configuration, one dict an entry
    set entries {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set entry {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set entry $key $value
        }
    }
    if {$inside} {
        lappend entries $entry
    }
    return $entries
}

proc crossings::read_rows {path} {
    # row name of each figure, from the configuration's [[spec]] entries
    set rows {}
    foreach entry [entries $path spec] {
        if {[dict exists $entry figure]} {
            if {![dict exists $entry name]} {
                error "$path: a \[\[spec\]\] gives its figure without a name"
            }
            dict set rows [dict get $entry figure] [dict get $entry name]
        }
    }
    if {![dict size $rows]} {
        error "$path holds no \[\[spec\]\] rows"
    }
    return $rows
}

proc crossings::command {name corner settings benches options} {
    variable config
    variable out
    set words [list signoff sim $config {*}$benches --corner $corner]
    foreach setting $settings {
        lappend words --at $setting
    }
    lappend words {*}$options -j 2 --out $out/$name
    return $words
}

proc crossings::read_figures {folder} {
    # every "name = number" line of the run's log and of its post script
    variable number
    set figures {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} {
            continue
        }
        foreach line [split [read_text $path] \n] {
            if {[regexp "^\\s*(\[a-z\]\[a-z0-9_\]*)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc crossings::run_folder {name bench} {
    variable out
    set folders [glob -nocomplain -types d [file join $out $name spec $bench *]]
    if {[llength $folders] != 1} {
        error "$bench left [llength $folders] run folders under $out/$name, not one"
    }
    lindex $folders 0
}

proc crossings::row_status {output} {
    # verdict and limit of each row, from lines such as
    # "row corner, met on the schematic: 15.2644 MHz (at least 14, at most 26) at slow_hot"
    set statuses {}
    foreach line [split $output \n] {
        if {[regexp {^row ([A-Za-z0-9_]+), ([^:]+): \S+ (\S+) \(([^)]*)\)} $line -> row status unit limit]} {
            set status [string map {{ on the schematic} {}} $status]
            dict set statuses $row [list $status "$limit $unit"]
        } elseif {[regexp {^row ([A-Za-z0-9_]+), ([^:]+):} $line -> row status]} {
            dict set statuses $row [list $status ""]
        }
    }
    return $statuses
}

proc crossings::summaries {output benches} {
    # signoff voids a run on an ngspice error or a failed post script, and its log can still
    # hold figures printed before the error, so only a bench whose summary line lists figures counts
    set summaries {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) [^:]+: (.*)$} $line -> bench summary] && $bench in $benches} {
            dict lappend summaries $bench $summary
        }
    }
    set problems {}
    foreach bench $benches {
        set lines [expr {[dict exists $summaries $bench] ? [dict get $summaries $bench] : {}}]
        if {[llength $lines] != 1} {
            lappend problems "signoff printed [llength $lines] summary lines for $bench, not one"
        } elseif {![regexp {^\w+=\S+(, \w+=\S+)*( and [0-9]+ more)?$} [lindex $lines 0]]} {
            lappend problems "signoff reports $bench as: [lindex $lines 0]"
        }
    }
    return $problems
}

proc crossings::run {name corner settings benches options} {
    variable figures
    variable out

    # no log of an earlier run may stand in for this one
    file delete -force [file join $out $name]
    set words [command $name $corner $settings $benches $options]
    puts "crossings: $name: [join $words]"
    set start [clock milliseconds]
    set failed [catch {exec {*}$words 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $output
    puts [format "crossings: %s took %.0f s" $name $seconds]

    # signoff sim also ends in failure when a row is missed, which is a result and not a failure
    set statuses [row_status $output]
    set result [dict create words $words statuses $statuses benches {} problems {}]
    set missed 0
    dict for {row verdict} $statuses {
        if {![string match met* [lindex $verdict 0]]} {
            incr missed
        }
    }
    if {$failed && !$missed} {
        dict lappend result problems "the command ended in failure with no row missed"
    }
    foreach problem [summaries $output $benches] {
        dict lappend result problems $problem
    }
    foreach bench $benches {
        if {[catch {read_figures [run_folder $name $bench]} printed]} {
            dict lappend result problems $printed
            set printed {}
        }
        set wanted [dict get $figures $bench]
        if {$bench eq "headroom"} {
            set devices {}
            foreach figure [dict keys $printed] {
                if {[regexp {^margin_xu[0-9]+_.+_v$} $figure]} {
                    lappend devices $figure
                }
            }
            if {![llength $devices]} {
                dict lappend result problems "headroom printed no device margin"
            } elseif {[dict exists $printed margin_devices]
                    && [llength $devices] != [dict get $printed margin_devices]} {
                dict lappend result problems "headroom printed [llength $devices] device margins\
                    for [dict get $printed margin_devices] devices"
            }
            lappend wanted {*}$devices
        }
        set values {}
        foreach figure $wanted {
            if {[dict exists $printed $figure]} {
                dict set values $figure [dict get $printed $figure]
            } else {
                dict set values $figure ""
                dict lappend result problems "$bench printed no $figure"
            }
        }
        dict for {figure value} $printed {
            if {![dict exists $values $figure]} {
                dict set values $figure $value
            }
        }
        dict set result benches $bench $values
    }
    return $result
}

proc crossings::status {rows statuses bench figure value} {
    if {$value eq ""} {
        return "no value"
    }
    if {![dict exists $rows $bench.$figure]} {
        return "no row"
    }
    set row [dict get $rows $bench.$figure]
    if {![dict exists $statuses $row]} {
        return "row $row not judged"
    }
    lassign [dict get $statuses $row] status limit
    if {$limit eq ""} {
        return "$status ($row)"
    }
    return "$status ($row, $limit)"
}

proc crossings::margin_table {margins} {
    # smallest vds - vdsat in V, one row a device, one column a conveyor
    set conveyors {}
    dict for {device columns} $margins {
        foreach conveyor [dict keys $columns] {
            if {$conveyor ni $conveyors} {
                lappend conveyors $conveyor
            }
        }
    }
    set width [expr {int(70 / [llength $conveyors])}]
    set lines [list "Smallest vds - vdsat of each device over the record, in V. Devices on a Z output that" \
        "kaglif_core returns to a rail are left out." ""]
    lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 30 [join [lrepeat [llength $conveyors] $width]]" ""
    lappend lines "   * - Device (margin in V)"
    foreach conveyor $conveyors {
        lappend lines "     - $conveyor"
    }
    dict for {device columns} $margins {
        lappend lines "   * - $device"
        foreach conveyor $conveyors {
            set value [expr {[dict exists $columns $conveyor] ? [dict get $columns $conveyor] : "left out"}]
            lappend lines "     - $value"
        }
    }
    lappend lines ""
    return $lines
}

proc crossings::bench_files {} {
    # deck and post script of each [[bench]] of the configuration
    variable config
    set files {}
    foreach entry [entries $config bench] {
        if {![dict exists $entry name]} {
            continue
        }
        foreach key {deck post} {
            if {[dict exists $entry $key]} {
                dict set files [dict get $entry name] $key [dict get $entry $key]
            }
        }
    }
    return $files
}

proc crossings::deck_paths {deck} {
    # the deck and every file it includes, followed through the includes
    set paths {}
    set pending [list [file normalize $deck]]
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {$path in $paths || ![file isfile $path]} {
            continue
        }
        lappend paths $path
        foreach line [split [read_text $path] \n] {
            if {[regexp -nocase {^\s*\.inc(lude)?\s+"?([^"\s]+)"?} $line -> - included]} {
                lappend pending [file normalize [file join [file dirname $path] $included]]
            }
        }
    }
    return $paths
}

proc crossings::sources {} {
    # every cell, and each deck and script that one of the runs reads, by path.
    # benches that no run uses are left out, because other work edits them during the runs
    variable root
    variable config
    variable runs
    set paths [glob -nocomplain spice/*.sp]
    lappend paths $config tools/crossings.tcl
    set files [bench_files]
    foreach {name words corner settings group options} $runs {
        foreach bench [block_set $group] {
            if {![dict exists $files $bench deck]} {
                error "$config has no deck for $bench"
            }
            foreach path [deck_paths [dict get $files $bench deck]] {
                if {[string match $root/* $path]} {
                    lappend paths [string range $path [string length $root/] end]
                }
            }
            if {[dict exists $files $bench post]} {
                foreach word [dict get $files $bench post] {
                    if {[file isfile $word]} {
                        lappend paths $word
                    }
                }
            }
        }
    }

    set contents {}
    foreach path [lsort -unique $paths] {
        dict set contents $path [read_text $path]
    }
    return $contents
}

proc crossings::changed {before after} {
    set paths {}
    dict for {path text} $before {
        if {![dict exists $after $path] || [dict get $after $path] ne $text} {
            lappend paths $path
        }
    }
    return $paths
}

proc crossings::revision {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "The project tree has no readable commit."
    }
    set edited {}
    catch {
        foreach line [split [exec git status --porcelain -uall -- spice benches tools crossings] \n] {
            lappend edited [lindex $line end]
        }
    }
    if {![llength $edited]} {
        return "The runs were made on commit $commit."
    }
    return "The runs were made on commit $commit, with these files changed or added: [join $edited {, }]."
}

proc crossings::worst {values patterns} {
    # smallest margin among the devices whose names match one of the patterns, as
    # {conveyor device value}
    set found {}
    dict for {figure value} $values {
        if {![regexp {^margin_(xu[0-9]+)_(.+)_v$} $figure -> conveyor device]} {
            continue
        }
        set member 0
        foreach pattern $patterns {
            if {[string match $pattern $device]} {
                set member 1
            }
        }
        if {!$member} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$figure is not a number: \"$value\""
        }
        if {![llength $found] || $value < [lindex $found 2]} {
            set found [list $conveyor $device $value]
        }
    }
    if {![llength $found]} {
        error "no margin of a device matching [join $patterns {, }]"
    }
    return $found
}

proc crossings::headroom_summary {names results} {
    # one row a run: levels about vag, each half at its peak and its smallest margin over the record
    variable nmos_half
    variable input_pairs
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: 22 9 9 10 16 9 10 15" ""]
    lappend lines "   * - Run" "     - VAG (V)" "     - X3 low (V)" "     - U3 NMOS at X3 low (V)" \
        "     - Smallest NMOS X or Z margin (V)" "     - C2 high (V)" "     - U3 pairs at C2 high (V)" \
        "     - Smallest input-pair margin (V)"
    foreach name $names {
        set values [dict get $results $name benches headroom]
        set cells [list $name]
        foreach figure {vag_v x3_low_v margin_nmos_x3_low_v} {
            lappend cells [shown $values $figure]
        }
        lappend cells [worst_cell $values $nmos_half]
        foreach figure {c2_high_v margin_pairs_c2_high_v} {
            lappend cells [shown $values $figure]
        }
        lappend cells [worst_cell $values $input_pairs]
        lappend lines "   * - [lindex $cells 0]"
        foreach cell [lrange $cells 1 end] {
            lappend lines "     - $cell"
        }
    }
    lappend lines ""
    return $lines
}

proc crossings::shown {values figure} {
    if {![dict exists $values $figure] || ![string is double -strict [dict get $values $figure]]} {
        return none
    }
    format %.3f [dict get $values $figure]
}

proc crossings::worst_cell {values patterns} {
    if {[catch {worst $values $patterns} found]} {
        return none
    }
    lassign $found conveyor device value
    format "%.3f (%s %s)" $value $conveyor $device
}

proc crossings::run_sections {names results rows} {
    variable runs
    set lines {}
    foreach {name words corner settings group options} $runs {
        if {$name ni $names} {
            continue
        }
        set result [dict get $results $name]
        set title "Run $name"
        set sentence "[string toupper [string index $words 0]][string range $words 1 end]."
        lappend lines $title [string repeat ~ [string length $title]] "" $sentence ""
        lappend lines "::" "" "   [join [dict get $result words]]" ""
        foreach problem [dict get $result problems] {
            lappend lines "Run failure: $problem." ""
        }
        lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 16 30 16 38" ""
        lappend lines "   * - Testbench" "     - Figure" "     - Value" "     - Row"
        set margins {}
        dict for {bench values} [dict get $result benches] {
            dict for {figure value} $values {
                if {[regexp {^margin_(xu[0-9]+)_(.+)_v$} $figure -> conveyor device]} {
                    dict set margins $device $conveyor $value
                    continue
                }
                set shown [expr {$value eq "" ? "none" : $value}]
                set judged [status $rows [dict get $result statuses] $bench $figure $value]
                lappend lines "   * - $bench" "     - $figure" "     - $shown" "     - $judged"
            }
        }
        lappend lines ""
        if {[dict size $margins]} {
            lappend lines {*}[margin_table $margins]
        }
    }
    return $lines
}

proc crossings::write_table {path lines revision changed} {
    set head [list \
        ".. generated by tools/crossings.tcl (make crossings) from crossings/kaglif.toml, not edited by hand" \
        "" $revision ""]
    if {[llength $changed]} {
        lappend head "Run failure: [join $changed {, }] changed while the runs were going, so the runs do not share one design." ""
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join [concat $head $lines] \n]
    close $channel
}

proc crossings::selected {patterns} {
    # the runs whose names match one of the patterns, every run without any
    variable runs
    set chosen {}
    foreach {name words corner settings group options} $runs {
        set match [expr {![llength $patterns]}]
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                set match 1
            }
        }
        if {$match} {
            lappend chosen $name
        }
    }
    if {![llength $chosen]} {
        error "no run matches [join $patterns {, }]"
    }
    return $chosen
}

proc crossings::main {patterns} {
    variable root
    variable config
    variable table
    variable headroom_table
    variable runs

    cd $root
    if {![file isfile $config]} {
        error "$config not found"
    }
    set rows [read_rows $config]
    set chosen [selected $patterns]
    set revision [revision]
    set before [sources]

    set results {}
    set failures 0
    set start [clock milliseconds]
    set block_names {}
    set headroom_names {}
    foreach {name words corner settings group options} $runs {
        if {$group eq "headroom"} {
            lappend headroom_names $name
        } else {
            lappend block_names $name
        }
        if {$name ni $chosen} {
            continue
        }
        set benches [block_set $group]
        set result [run $name $corner $settings $benches $options]
        dict set results $name $result
        if {[llength [dict get $result problems]]} {
            incr failures
        }
    }
    # an edit to a cell or deck during the runs would leave a record of two designs
    set changed [changed $before [sources]]

    # a table is rewritten only when every one of its runs was made now
    set written {}
    if {[all_in $block_names $chosen]} {
        write_table $table [run_sections $block_names $results $rows] $revision $changed
        lappend written $table
    }
    if {[all_in $headroom_names $chosen]} {
        set lines [concat [headroom_summary $headroom_names $results] \
            [run_sections $headroom_names $results $rows]]
        write_table $headroom_table $lines $revision $changed
        lappend written $headroom_table
    }
    puts [format "crossings: %d runs in %.0f s, %s" [llength $chosen] \
        [expr {([clock milliseconds] - $start) / 1000.0}] \
        [expr {[llength $written] ? "written: [join $written {, }]" : "no table has all its runs, none written"}]]

    if {[llength $changed]} {
        error "[join $changed {, }] changed during the runs"
    }
    if {$failures} {
        error "$failures of [llength $chosen] runs did not print all their figures"
    }
}

proc crossings::all_in {names chosen} {
    foreach name $names {
        if {$name ni $chosen} {
            return 0
        }
    }
    return 1
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {crossings::main $::argv} message]} {
        puts stderr "crossings: $message"
        exit 1
    }
}
