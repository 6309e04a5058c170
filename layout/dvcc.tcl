begin dvcc

# A finger row reads: device, finger w, l, drain, gate, source. A netlist device is
# drawn as its fingers, which LVS merges back. The row runs from the bias on the left
# to the x-loop stages on the right, next to the x and xs ports, so that the fold,
# tail, gate and output nodes keep short tracks.

# bias resistors
resistor 1 23.95 {b0_deg vss 2}
resistor 1 23.95 {b1_deg vss 4}
resistor 1 23.95 {b5_deg vss 4}
resistor 1 23.95 {b8_deg vss 4}
resistor 1 20 {vcn vcf 4}
resistor 1 22.5 {fold_level vss 8}
resistor 1 24 {vcpf vcp 8}
resistor 1 25.5 {top_level vdd 6}
resistor 1 9.54 {xnr_deg vss 2}
resistor 1 9.54 {xpr_deg vdd 2}

# nmos bias
group nmos vss {
    dummy 2 1 - - -
    mb0 2 1 ib ib b0_deg
    mb1 2 1 vbp ib b1_deg
    mb5 2 1 vcp ib b5_deg
    mb8 2 1 vfp ib b8_deg
    mb0 2 1 ib ib b0_deg
    dummy 2 1 - - -
    mb4 2.7 0.5 vcf vcf fold_level
    mfnr 1 0.5 vfn vfn stack_n
    mfnr 1 0.5 vfn vfn stack_n
    mxnr 2.4 0.5 stack_n stack_n xnr_deg
    mxnr 2.4 0.5 stack_n stack_n xnr_deg
}

# pmos bias
group pmos vdd {
    mb2 2 1 vbp vbp vdd
    mb3 2 1 vcn vbp vdd
    mb7 2 1 vfn vbp vdd
    mb6 2 0.5 vcpf vcpf top_level
    mb6 2 0.5 vcpf vcpf top_level
    mfpr 2 0.5 vfp vfp stack_p
    mfpr 2 0.5 vfp vfp stack_p
    mxpr 4 0.4 stack_p stack_p xpr_deg
    mxpr 4 0.4 stack_p stack_p xpr_deg
}

# z- mirrors, common centroid
resistor 4 22.84 {qnd_deg vss}
resistor 4 22.84 {qno_deg vss}
group nmos vss {
    dummy 6 1 - - -
    mqnd 6 1 qn_d sink_d qnd_deg
    mqno 6 1 qn_o sink_d qno_deg
    mqno 6 1 qn_o sink_d qno_deg
    mqnd 6 1 qn_d sink_d qnd_deg
    mqnd 6 1 qn_d sink_d qnd_deg
    mqno 6 1 qn_o sink_d qno_deg
    mqno 6 1 qn_o sink_d qno_deg
    mqnd 6 1 qn_d sink_d qnd_deg
    dummy 6 1 - - -
    dummy 6 0.5 - - -
    mqndc 6 0.5 sink_d vcn qn_d
    mqnoc 6 0.5 zn vcn qn_o
    mqnoc 6 0.5 zn vcn qn_o
    mqndc 6 0.5 sink_d vcn qn_d
    mqndc 6 0.5 sink_d vcn qn_d
    mqnoc 6 0.5 zn vcn qn_o
    mqnoc 6 0.5 zn vcn qn_o
    mqndc 6 0.5 sink_d vcn qn_d
    dummy 6 0.5 - - -
}
group pmos vdd {
    dummy 8 1 - - -
    mqpd 8 1 qp_d source_d qpd_deg
    mqpo 8 1 qp_o source_d qpo_deg
    mqpo 8 1 qp_o source_d qpo_deg
    mqpd 8 1 qp_d source_d qpd_deg
    mqpd 8 1 qp_d source_d qpd_deg
    mqpo 8 1 qp_o source_d qpo_deg
    mqpo 8 1 qp_o source_d qpo_deg
    mqpd 8 1 qp_d source_d qpd_deg
    dummy 8 1 - - -
    dummy 8 0.5 - - -
    mqpdc 8 0.5 source_d vcp qp_d
    mqpoc 8 0.5 zn vcp qp_o
    mqpoc 8 0.5 zn vcp qp_o
    mqpdc 8 0.5 source_d vcp qp_d
    mqpdc 8 0.5 source_d vcp qp_d
    mqpoc 8 0.5 zn vcp qp_o
    mqpoc 8 0.5 zn vcp qp_o
    mqpdc 8 0.5 source_d vcp qp_d
    dummy 8 0.5 - - -
}

resistor 4 22.84 {qpd_deg vdd}
resistor 4 22.84 {qpo_deg vdd}

# ref/y2 pair with its tail and legs
group pmos vdd {
    mt2 8 1 tail2 vbp vdd
    mt2 8 1 tail2 vbp vdd
    mt2 8 1 tail2 vbp vdd
}
resistor 8 9.58 {s2a tail2}
resistor 8 9.58 {s2b tail2}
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

# folding sinks, common centroid
resistor 4 21.2 {sp_deg vss}
group nmos vss {
    dummy 9 1 - - -
    msp 9 1 fold_p ib sp_deg
    msn 9 1 fold_n ib sn_deg
    msn 9 1 fold_n ib sn_deg
    msp 9 1 fold_p ib sp_deg
    msp 9 1 fold_p ib sp_deg
    msn 9 1 fold_n ib sn_deg
    msn 9 1 fold_n ib sn_deg
    msp 9 1 fold_p ib sp_deg
    dummy 9 1 - - -
}
resistor 4 21.2 {sn_deg vss}

# y1/xs pair with its legs and tail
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
resistor 8 9.58 {s1a tail1}
resistor 8 9.58 {s1b tail1}
group pmos vdd {
    mt1 8 1 tail1 vbp vdd
    mt1 8 1 tail1 vbp vdd
    mt1 8 1 tail1 vbp vdd
}

# folding cascodes, the class-ab nmos and the gp clamp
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
    mfn 2 0.5 gp vfn gn
    mfn 2 0.5 gp vfn gn
    mfn 2 0.5 gp vfn gn
    mkp 2 0.5 vdd vcpf gp
}

# gn clamp, the class-ab pmos and the folding mirror with its cascodes
group pmos vdd {
    mkn 2 0.5 vss vcf gn
    mfp 4 0.5 gn vfp gp
    mfp 4 0.5 gn vfp gp
    mfp 4 0.5 gn vfp gp
    dummy 6 0.5 - - -
    mtpc 6 0.5 mirror vcpf top_p
    mtnc 6 0.5 gp vcpf top_n
    mtnc 6 0.5 gp vcpf top_n
    mtpc 6 0.5 mirror vcpf top_p
    mtpc 6 0.5 mirror vcpf top_p
    mtnc 6 0.5 gp vcpf top_n
    mtnc 6 0.5 gp vcpf top_n
    mtpc 6 0.5 mirror vcpf top_p
    mtp 6 0.5 top_p mirror tp_deg
    mtn 6 0.5 top_n mirror tn_deg
    mtn 6 0.5 top_n mirror tn_deg
    mtp 6 0.5 top_p mirror tp_deg
    mtp 6 0.5 top_p mirror tp_deg
    mtn 6 0.5 top_n mirror tn_deg
    mtn 6 0.5 top_n mirror tn_deg
    mtp 6 0.5 top_p mirror tp_deg
    dummy 6 0.5 - - -
}

resistor 2 32 {tp_deg vdd}
resistor 2 32 {tn_deg vdd}
capacitor 14 1 tp_deg vdd
capacitor 14 1 tn_deg vdd

# compensation
resistor 1 24 {gn gn_comp}
capacitor 11 1 gn_comp vss
resistor 1 24 {gp gp_comp}
capacitor 11 1 vdd gp_comp

# x and z units, common centroid with the x units innermost; the cascodes of both rows
# meet in the middle, which keeps x, zp1 and zp2 short
proc output_row {type w l drains} {
    set gate [expr {$type eq "n" ? "gn" : "gp"}]
    set bias [expr {$type eq "n" ? "vcn" : "vcp"}]
    set devices [list dummy $w $l - - -]
    set cascodes [list dummy $w $l - - -]
    foreach unit {z3 z2 z1 x1 x2 x2 x1 z1 z2 z3} {
        set node [expr {[string match x* $unit] ? "x$type[string index $unit 1]" : "$unit$type"}]
        lappend devices m$node $w $l ${node}_s $gate ${node}_deg
        lappend cascodes m${node}c $w $l [dict get $drains $unit] $bias ${node}_s
    }
    set row [expr {$type eq "n" ? [concat $devices $cascodes] : [concat $cascodes $devices]}]
    return [concat $row [list dummy $w $l - - -]]
}

foreach output {xn1 xn2 z1n z2n z3n} {
    resistor 4 30.55 [list ${output}_deg vss]
}
group nmos vss [output_row n 6 0.5 {x1 x x2 x z1 zp1 z2 zp2 z3 source_d}]
group pmos vdd [output_row p 10 0.4 {x1 x x2 x z1 zp1 z2 zp2 z3 sink_d}]
foreach output {xp1 xp2 z1p z2p z3p} {
    resistor 4 30.55 [list ${output}_deg vdd]
}

# loop nodes first, spaced off their neighbours. The port and z- mirror lines run
# side by side for hundreds of um, and vss shields part them.
channel {
    {gn 0.3 0.8} {gp 0.3 0.8} {fold_p 0.3 0.8} {fold_n 0.3 0.8} {mirror 0.3 0.8}
    {x 0.3 0.8} {xs 0.3 0.8} {tail1 0.3 0.8} {tail2 0.3 0.8} s1a s1b s2a s2b
    top_p top_n tp_deg tn_deg gn_comp gp_comp
    xn1_s xn2_s z1n_s z2n_s z3n_s xp1_s xp2_s z1p_s z2p_s z3p_s
    xn1_deg xn2_deg z1n_deg z2n_deg z3n_deg xp1_deg xp2_deg z1p_deg z2p_deg z3p_deg
    sp_deg sn_deg qn_d qn_o qp_d qp_o qnd_deg qno_deg qpd_deg qpo_deg
    b0_deg b1_deg b5_deg b8_deg fold_level top_level stack_n stack_p xnr_deg xpr_deg
    vfn vfp vcf vcpf vcn vcp vbp ib
    {shield 0.3 1.0} {zp1 0.3 1.0} {shield 0.3 1.0} {zp2 0.3 1.0} {shield 0.3 1.0} {sink_d 0.3 1.0}
    {shield 0.3 1.0} {source_d 0.3 1.0} {shield 0.3 1.0} {zn 0.3 1.0} {shield 0.3 1.0} {y1 0.3 1.0}
    {shield 0.3 1.0} {y2 0.3 1.0} {shield 0.3 1.0} {ref 0.3 1.0}
    {vdd 1.0 0.6} {vss 1.0 0.6}
} {y1 y2 ref x xs zp1 zp2 zn ib vdd vss}
