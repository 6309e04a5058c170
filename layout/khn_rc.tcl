begin khn_rc

# substrate tap
group nmos vss {}

# cvag, 25 units with the area of the netlist's four; its top-plate drop is the vag star
capacitor 28.28 5 {vag vag:r vag:c} vss 5

# c1 one unit, c2 three units whose area is the netlist's single 48.5 um square
capacitor 27.8 1 c1 vag:c
capacitor 28.0 3 c2 vag:c
set x [expr {$x + 3.0}]

# r1 to r4 in halves, interdigitated about the centre, with dummies, next to the edge so
# that the x tracks stay short; each x end also drops onto its own sense track (x1:s),
# so x and xs join only at the resistor
foreach ends {
    {vss vss} {a r1} {{x1 x1:s} r2} {{x2 x2:s} r3} {{x3 x3:s} r4} {vag:r r4} {vag:r r3} {vag:r r2} {vag:r r1} {vss vss}
} {
    resistor 2 15.65 $ends
}

channel {
    x1 x1:s x2 x2:s x3 x3:s a r1 r2 r3 r4 c1 c2 vag:r vag:c vag {vss 1.0}
} {a c1 c2 x1 x2 x3 vag vss}
