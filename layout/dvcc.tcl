begin $conveyor

# A finger row reads: device, finger w, l, drain, gate, source. A netlist device is
# drawn as its fingers, which LVS merges back. Rows are stacked from the output stage
# at the bottom to the input pairs at the top, each over its own channel, with the
# bias on the left and the x-loop nodes on the right, next to the ports.
set terminals {y1 y2 ref x xs zp1 zp2 zn ib it vdd vss}
set edge 227.0

# x and z units, common centroid with the x units innermost; the device and cascode
# halves are groups of their own, so that the gate and drain links sit between them
proc output_half {type half drains} {
    set w [expr {$type eq "n" ? 6 : 10}]
    set l [expr {$type eq "n" ? 0.5 : 0.4}]
    set fingers [list dummy $w $l - - -]
    foreach unit {z3 z2 z1 x1 x2 x2 x1 z1 z2 z3} {
        set node [expr {[string match x* $unit] ? "x$type[string index $unit 1]" : "$unit$type"}]
        if {$half eq "device"} {
            lappend fingers m$node $w $l ${node}_s g$type ${node}_deg
        } else {
            lappend fingers m${node}c $w $l [dict get $drains $unit] vc$type ${node}_s
        }
    }
    return [concat $fingers [list dummy $w $l - - -]]
}
# z- mirror, diode and output devices in a common-centroid row with dummies, then their
# cascodes in the same order; the nmos mirror's diode node is sink_d, the pmos one's source_d
proc z_mirror {type w bias} {
    set diode [expr {$type eq "n" ? "sink_d" : "source_d"}]
    set fingers [list dummy $w 1 - - -]
    foreach side {d o o d d o o d} {
        lappend fingers mq$type$side $w 1 q${type}_$side $diode q$type${side}_deg
    }
    lappend fingers dummy $w 1 - - - dummy $w 0.5 - - -
    foreach side {d o o d d o o d} {
        set drain [expr {$side eq "d" ? $diode : "zn"}]
        lappend fingers mq$type${side}c $w 0.5 $drain $bias q${type}_$side
    }
    return [concat $fingers [list dummy $w 0.5 - - -]]
}

set drains(n) {x1 x x2 x z1 zp1 z2 zp2 z3 source_d}
set drains(p) {x1 x x2 x z1 zp1 z2 zp2 z3 sink_d}

# nmos output stage and the pmos z- mirror
row {
    {x 0.3 0.8} {source_d 0.3 0.8} {gn 0.3 0.8} zp1 zp2 zn
    {vdd 1.0 0.6} {vss 1.0 0.6}
} {x vdd vss} {
    link {vdd vss vcn vcp}
    foreach output {xn1 xn2 z1n z2n z3n} {
        resistor 4 15.28 [list ${output}_deg vss 2]
    }
    resistor 4 11.42 {qpd_deg vdd 2}
    resistor 4 11.42 {qpo_deg vdd 2}
    group pmos vdd [z_mirror p 8 vcp]
    link {zn}
    group nmos vss [output_half n device $drains(n)]
    set x [expr {max($x, 159.4)}]
    link {gn}
    set x [expr {max($x, 194.0)}]
    group nmos vss [output_half n cascode $drains(n)]
    link {x zp1 zp2} 2.0
}

# pmos output stage and the nmos z- mirror
row {
    {x 0.3 0.8} {sink_d 0.3 0.8} {gp 0.3 0.8} {gn 0.3 0.8} zp1 zp2 zn
} {zp1 zp2 zn} {
    link {vdd vss vcn vcp vcf}
    foreach output {xp1 xp2 z1p z2p z3p} {
        resistor 4 15.28 [list ${output}_deg vdd 2]
    }
    resistor 4 11.42 {qnd_deg vss 2}
    resistor 4 11.42 {qno_deg vss 2}
    group nmos vss [z_mirror n 6 vcf]
    set x [expr {max($x, 134.0)}]
    group pmos vdd [output_half p device $drains(p)]
    set x [expr {max($x, 159.4)}]
    link {gn gp} 2.0
    set x [expr {max($x, 195.0)}]
    group pmos vdd [output_half p cascode $drains(p)]
}

# bias resistors, class-ab control and compensation
set bias {vdd vss vcn vcp vcf vcpf fold_level top_level vfn vfp xnr_deg xpr_deg b0_deg b1_deg b5_deg b8_deg b9_deg b10_deg}
row {
    {gn 0.3 0.8} {gp 0.3 0.8}
} {} {
    link $bias
    resistor 1 23.95 {b0_deg vss 2}
    resistor 1 23.95 {b1_deg vss 4}
    resistor 1 23.95 {b5_deg vss 4}
    resistor 1 23.95 {b8_deg vss 4}
    resistor 1 23.95 {b9_deg vss 2}
    resistor 1 23.95 {b10_deg vss 4}
    resistor 1 20 {vcn vcf 4}
    resistor 1 22.5 {fold_level vss 8}
    resistor 1 24 {vcpf vcp 8}
    resistor 1 25.5 {top_level vdd 6}
    resistor 1 9.54 {xnr_deg vss 2}
    resistor 1 9.54 {xpr_deg vdd 2}
    group nmos vss {
        mkp 2 0.5 vdd vcpf gp
        mfn 2 0.5 gp vfn gn
        mfn 2 0.5 gp vfn gn
        mfn 2 0.5 gp vfn gn
    }
    set x [expr {max($x, 159.4)}]
    link {gn gp} 2.0
    group pmos vdd {
        mfp 4 0.5 gn vfp gp
        mfp 4 0.5 gn vfp gp
        mfp 4 0.5 gn vfp gp
        mkn 2 0.5 vss vcf gn
    }
    resistor 1 $zero_segment {gn gn_comp 2}
    resistor 1 $zero_segment {gp gp_comp 2}
    resistor 4 15.9 {sp_deg vss 2}
    resistor 2 15.9 {sq_deg vss 2}
    resistor 2 15.9 {sm_deg vss 2}
    resistor 4 15.9 {sn_deg vss 2}

    # up between the sinks' gate drops, and over the bias resistors to the compensation
    link {sp_deg sq_deg sm_deg sn_deg} 2.38 191.28
    link {gn_comp gp_comp} 2.0 50.0
}

# folding stage: mirror, cascodes and sinks
row {
    {fold_n 0.3 0.8} {fold_p 0.3 0.8} {mirror 0.3 0.8} {gn 0.3 0.8} {gp 0.3 0.8}
} {} {
    link [concat $bias ib it]
    capacitor 14 1 gn_comp vss
    capacitor 14 1 vdd gp_comp
    set x [expr {max($x, 73.0)}]
    capacitor 14 1 tp_deg vdd
    capacitor 14 1 tn_deg vdd
    resistor 2 16 {tp_deg vdd 2}
    resistor 2 16 {tn_deg vdd 2}
    set x [expr {max($x, 122.4)}]
    group pmos vdd {
        dummy 6 0.5 - - -
        mtp 6 0.5 top_p mirror tp_deg
        mtn 6 0.5 top_n mirror tn_deg
        mtn 6 0.5 top_n mirror tn_deg
        mtp 6 0.5 top_p mirror tp_deg
        mtp 6 0.5 top_p mirror tp_deg
        mtn 6 0.5 top_n mirror tn_deg
        mtn 6 0.5 top_n mirror tn_deg
        mtp 6 0.5 top_p mirror tp_deg
        mtpc 6 0.5 mirror vcpf top_p
        mtnc 6 0.5 gp vcpf top_n
        mtnc 6 0.5 gp vcpf top_n
        mtpc 6 0.5 mirror vcpf top_p
        mtpc 6 0.5 mirror vcpf top_p
        mtnc 6 0.5 gp vcpf top_n
        mtnc 6 0.5 gp vcpf top_n
        mtpc 6 0.5 mirror vcpf top_p
        dummy 6 0.5 - - -
    }

    # room for gn and gp coming up from the class-ab row
    set x [expr {max($x, 159.4) + 3.4}]
    group nmos vss {
        dummy 4 0.5 - - -
        mcp 4 0.5 mirror vcf fold_p
        mcn 4 0.5 gn vcf fold_n
        mcn 4 0.5 gn vcf fold_n
        mcp 4 0.5 mirror vcf fold_p
        mcp 4 0.5 mirror vcf fold_p
        mcn 4 0.5 gn vcf fold_n
        mcn 4 0.5 gn vcf fold_n
        mcp 4 0.5 mirror vcf fold_p
        dummy 4 0.5 - - -
    }
    link {fold_n fold_p} 2.0
    group nmos vss {
        dummy 6 1 - - -
        msp 6 1 fold_p it sp_deg
        msn 6 1 fold_n it sn_deg
        msn 6 1 fold_n it sn_deg
        msp 6 1 fold_p it sp_deg
        msq 6 1 fold_p ib sq_deg
        msm 6 1 fold_n ib sm_deg
        msm 6 1 fold_n ib sm_deg
        msq 6 1 fold_p ib sq_deg
        msp 6 1 fold_p it sp_deg
        msn 6 1 fold_n it sn_deg
        msn 6 1 fold_n it sn_deg
        msp 6 1 fold_p it sp_deg
        dummy 6 1 - - -
    }
}

# bias devices, tails, legs and the input pairs, with xs next to the edge
row {
    {fold_n 0.3 0.8} {fold_p 0.3 0.8} {xs 0.3 0.8} {y1 0.3 0.8} {y2 0.3 0.8} {ref 0.3 0.8}
    tail1 tail2 s1a s1b s2a s2b
} {y1 y2 ref xs ib it} {
    set x 17.0
    group nmos vss {
        dummy 2 1 - - -
        mb0 2 1 ib ib b0_deg
        mb1 2 1 vbp ib b1_deg
        mb5 2 1 vcp ib b5_deg
        mb8 2 1 vfp ib b8_deg
        mb0 2 1 ib ib b0_deg
        dummy 2 1 - - -
        mb9 2 1 it it b9_deg
        mb10 2 1 vbt it b10_deg
        mb9 2 1 it it b9_deg
        dummy 2 1 - - -
        mb4 2.7 0.5 vcf vcf fold_level
        mfnr 1 0.5 vfn vfn stack_n
        mfnr 1 0.5 vfn vfn stack_n
        mxnr 2.4 0.5 stack_n stack_n xnr_deg
        mxnr 2.4 0.5 stack_n stack_n xnr_deg
    }
    group pmos vdd {
        mb2 2 1 vbp vbp vdd
        mb3 2 1 vcn vbp vdd
        mb7 2 1 vfn vbp vdd
        mb11 2 1 vbt vbt vdd
        mb6 2 0.5 vcpf vcpf top_level
        mb6 2 0.5 vcpf vcpf top_level
        mfpr 2 0.5 vfp vfp stack_p
        mfpr 2 0.5 vfp vfp stack_p
        mxpr 4 0.4 stack_p stack_p xpr_deg
        mxpr 4 0.4 stack_p stack_p xpr_deg
    }
    set x [expr {max($x, 102.7)}]
    group pmos vdd {
        mt1 8 1 tail1 vbt vdd
        mt2 8 1 tail2 vbt vdd
        mt1 8 1 tail1 vbt vdd
        mt2 8 1 tail2 vbt vdd
        mt2 8 1 tail2 vbt vdd
        mt1 8 1 tail1 vbt vdd
    }
    resistor 8 9.58 {s2a tail2}
    resistor 8 9.58 {s2b tail2}
    resistor 8 9.58 {s1a tail1}
    resistor 8 9.58 {s1b tail1}
    group pmos tail2 {
        dummy 12 0.5 - - -
        mref 12 0.5 fold_n ref s2a
        my2 12 0.5 fold_p y2 s2b
        my2 12 0.5 fold_p y2 s2b
        mref 12 0.5 fold_n ref s2a
        mref 12 0.5 fold_n ref s2a
        my2 12 0.5 fold_p y2 s2b
        my2 12 0.5 fold_p y2 s2b
        mref 12 0.5 fold_n ref s2a
        dummy 12 0.5 - - -
    } {ref y2}

    # room for the fold nodes coming up from the sinks
    set x [expr {max($x, 188.0)}]
    group pmos tail1 {
        dummy 12 0.5 - - -
        my1 12 0.5 fold_n y1 s1a
        mxs 12 0.5 fold_p xs s1b
        mxs 12 0.5 fold_p xs s1b
        my1 12 0.5 fold_n y1 s1a
        my1 12 0.5 fold_n y1 s1a
        mxs 12 0.5 fold_p xs s1b
        mxs 12 0.5 fold_p xs s1b
        my1 12 0.5 fold_n y1 s1a
        dummy 12 0.5 - - -
    } {y1 xs}
}
