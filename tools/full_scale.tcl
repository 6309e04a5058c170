#!/usr/bin/env tclsh

namespace eval full_scale {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config crossings/full_scale.toml
    variable bench full_scale
    variable out build/full_scale
    variable document doc/full_scale.rst
    variable jobs 3
    variable number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}

    # tone frequencies in whole MHz, because the deck names its figures fs<MHz>_
    variable frequencies {1 2 5 10 15 20}
    variable corners {tt slow fast}
    variable names {lp_ua small_ua error_db spread_ua lp25_ua small25_ua error25_db spread25_ua
        c1_high_v c1_low_v limit_ua limit_open}

    # largest tone of the deck in uA peak, and the share of the LP amplitude by which the
    # halves of the window may differ in a steady tone
    variable ceiling 200
    variable steady 0.01

    # files that the runs read besides spice/*.sp, which must not change while they are going.
    # the layouts are held by the extracted netlists instead, because make layout rewrites the
    # GDS files with a new date even when the drawing is the same
    variable deck benches/full_scale.sp
    variable sources {crossings/full_scale.toml benches/full_scale.sp benches/fixture.sp benches/wires.sp}
}

proc full_scale::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc full_scale::entries {text kind} {
    # the keys of every [[kind]] entry of a configuration, quoted or bare, one dict an entry
    set entries {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend entries $entry
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set entry {}
            continue
        }
        if {$inside && [regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([^\s#"]+))} $line -> key quoted bare]} {
            dict set entry $key [expr {$quoted ne "" ? $quoted : $bare}]
        }
    }
    if {$inside} {
        lappend entries $entry
    }
    return $entries
}

proc full_scale::read_figures {text mhz} {
    # the figures fs<mhz>_NAME = NUMBER of one run log
    variable names
    variable number
    set figures {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^fs[0-9]} $line]} {
            continue
        }
        if {![regexp "^fs(\[0-9\]+)_(\[a-z0-9_\]+)\\s*=\\s*($number)\$" $line -> prefix name value]} {
            error "unparsed line \"$line\""
        }
        if {$prefix ne $mhz} {
            error "a $prefix MHz figure in the $mhz MHz run: \"$line\""
        }
        if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
            error "fs${mhz}_$name printed twice, as [dict get $figures $name] and $value"
        }
        dict set figures $name $value
    }
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing fs${mhz}_$name
        }
    }
    if {[llength $missing]} {
        error "no [join $missing {, }]"
    }

    # the deck's failing values and an empty small-signal response are no result
    if {[dict get $figures small_ua] <= 0} {
        error "fs${mhz}_small_ua is [dict get $figures small_ua], so the small-signal response is missing"
    }
    foreach name {error_db error25_db} {
        if {[dict get $figures $name] == 99} {
            error "fs${mhz}_$name kept its failing value of 99"
        }
    }
    if {[dict get $figures limit_open] ni {0 1}} {
        error "fs${mhz}_limit_open is [dict get $figures limit_open], not 0 or 1"
    }
    if {[dict get $figures limit_ua] < 0} {
        error "fs${mhz}_limit_ua is negative"
    }
    return $figures
}

proc full_scale::read_tones {text} {
    # amplitude, lp, spread and error of each tone run, from lines such as
    # "tone 48.4375 ua peak: lp 26.5465 ua, halves 1.3427E-06 ua apart, 0.649359 db from small signal"
    variable number
    set tones {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "tone *" $line]} {
            continue
        }
        if {![regexp "^tone ($number) ua peak: lp ($number) ua, halves ($number) ua apart, ($number) db from small signal\$" \
                $line -> amplitude - - lp - - spread - - error]} {
            error "unparsed line \"$line\""
        }
        lappend tones [dict create amplitude $amplitude lp $lp spread $spread error $error]
    }
    if {[llength $tones] < 3 || [llength $tones] > 6} {
        error "[llength $tones] tone runs, not 3 to 6"
    }
    return $tones
}

proc full_scale::bracket {tones} {
    # largest tone within 1 dB and smallest outside it, an empty string where there is none
    set inside ""
    set outside ""
    foreach tone $tones {
        set amplitude [dict get $tone amplitude]
        if {abs([dict get $tone error]) <= 1} {
            if {$inside eq "" || $amplitude > $inside} {
                set inside $amplitude
            }
        } elseif {$outside eq "" || $amplitude < $outside} {
            set outside $amplitude
        }
    }
    list $inside $outside
}

proc full_scale::read_run {text mhz} {
    # figures and tone runs of one run log, which must give the same limit
    variable ceiling
    set figures [read_figures $text $mhz]
    set tones [read_tones $text]
    lassign [bracket $tones] inside outside
    set limit [dict get $figures limit_ua]
    if {$inside eq "" ? $limit != 0 : abs($limit - $inside) > 1e-3 * $inside} {
        error "fs${mhz}_limit_ua is $limit, but the largest tone within 1 dB is [expr {$inside eq "" ? "none" : $inside}]"
    }
    if {[dict get $figures limit_open] != ($outside eq "")} {
        error "fs${mhz}_limit_open is [dict get $figures limit_open], against the tone runs"
    }
    if {$outside eq "" && $inside != $ceiling} {
        error "the bracket is open below its largest tone of $ceiling uA, at $inside uA"
    }
    dict create figures $figures tones $tones outside $outside
}

proc full_scale::mhz {hertz} {
    format %g [expr {$hertz / 1e6}]
}

proc full_scale::summaries {output corner} {
    # signoff's summary line of each frequency, as in
    # "full_scale tt frequency=20000000.0: fs20_lp_ua=62.271, ..."
    variable bench
    set summaries {}
    foreach line [split $output \n] {
        if {[regexp "^$bench (\\S+) frequency=(\\S+): (.*)\$" $line -> name hertz summary] && $name eq $corner} {
            if {![string is double -strict $hertz]} {
                error "signoff printed a frequency of $hertz"
            }
            dict lappend summaries [mhz $hertz] $summary
        }
    }
    return $summaries
}

proc full_scale::schematic_cells {output} {
    # the cells that signoff simulated from their schematics, from its last line
    if {[regexp -line {^Not a sign-off\. Schematic of (.*); runs in } $output -> cells]} {
        return [regsub -all {,\s*} $cells " "]
    }
    if {[regexp -line {^Not a sign-off\. Configured netlists; runs in } $output]} {
        return {}
    }
    error "signoff printed no line that names the netlists"
}

proc full_scale::run_folders {folder} {
    # each run folder of the bench, by the frequency of the last .param of its deck
    variable bench
    set folders {}
    foreach run [glob -nocomplain -types d [file join $folder spec $bench *]] {
        set deck [file join $run run.sp]
        if {![file isfile $deck]} {
            continue
        }
        set hertz [lindex [regexp -all -inline -line {^\.param frequency=(\S+)$} [read_text $deck]] end]
        if {![string is double -strict $hertz]} {
            continue
        }
        dict lappend folders [mhz $hertz] $run
    }
    return $folders
}

proc full_scale::corner_results {log folders} {
    # one result a frequency from a corner's saved log and run folders: its figures, or the
    # problems that leave it failed
    variable frequencies
    variable corners
    set results {}
    foreach frequency $frequencies {
        dict set results $frequency [dict create figures {} tones {} outside "" problems {}]
    }
    if {[catch {
        set corner [lindex [regexp -inline -line {^full_scale: corner (\S+)$} $log] 1]
        if {$corner ni $corners} {
            error "the log names no corner"
        }
        set summaries [summaries $log $corner]
    } message]} {
        foreach frequency $frequencies {
            dict set results $frequency problems [list $message]
        }
        return $results
    }

    set failures 0
    foreach frequency $frequencies {
        set problems {}
        set lines [expr {[dict exists $summaries $frequency] ? [dict get $summaries $frequency] : {}}]
        if {[llength $lines] != 1} {
            lappend problems "signoff printed [llength $lines] summary lines for $frequency MHz, not one"
        } elseif {![regexp {^\w+=\S+(, \w+=\S+)*( and [0-9]+ more)?$} [lindex $lines 0]]} {
            lappend problems "signoff reports the run as: [lindex $lines 0]"
        }
        set runs [expr {[dict exists $folders $frequency] ? [dict get $folders $frequency] : {}}]
        set result {}
        if {[llength $runs] != 1} {
            lappend problems "[llength $runs] run folders for $frequency MHz, not one"
        } elseif {![file isfile [file join [lindex $runs 0] run.log]]} {
            lappend problems "no run.log in [lindex $runs 0]"
        } elseif {[catch {read_run [read_text [file join [lindex $runs 0] run.log]] $frequency} result]} {
            lappend problems $result
        }
        if {[llength $problems]} {
            set result [dict create figures {} tones {} outside ""]
            incr failures
        }
        dict set result problems $problems
        dict set results $frequency $result
    }

    # a failure of signoff sim that no run explains leaves the whole corner in doubt
    if {!$failures && ![regexp -line {^full_scale: exit success$} $log]} {
        foreach frequency $frequencies {
            dict set results $frequency problems [list "signoff sim ended in failure at $corner"]
        }
    }
    return $results
}

proc full_scale::unsteady {result} {
    # amplitudes of the tones within 1 dB whose window halves differ by more than a steady tone's
    variable steady
    set amplitudes {}
    foreach tone [dict get $result tones] {
        if {abs([dict get $tone error]) <= 1 && [dict get $tone spread] > $steady * abs([dict get $tone lp])} {
            lappend amplitudes [dict get $tone amplitude]
        }
    }
    lsort -real $amplitudes
}

proc full_scale::limit_cell {result} {
    variable ceiling
    if {[llength [dict get $result problems]]} {
        return failed
    }
    set figures [dict get $result figures]
    if {[dict get $figures limit_open]} {
        set cell "above $ceiling, open"
    } elseif {[dict get $figures limit_ua] == 0} {
        set cell "none within 1 dB"
    } else {
        set cell [format %.4g [dict get $figures limit_ua]]
    }
    set amplitudes [unsteady $result]
    if {[llength $amplitudes]} {
        append cell " (no steady tone at [join $amplitudes {, }])"
    }
    return $cell
}

proc full_scale::least_cell {row} {
    # the least limit over the corners of one frequency, given as corner and result pairs
    variable ceiling
    set failed {}
    set least {}
    set open 1
    foreach {corner result} $row {
        if {[llength [dict get $result problems]]} {
            lappend failed $corner
            continue
        }
        set figures [dict get $result figures]
        if {[dict get $figures limit_open]} {
            continue
        }
        set open 0
        set limit [dict get $figures limit_ua]
        if {$least eq "" || $limit < [lindex $least 0]} {
            set least [list $limit $corner]
        }
    }
    if {[llength $failed]} {
        return "failed ([join $failed {, }])"
    }
    if {$open} {
        return "above $ceiling, open"
    }
    lassign $least limit corner
    if {$limit == 0} {
        return "none within 1 dB ($corner)"
    }
    format "%.4g (%s)" $limit $corner
}

proc full_scale::gain_cell {result} {
    if {[llength [dict get $result problems]]} {
        return failed
    }
    format %.2f [expr {20 * log10([dict get $result figures small_ua] / 100.0)}]
}

proc full_scale::list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: [join $widths]" ""]
    foreach row [list $header {*}$rows] {
        lappend lines "   * - [lindex $row 0]"
        foreach cell [lrange $row 1 end] {
            lappend lines "     - $cell"
        }
    }
    lappend lines ""
    return $lines
}

proc full_scale::limit_table {results} {
    # results: corner, then frequency, then result
    variable frequencies
    set corners [dict keys $results]
    set rows {}
    foreach frequency $frequencies {
        set row [list $frequency]
        set pairs {}
        foreach corner $corners {
            set result [dict get $results $corner $frequency]
            lappend row [limit_cell $result]
            lappend pairs $corner $result
        }
        lappend row [least_cell $pairs]
        lappend rows $row
    }
    set width [expr {int(60 / [llength $corners])}]
    list_table [list 16 {*}[lrepeat [llength $corners] $width] 24] \
        [list "Frequency (MHz)" {*}$corners "Least (corner)"] $rows
}

proc full_scale::gain_table {results} {
    variable frequencies
    set corners [dict keys $results]
    set rows {}
    foreach frequency $frequencies {
        set row [list $frequency]
        foreach corner $corners {
            lappend row [gain_cell [dict get $results $corner $frequency]]
        }
        lappend rows $row
    }
    set width [expr {int(80 / [llength $corners])}]
    list_table [list 20 {*}[lrepeat [llength $corners] $width]] [list "Frequency (MHz)" {*}$corners] $rows
}

proc full_scale::widest_gap {results} {
    # the largest step from a closed limit to the smallest tone outside 1 dB
    set gap ""
    dict for {corner columns} $results {
        dict for {frequency result} $columns {
            if {[llength [dict get $result problems]] || [dict get $result outside] eq ""} {
                continue
            }
            set step [expr {[dict get $result outside] - [dict get $result figures limit_ua]}]
            if {$gap eq "" || $step > $gap} {
                set gap $step
            }
        }
    }
    return $gap
}

proc full_scale::findings {results} {
    # plain sentences on every failed run, open bracket, unsteady tone and suspect small tone
    variable ceiling
    variable steady
    set failed {}
    set open {}
    set unsteady {}
    set small {}
    dict for {corner columns} $results {
        dict for {frequency result} $columns {
            foreach problem [dict get $result problems] {
                lappend failed "The run at $corner and $frequency MHz failed: $problem."
            }
            if {[llength [dict get $result problems]]} {
                continue
            }
            set figures [dict get $result figures]
            if {[dict get $figures limit_open]} {
                lappend open "$corner at $frequency MHz"
            }
            foreach tone [dict get $result tones] {
                if {[dict get $tone amplitude] in [unsteady $result]} {
                    lappend unsteady [format "%s at %s MHz and %g uA (%.3g uA apart in %.3g uA)" $corner $frequency \
                        [dict get $tone amplitude] [dict get $tone spread] [dict get $tone lp]]
                }
            }
            if {abs([dict get $figures error25_db]) > 1} {
                lappend small [format "%s at %s MHz (%+.2f dB)" $corner $frequency [dict get $figures error25_db]]
            }
        }
    }
    set lines {}
    if {[llength $failed]} {
        lappend lines {*}$failed ""
    } else {
        lappend lines "Every run printed all its figures." ""
    }
    if {[llength $open]} {
        lappend lines "The bracket stayed open in these runs, where the $ceiling uA tone was still within 1 dB,\
            so their limit is only known to be above $ceiling uA peak: [join $open {, }]." ""
    }
    if {[llength $unsteady]} {
        lappend lines "In these runs a tone stayed within 1 dB while the two halves of its window differ by more\
            than [format %g [expr {100 * $steady}]] % of the LP amplitude, so the LP output was no steady tone:\
            [join $unsteady {, }]." ""
    }
    if {[llength $small]} {
        lappend lines "The 25 uA tone already left the small-signal response by more than 1 dB in these runs,\
            so their bracket does not start from a tone within 1 dB: [join $small {, }]." ""
    }
    return $lines
}

proc full_scale::corner_table {configuration} {
    variable corners
    set rows {}
    foreach entry [entries $configuration corner] {
        if {![dict exists $entry name] || [dict get $entry name] ni $corners} {
            continue
        }
        set passives [expr {[dict exists $entry res] ? "rppd [dict get $entry res], cap_cmim [dict get $entry cap]" : "typical"}]
        lappend rows [list [dict get $entry name] [dict get $entry process] $passives \
            "[dict get $entry temp] C" "[dict get $entry vdd] V"]
    }
    list_table {16 16 32 18 18} {Corner Devices Passives Temperature Supply} $rows
}

proc full_scale::word_list {words} {
    # a, b and c
    if {[llength $words] < 2} { return [join $words] }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc full_scale::netlist_sentence {configuration schematic} {
    # which cells ran extracted and which on their schematics
    set extracted {}
    foreach entry [entries $configuration cell] {
        if {[dict exists $entry layout] && [dict get $entry name] ni $schematic} {
            lappend extracted [dict get $entry name]
        }
    }
    set words {}
    if {[llength $extracted]} {
        lappend words "[word_list $extracted] are the netlists that Magic extracts from their drawn cells\
            (device junctions and wiring capacitance)"
    }
    if {[llength $schematic]} {
        lappend words "[word_list $schematic] are their schematics"
    }
    return "The filter is simulated as spice/kaglif.sp, in which [join $words {, and }]."
}

proc full_scale::revision {} {
    # the commit, and the files that the runs read which differ from it
    variable sources
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "The project tree has no readable commit."
    }
    set edited {}
    catch {
        foreach line [split [exec git status --porcelain -uall -- spice layout {*}$sources] \n] {
            lappend edited [lindex $line end]
        }
    }
    if {![llength $edited]} {
        return "The runs were made on commit $commit."
    }
    return "The runs were made on commit $commit, with these files changed or added: [join $edited {, }]."
}

proc full_scale::deck_setting {text name} {
    if {![regexp -line "^let $name = (\[0-9\]+)\$" $text -> value]} {
        error "the deck sets no $name"
    }
    return $value
}

proc full_scale::write_document {path results logs configuration changed} {
    variable frequencies
    variable ceiling
    variable jobs
    variable deck

    set commands {}
    set schematic {}
    set seconds 0
    dict for {corner log} $logs {
        if {[regexp -line {^full_scale: (signoff sim .*)$} $log -> command]} {
            lappend commands $command
        }
        if {[regexp -line {^full_scale: took ([0-9.]+) s$} $log -> taken]} {
            set seconds [expr {$seconds + $taken}]
        }
        catch {set schematic [schematic_cells $log]}
    }

    set text [read_text $deck]
    set samples [deck_setting $text samples]
    set window [deck_setting $text window]
    set periods [expr {[deck_setting $text settle] + $window}]

    set lines [list ".. generated by tools/full_scale.tcl (make full-scale) from crossings/full_scale.toml, not edited by hand" ""]
    lappend lines "Full scale against frequency" "============================" ""
    lappend lines "The LP output follows the small-signal response of the filter up to an input amplitude that\
        depends on the tone frequency and the corner. The table gives, at each tone frequency and corner, the largest\
        input tone at iin (uA peak) whose LP component stays within 1 dB of the small-signal LP gain at that\
        frequency. The last column is the least limit over the corners, with the corner that sets it." ""
    lappend lines {*}[limit_table $results]
    lappend lines "The limit is the largest tone found within 1 dB. A bracket that stayed open means that\
        the $ceiling uA tone, the largest that the testbench runs, was still within 1 dB."
    set gap [widest_gap $results]
    if {$gap ne ""} {
        lappend lines [format "Every closed bracket ends at most %.1f uA above its limit, so the true limit lies\
            less than that above the one given." $gap]
    }
    lappend lines ""

    lappend lines "Small-signal gain" "-----------------" ""
    lappend lines "The LP gain I(LP)/iin in dB, from the ac analysis that each run compares its tones with." ""
    lappend lines {*}[gain_table $results]

    lappend lines "Testbench" "---------" ""
    lappend lines "The full_scale testbench drives the DAC source of benches/fixture.sp (200 kOhm and 0.3 pF) with\
        one tone and loads the outputs as every testbench does, with the wiring of benches/wires.sp.\
        Each tone runs for $periods whole periods at $samples samples a period, and the LP component at the tone\
        frequency is taken over the last $window. A 100 uA and a 25 uA tone come first. If the 100 uA tone stays\
        within 1 dB, a $ceiling uA tone follows, and the runs end when it stays within 1 dB too. The remaining\
        runs, six in all, bisect between the largest tone within 1 dB and the smallest outside it." ""
    lappend lines [netlist_sentence $configuration $schematic]
    if {[regexp -line {^options = "([^"]*)"} $configuration -> options]} {
        lappend lines "The spice options are $options."
    }
    lappend lines ""
    lappend lines {*}[corner_table $configuration]

    lappend lines "Runs" "----" ""
    lappend lines "The record is made by ``make full-scale``, which runs tools/full_scale.tcl. It runs one command\
        a corner, each sweeping the frequency over [join $frequencies {, }] MHz on $jobs cores, with its run\
        folders under build/full_scale/CORNER." "" "::" ""
    foreach command $commands {
        lappend lines "   $command"
    }
    lappend lines "" [format "The runs took %.0f minutes in all." [expr {$seconds / 60.0}]] [revision] ""
    if {[llength $changed]} {
        lappend lines "Run failure: the runs do not share one design, because [join $changed {, and }]." ""
    }
    lappend lines {*}[findings $results]

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

proc full_scale::contents {} {
    variable sources
    set contents {}
    foreach path [lsort -unique [list {*}$sources {*}[glob -nocomplain spice/*.sp]]] {
        dict set contents $path [expr {[file isfile $path] ? [read_text $path] : ""}]
    }
    return $contents
}

proc full_scale::netlist_changes {folder} {
    # the corners whose simulated netlists differ from those of the first corner
    variable corners
    set changes {}
    set first ""
    foreach corner $corners {
        set netlists {}
        foreach path [lsort [glob -nocomplain [file join $folder $corner netlists *.spice]]] {
            dict set netlists [file tail $path] [read_text $path]
        }
        if {![dict size $netlists]} {
            continue
        }
        if {$first eq ""} {
            set first $corner
            set reference $netlists
        } elseif {$netlists ne $reference} {
            lappend changes "the netlists of $corner (build/full_scale/$corner/netlists) differ from those of $first"
        }
    }
    return $changes
}

proc full_scale::run_corner {corner} {
    # one corner over every frequency. its output, command and time go to build/full_scale/CORNER.log
    variable config
    variable bench
    variable out
    variable jobs
    variable frequencies
    set hertz {}
    foreach frequency $frequencies {
        lappend hertz ${frequency}e6
    }
    set folder [file join $out $corner]
    file delete -force $folder
    set words [list signoff sim $config $bench --corner $corner --at frequency=[join $hertz ,] \
        -j $jobs --out $folder]
    puts "full_scale: [join $words]"
    set start [clock milliseconds]
    set failed [catch {exec {*}$words 2>@1} output]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts $output
    puts [format "full_scale: %s took %.0f s" $corner $seconds]
    set log [join [list "full_scale: corner $corner" "full_scale: [join $words]" $output \
        "full_scale: exit [expr {$failed ? "failure" : "success"}]" [format "full_scale: took %.0f s" $seconds]] \n]
    set channel [open $folder.log w]
    puts $channel $log
    close $channel
}

proc full_scale::record {folder path changed} {
    # read each corner's saved log and run folders under folder, write the document to path,
    # and fail on any run that failed or printed too few figures, and on runs of two designs
    variable config
    variable corners
    variable frequencies
    set results {}
    set logs {}
    set failures 0
    foreach corner $corners {
        set saved [file join $folder $corner.log]
        if {[file isfile $saved]} {
            set log [read_text $saved]
            set columns [corner_results $log [run_folders [file join $folder $corner]]]
        } else {
            set log ""
            set columns {}
            foreach frequency $frequencies {
                dict set columns $frequency [dict create figures {} tones {} outside "" problems [list "no log $saved"]]
            }
        }
        dict set logs $corner $log
        dict for {frequency result} $columns {
            if {[llength [dict get $result problems]]} {
                incr failures
            }
        }
        dict set results $corner $columns
    }
    lappend changed {*}[netlist_changes $folder]
    write_document $path $results $logs [read_text $config] $changed
    if {[llength $changed]} {
        error "the runs do not share one design: [join $changed {, }]"
    }
    if {$failures} {
        error "$failures runs failed or printed too few figures"
    }
}

proc full_scale::main {arguments} {
    variable root
    variable config
    variable corners
    variable out
    variable document

    cd $root
    if {$arguments ni {{} -from-logs}} {
        error "usage: tclsh tools/full_scale.tcl ?-from-logs?"
    }
    if {![file isfile $config]} {
        error "$config not found"
    }
    foreach cell {dvcc khn_rc} {
        if {![file isfile build/gds/$cell.gds]} {
            error "build/gds/$cell.gds is missing, run make layout first"
        }
    }

    # an edit to a cell or deck during the runs would leave a record of two designs
    set before [contents]
    if {$arguments eq ""} {
        file mkdir $out
        foreach corner $corners {
            run_corner $corner
        }
    }
    set changed {}
    dict for {path text} [contents] {
        if {![dict exists $before $path] || [dict get $before $path] ne $text} {
            lappend changed "$path changed"
        }
    }
    set failed [catch {record $out $document $changed} message]
    puts "full_scale: table in $document"
    if {$failed} {
        error $message
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {full_scale::main $::argv} message]} {
        puts stderr "full_scale: $message"
        exit 1
    }
}
