begin khn_rc
set terminals {a c1 c2 x1 x2 x3 vag vss}

# integrating capacitors, in units of one size
set unit 13.6
set c1_units 2
set c2_units 14

# c1 and c2 share one common-centroid array, two columns wide while it stays short. An
# odd total takes three columns and an odd number of rows, because c2 then needs the
# centre place.
set total [expr {$c1_units + $c2_units}]
set columns [expr {$total % 2 ? 3 : ($total > 12 ? 4 : 2)}]
set rows [expr {($total + $columns - 1) / $columns}]
if {$total % 2 && $rows % 2 == 0} { incr rows }
set edge [expr {max(101.0, ($columns + 2) * ($unit + 1.8) + 13.0)}]

# cvag, 25 units in columns of nine, nine and seven; only the first top-plate drop is
# the vag star, so the second joins vag alone
row {
    vag:r vag:c vag {vss 1.0}
} {vag vss} {
    group nmos vss {}
    capacitor 28.28 9 {vag vag:r vag:c} vss 2
    capacitor 28.28 7 vag vss
    set x [expr {max($x, $edge - 5.0)}]
    link {vag:r vag:c vss}
}

# 4.1 kohm units folded in two, interdigitated about r1 with dummies. Each x end also
# drops onto its own sense track (x1:s), so x and xs join only at the resistor.
row {
    x1 x1:s {shield 0.3 1.0} {x2 0.3 1.0} x2:s {shield 0.3 1.0} {x3 0.3 1.0} x3:s {shield 0.3 1.0}
    {a 0.3 1.0} vag:r {vss 1.0}
} {a x1 x2 x3} {
    set x 18.0
    foreach ends {
        {vss vss} {{x1 x1:s} vag:r} {{x2 x2:s} vag:r} {{x3 x3:s} vag:r} {a vag:r}
        {{x3 x3:s} vag:r} {{x2 x2:s} vag:r} {{x1 x1:s} vag:r} {vss vss}
    } {
        resistor 2 15.65 [linsert $ends end 2]
    }
    set x [expr {max($x, $edge - 5.0)}]
    link {vag:r vag:c vss}
}

# capacitor array
row {
    {c1 0.3 1.0} {shield 0.3 1.0} {c2 0.3 1.0} vag:c
} {c1 c2} {
    cap_array $unit $columns $rows [list c1 $c1_units c2 $c2_units] vag:c
}
