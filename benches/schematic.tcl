# a testbench deck on the cells' schematics, for rows that the specification names on the
# schematic. signoff simulates the drawn cells extracted, so this command builds the deck
# itself: the header that signoff writes (models, corner, temperature, supply), the drawn
# cells' schematics with the wire loads of their extraction in signoff's netlist
# (tools/wire_loads.tcl), the other cells as that netlist has them, and the deck with its
# includes (fixture, wire loads between the cells)
#
#     tclsh benches/schematic.tcl DECK
set root [pwd]
source [file join $root tools model_fit.tcl]
source [file join $root tools wire_loads.tcl]
namespace import model_fit::* wire_loads::*

if {$argc != 1} { error "usage: tclsh benches/schematic.tcl DECK" }
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} { error "$name is not set" }
}
set run_dir $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist [read_text $env(SIGNOFF_NETLIST)]
set source_deck [file join $root [lindex $argv 0]]
# dvcc_summer is dvcc with a shorter zero resistor, so it takes dvcc's wire loads; its own
# extraction differs from dvcc's by 2.3 fF on vss alone
set drawn {dvcc khn_rc}
set wrappers {dvcc_summer}
set others {vag_buffer bias}

# the deck's title line first, and its own includes by absolute path
set lines [split [read_text $source_deck] \n]
set deck "[lindex $lines 0]\n.include $header\n"
foreach cell $drawn {
    append deck [wired $cell [read_text [file join $root spice $cell.sp]] $netlist]
}
foreach cell $wrappers {
    append deck ".include [file join $root spice $cell.sp]\n"
}
foreach cell $others {
    append deck [join [block $netlist $cell] \n]\n
}
foreach line [lrange $lines 1 end] {
    if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
        set line ".include [file normalize [file join [file dirname $source_deck] $path]]"
    }
    append deck $line\n
}

write_text [file join $run_dir .spiceinit] [spiceinit $header]
set log [simulate $run_dir [file rootname [file tail $source_deck]] $deck]

# the figures as the deck prints them, "name = number"
set figures 0
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
        puts "$name = $value"
        incr figures
    }
}
if {$figures == 0} { error "[file tail $source_deck] printed no figure, see $run_dir" }
