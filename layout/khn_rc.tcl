begin khn_rc

# substrate tap
group nmos vss {}

# cvag, 25 units, whose top-plate drop is the vag star
capacitor 28.28 5 {vag vag:r vag:c} vss 5

# c1 and c2 from one 17.5 um unit, c2 in two columns of four
capacitor 17.5 2 c1 vag:c
capacitor 17.5 4 c2 vag:c 2
set x [expr {$x + 3.0}]

# 4.1 kohm units folded in two, interdigitated about r1 with dummies, next to the edge
# so that the x tracks stay short. Each x end also drops onto its own sense track
# (x1:s), so x and xs join only at the resistor.
foreach ends {
    {vss vss} {{x1 x1:s} vag:r} {{x2 x2:s} vag:r} {{x3 x3:s} vag:r} {a vag:r}
    {{x3 x3:s} vag:r} {{x2 x2:s} vag:r} {{x1 x1:s} vag:r} {vss vss}
} {
    resistor 2 15.65 [linsert $ends end 2]
}

channel {
    x1 x1:s {shield 0.3 1.0} {x2 0.3 1.0} x2:s {shield 0.3 1.0} {x3 0.3 1.0} x3:s {shield 0.3 1.0}
    {a 0.3 1.0} {shield 0.3 1.0} {c1 0.3 1.0} {shield 0.3 1.0} {c2 0.3 1.0} vag:r vag:c vag {vss 1.0}
} {a c1 c2 x1 x2 x3 vag vss}
