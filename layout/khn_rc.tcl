begin khn_rc
set terminals {a c1 c2 x1 x2 x3 vag vss}
set edge 160.0

# integrating capacitors, in units of one size
set unit 17.5
set c1_units 2
set c2_units 8

# cvag, 25 units, whose top-plate drop is the vag star
row {
    vag:r vag:c vag {vss 1.0}
} {vag vss} {
    group nmos vss {}
    capacitor 28.28 5 {vag vag:r vag:c} vss 5
    set x [expr {max($x, 154.4)}]
    link {vag:r vag:c vss}
}

# c1 and c2 in one common-centroid array. An odd total takes an odd grid, because c2
# then needs the centre place.
set total [expr {$c1_units + $c2_units}]
set rows [expr {$total % 2 ? 3 : ($total > 12 ? 4 : 2)}]
set columns [expr {($total + $rows - 1) / $rows}]
if {$total % 2 && $columns % 2 == 0} { incr columns }
row {
    {c1 0.3 1.0} {shield 0.3 1.0} {c2 0.3 1.0} vag:c vag:r
} {c1 c2} {
    cap_array $unit $columns $rows [list c1 $c1_units c2 $c2_units] vag:c
    set x [expr {max($x, 154.4)}]
    link {vag:r vag:c vss}
}

# 4.1 kohm units folded in two, interdigitated about r1 with dummies. Each x end also
# drops onto its own sense track (x1:s), so x and xs join only at the resistor.
row {
    x1 x1:s {shield 0.3 1.0} {x2 0.3 1.0} x2:s {shield 0.3 1.0} {x3 0.3 1.0} x3:s {shield 0.3 1.0}
    {a 0.3 1.0} vag:r {vss 1.0}
} {a x1 x2 x3} {
    set x 80.0
    foreach ends {
        {vss vss} {{x1 x1:s} vag:r} {{x2 x2:s} vag:r} {{x3 x3:s} vag:r} {a vag:r}
        {{x3 x3:s} vag:r} {{x2 x2:s} vag:r} {{x1 x1:s} vag:r} {vss vss}
    } {
        resistor 2 15.65 [linsert $ends end 2]
    }
}
