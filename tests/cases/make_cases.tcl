# the .dat records beside this script were written by it, in the form ngspice wrdata gives
# with wr_singlescale, wr_vecnames and its default eight digits (tclsh tests/cases/make_cases.tcl ?FOLDER?)

set folder [file dirname [file normalize [info script]]]
if {[llength $argv]} {
    set folder [lindex $argv 0]
}
file mkdir $folder

set pi [expr {acos(-1.0)}]
set frequency 2e6
set points 200
set step [expr {1.0 / ($frequency * $points)}]
set bias 20e-6
set fundamental {100e-6 1 0.0}

proc write_record {name names rows} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    if {[llength $names]} {
        foreach vector $names {
            puts -nonewline $channel [format " %-15s" $vector]
        }
        puts $channel ""
    }
    foreach row $rows {
        foreach field $row {
            if {[string is double -strict $field]} {
                puts -nonewline $channel [format "% .8e " $field]
            } else {
                puts -nonewline $channel [format " %-15s" $field]
            }
        }
        puts $channel ""
    }
    close $channel
}

# sum of terms of amplitude, order and phase
proc wave {time terms} {
    global pi frequency
    set value 0.0
    foreach {amplitude order phase} $terms {
        set value [expr {$value + $amplitude * sin(2.0 * $pi * $order * $frequency * $time + $phase)}]
    }
    return $value
}

proc tone {periods terms {startup {}}} {
    global points step bias
    set rows {}
    for {set index 0} {$index <= $periods * $points} {incr index} {
        set time [expr {$index * $step}]
        set value [expr {$bias + [wave $time $terms]}]
        if {$index < $points} {
            set value [expr {$value + [wave $time $startup]}]
        }
        lappend rows [list $time $value]
    }
    return $rows
}

proc relative {dbc} {
    global fundamental
    expr {[lindex $fundamental 0] * 10.0 ** ($dbc / 20.0)}
}

set load {time i(vload)}
set second [list [relative -40] 2 0.0]
set third [list [relative -50] 3 0.0]
set cosine [list [relative -40] 2 [expr {$pi / 2.0}]]

# known distortion
write_record h2_40.dat $load [tone 5 [concat $fundamental $second]]
write_record h3_50.dat $load [tone 5 [concat $fundamental $third]]
write_record h2_over_h3.dat $load [tone 5 [concat $fundamental $second $third]]
write_record h3_over_h2.dat $load [tone 5 [concat $fundamental \
    [list [relative -50] 2 0.0] [list [relative -40] 3 0.0]]]
write_record h2_cosine.dat $load [tone 5 [concat $fundamental $cosine]]
write_record no_header.dat {} [tone 5 [concat $fundamental $second]]

# start-up burst of second harmonic confined to the first period
write_record startup.dat $load [tone 5 [concat $fundamental $second] {30e-6 2 0.0}]

# input and load columns
set rows {}
foreach input [tone 5 $fundamental] load_row [tone 5 [concat $fundamental $second]] {
    lappend rows [list {*}$input [lindex $load_row 1]]
}
write_record two_columns.dat {time i(vin) i(vload)} $rows

# records that must fail
write_record empty.dat {} {}
write_record header_only.dat $load {}
write_record short.dat $load [tone 3 [concat $fundamental $second]]
write_record flat.dat $load [tone 5 {}]

set rows [tone 5 [concat $fundamental $second]]
write_record garbled.dat $load [lreplace $rows 500 500 [list [lindex $rows 500 0] abc]]
write_record columns.dat $load [lreplace $rows 500 500 [list [lindex $rows 500 0]]]

# step halved after two periods, as in a record written without linearize
set rows {}
set time 0.0
for {set index 0} {$index <= 5 * $points} {incr index} {
    lappend rows [list $time [expr {$bias + [wave $time [concat $fundamental $second]]}]]
    set time [expr {$time + ($index < 2 * $points ? $step : $step / 2.0)}]
}
write_record uneven.dat $load $rows

# step of 199.5 samples per period
set rows {}
for {set index 0} {$index <= 998} {incr index} {
    set time [expr {$index / ($frequency * 199.5)}]
    lappend rows [list $time [expr {$bias + [wave $time [concat $fundamental $second]]}]]
}
write_record fraction.dat $load $rows
