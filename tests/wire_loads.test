package require tcltest
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests wire_loads]
source [file join $root tools wire_loads.tcl]

proc failure {script} {
    list [catch {uplevel 1 $script} message] $message
}

# a schematic with a parameter, a model name and a comment, and its extraction: a joint m
# that the schematic has, joints n1 and n2 inside a resistor that it has not, coupling
# between a and b written both ways round, and a capacitor on vdd
set schematic {* cell
.subckt cell a b vdd vss len=2u
x1 a m vss vss nmos w=1u l=1u $ input
x2 m b vss res l={len} b=0 $ the joint m sets the gain
.ends cell
}
set extracted {* cell, extracted
.subckt cell a b vdd vss
X1 a m vss vss nmos w=1u l=1u
X2 m n1 vss res l=1u
X3 n1 b vss res l=1u
C0 a vss 1e-15
C1 a m 2e-15
C2 m n1 3e-15
C3 n1 n2 4e-15
C4 b a 5e-15
C5 a b 1e-15
C6 vdd b 7e-15
.ends cell
}

tcltest::test nets-known {ports and device terminals, without models, parameters or comments} -body {
    lsort [wire_loads::nets [wire_loads::block $schematic cell]]
} -result {a b m vdd vss}

tcltest::test estimate-known {each capacitor stays between its nets, others go to vss} -body {
    wire_loads::estimate [wire_loads::block $schematic cell] [wire_loads::block $extracted cell]
} -result {cw_a_b a b 6f
cw_a_m a m 2f
cw_a_vss a vss 1f
cw_b_vdd b vdd 7f
cw_m_vss m vss 3f
}

tcltest::test wired-known {the loads stand before .ends, and the schematic is kept} -body {
    set text [wire_loads::wired cell $schematic $extracted]
    list [string first "x2 m b vss res l={len} b=0" $text] [regexp {cw_m_vss m vss 3f\n\.ends cell\n$} $text]
} -match regexp -result {^[1-9][0-9]* 1$}

tcltest::test block-missing {a cell that the netlist lacks fails} -body {
    failure { wire_loads::block $extracted other }
} -result {1 {no subcircuit other}}

tcltest::test block-unended {a subcircuit with no .ends fails} -body {
    failure { wire_loads::block ".subckt cell a vss\nC0 a vss 1e-15\n" cell }
} -result {1 {subcircuit cell has no .ends}}

tcltest::test block-twice {a cell defined twice fails} -body {
    failure { wire_loads::block "$extracted$extracted" cell }
} -result {1 {cell is defined twice}}

tcltest::test estimate-garbled {a capacitor whose value can't be read fails} -body {
    failure { wire_loads::estimate [wire_loads::block $schematic cell] {{.subckt cell a vss} {C0 a vss 1f} .ends} }
} -result {1 {unread capacitor: C0 a vss 1f}}

tcltest::test estimate-none {an extraction with no wiring capacitor fails} -body {
    failure { wire_loads::estimate [wire_loads::block $schematic cell] {{.subckt cell a vss} {X1 a vss res} .ends} }
} -result {1 {the extracted cell has no wiring capacitor}}

tcltest::test estimate-no-ground {a schematic without vss fails} -body {
    failure { wire_loads::estimate {{.subckt cell a gnd} {x1 a gnd res l=1u} .ends} {{C0 a gnd 1e-15}} }
} -result {1 {the schematic has no vss}}

tcltest::test nets-continued {a continued line fails rather than losing terminals} -body {
    failure { wire_loads::nets {{.subckt cell a vss} {x1 a vss} {+ res l=1u} .ends} }
} -result {1 {a continued line is not read: + res l=1u}}

tcltest::test command-missing {the command fails on a missing extraction} -body {
    set code [catch {exec tclsh [file join $root tools wire_loads.tcl] cell [file join $root spice dvcc.sp] \
        [file join $work missing.spice] [file join $work out.sp]} message]
    list $code [string match {*missing.spice is missing*} $message] [file exists [file join $work out.sp]]
} -result {1 1 0}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
