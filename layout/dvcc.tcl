begin dvcc

# a finger row reads: device, finger w, l, drain, gate, source; a netlist device is
# drawn as its fingers, and only its total w and l are compared. The x-loop stages
# sit at the right edge in signal order, because every femtofarad on x, xs, the
# tails and the folding nodes costs phase margin.

# passives
resistor 1 28.75 {b0_deg vss 2}
resistor 1 28.75 {b1_deg vss 4}
resistor 1 28.75 {b5_deg vss 4}
resistor 1 28.75 {b8_deg vss 4}
resistor 0.5 25 {vcf vcn}
resistor 1 24 {gn_comp gn}
resistor 1 24 {gp_comp gp}
resistor 2 19.1 {sp_deg vss}
resistor 2 19.1 {sn_deg vss}
capacitor 9 1 gn_comp vss
capacitor 9 1 vdd gp_comp

# nmos bias
group nmos vss {
    dummy 2 1 - - -
    mb0 2 1 ib ib b0_deg
    mb1 2 1 vbp ib b1_deg
    mb5 2 1 vcp ib b5_deg
    mb8 2 1 vfp ib b8_deg
    mb0 2 1 ib ib b0_deg
    dummy 2 1 - - -
    mb4 0.6 2.2 vcn vcn vss
    mfnr 2 0.5 vfn vfn stack_n
    mxnr 1.2 0.5 stack_n stack_n vss
}

# pmos bias
group pmos vdd {
    mb6 1 2.2 vcp vcp vdd
    mfpr 4 0.5 vfp vfp stack_p
    mxpr 2 0.4 stack_p stack_p vdd
    mb2 2 1 vbp vbp vdd
    mb3 2 1 vcf vbp vdd
    mb7 2 1 vfn vbp vdd
}

# z- mirrors, common centroid
group nmos vss {
    dummy 8 2 - - -
    mqnd 8 2 qn_d sink_d vss
    mqno 8 2 qn_o sink_d vss
    mqno 8 2 qn_o sink_d vss
    mqnd 8 2 qn_d sink_d vss
    dummy 8 2 - - -
    dummy 8 0.5 - - -
    mqndc 8 0.5 sink_d vcn qn_d
    mqnoc 8 0.5 zn vcn qn_o
    mqnoc 8 0.5 zn vcn qn_o
    mqndc 8 0.5 sink_d vcn qn_d
    dummy 8 0.5 - - -
}
group pmos vdd {
    dummy 4 1 - - -
    mqpd 4 1 qp_d source_d vdd
    mqpo 4 1 qp_o source_d vdd
    mqpo 4 1 qp_o source_d vdd
    mqpd 4 1 qp_d source_d vdd
    mqpd 4 1 qp_d source_d vdd
    mqpo 4 1 qp_o source_d vdd
    mqpo 4 1 qp_o source_d vdd
    mqpd 4 1 qp_d source_d vdd
    dummy 4 1 - - -
    dummy 4 0.5 - - -
    mqpdc 4 0.5 source_d vcp qp_d
    mqpoc 4 0.5 zn vcp qp_o
    mqpoc 4 0.5 zn vcp qp_o
    mqpdc 4 0.5 source_d vcp qp_d
    mqpdc 4 0.5 source_d vcp qp_d
    mqpoc 4 0.5 zn vcp qp_o
    mqpoc 4 0.5 zn vcp qp_o
    mqpdc 4 0.5 source_d vcp qp_d
    dummy 4 0.5 - - -
}

# folding mirror with its cascodes and degeneration, and the class-ab pmos
resistor 1 20 {tp_deg vdd 2}
resistor 1 20 {tn_deg vdd 2}
group pmos vdd {
    dummy 4 0.5 - - -
    mtp 4 0.5 top_p mirror tp_deg
    mtn 4 0.5 top_n mirror tn_deg
    mtn 4 0.5 top_n mirror tn_deg
    mtp 4 0.5 top_p mirror tp_deg
    mtp 4 0.5 top_p mirror tp_deg
    mtn 4 0.5 top_n mirror tn_deg
    mtn 4 0.5 top_n mirror tn_deg
    mtp 4 0.5 top_p mirror tp_deg
    mtpc 4 0.5 mirror vcp top_p
    mtnc 4 0.5 gp vcp top_n
    mtnc 4 0.5 gp vcp top_n
    mtpc 4 0.5 mirror vcp top_p
    mtpc 4 0.5 mirror vcp top_p
    mtnc 4 0.5 gp vcp top_n
    mtnc 4 0.5 gp vcp top_n
    mtpc 4 0.5 mirror vcp top_p
    mfp 4 0.5 gn vfp gp
    mfp 4 0.5 gn vfp gp
    dummy 4 0.5 - - -
}

# ref/y2 pair with its tail and legs
group pmos vdd {
    mt2 8 1 tail2 vbp vdd
    mt2 8 1 tail2 vbp vdd
}
resistor 2 2.2 {s2a tail2}
resistor 2 2.2 {s2b tail2}
group pmos tail2 {
    dummy 10 0.5 - - -
    mref 10 0.5 fold_n ref s2a
    my2 10 0.5 fold_p y2 s2b
    my2 10 0.5 fold_p y2 s2b
    mref 10 0.5 fold_n ref s2a
    dummy 10 0.5 - - -
}

# folding sinks, common centroid
group nmos vss {
    dummy 12 1 - - -
    msp 12 1 fold_p ib sp_deg
    msn 12 1 fold_n ib sn_deg
    msn 12 1 fold_n ib sn_deg
    msp 12 1 fold_p ib sp_deg
    dummy 12 1 - - -
}

# folding cascodes and the class-ab nmos
group nmos vss {
    mfn 4 0.5 gp vfn gn
    dummy 5 0.5 - - -
    mcp 5 0.5 mirror vcf fold_p
    mcn 5 0.5 gn vcf fold_n
    mcn 5 0.5 gn vcf fold_n
    mcp 5 0.5 mirror vcf fold_p
    dummy 5 0.5 - - -
}

# y1/xs pair with its legs and tail
group pmos tail1 {
    dummy 10 0.5 - - -
    my1 10 0.5 fold_n y1 s1a
    mxs 10 0.5 fold_p xs s1b
    mxs 10 0.5 fold_p xs s1b
    my1 10 0.5 fold_n y1 s1a
    dummy 10 0.5 - - -
}
resistor 2 2.2 {s1a tail1}
resistor 2 2.2 {s1b tail1}
group pmos vdd {
    mt1 8 1 tail1 vbp vdd
    mt1 8 1 tail1 vbp vdd
}

# x and z nmos, then pmos, common centroid with the x fingers innermost
group nmos vss {
    dummy 3 0.5 - - -
    mz3n 3 0.5 z3n_s gn vss
    mz2n 3 0.5 z2n_s gn vss
    mz1n 3 0.5 z1n_s gn vss
    mxn 3 0.5 xn_s gn vss
    mxn 3 0.5 xn_s gn vss
    mz1n 3 0.5 z1n_s gn vss
    mz2n 3 0.5 z2n_s gn vss
    mz3n 3 0.5 z3n_s gn vss
    mz3nc 3 0.5 source_d vcn z3n_s
    mz2nc 3 0.5 zp2 vcn z2n_s
    mz1nc 3 0.5 zp1 vcn z1n_s
    mxnc 3 0.5 x vcn xn_s
    mxnc 3 0.5 x vcn xn_s
    mz1nc 3 0.5 zp1 vcn z1n_s
    mz2nc 3 0.5 zp2 vcn z2n_s
    mz3nc 3 0.5 source_d vcn z3n_s
    dummy 3 0.5 - - -
}
group pmos vdd {
    dummy 5 0.4 - - -
    mz3pc 5 0.4 sink_d vcp z3p_s
    mz2pc 5 0.4 zp2 vcp z2p_s
    mz1pc 5 0.4 zp1 vcp z1p_s
    mxpc 5 0.4 x vcp xp_s
    mxpc 5 0.4 x vcp xp_s
    mz1pc 5 0.4 zp1 vcp z1p_s
    mz2pc 5 0.4 zp2 vcp z2p_s
    mz3pc 5 0.4 sink_d vcp z3p_s
    mz3p 5 0.4 z3p_s gp vdd
    mz2p 5 0.4 z2p_s gp vdd
    mz1p 5 0.4 z1p_s gp vdd
    mxp 5 0.4 xp_s gp vdd
    mxp 5 0.4 xp_s gp vdd
    mz1p 5 0.4 z1p_s gp vdd
    mz2p 5 0.4 z2p_s gp vdd
    mz3p 5 0.4 z3p_s gp vdd
    dummy 5 0.4 - - -
}

# x-loop nodes first; every track is spaced off its neighbours, since the coupling
# between long tracks reaches the loop through the bias nets
channel {
    {x 0.3 1.0} {xs 0.3 1.2} {fold_p 0.3 1.2} {fold_n 0.3 1.2} {s1b 0.3 1.2} {s1a 0.3 1.2}
    {tail1 0.3 1.2} {s2b 0.3 1.2} {s2a 0.3 1.2} {tail2 0.3 1.2} {mirror 0.3 1.2}
    {top_p 0.3 1.2} {top_n 0.3 1.2} {gp 0.3 1.2} {gn 0.3 1.2} {vcn 0.3 1.2} {vcp 0.3 1.2}
    {ib 0.3 1.2} {vbp 0.3 1.2} {vcf 0.3 1.2} {vfn 0.3 1.2} {vfp 0.3 1.2} {y1 0.3 1.2}
    {y2 0.3 1.2} {ref 0.3 1.2} {zp1 0.3 1.2} {zp2 0.3 1.2} {zn 0.3 1.2} {sink_d 0.3 1.2}
    {source_d 0.3 1.2} tp_deg tn_deg stack_n stack_p gn_comp gp_comp xp_s xn_s
    z1p_s z1n_s z2p_s z2n_s z3p_s z3n_s qn_d qn_o qp_d qp_o b0_deg b1_deg b5_deg b8_deg
    sp_deg sn_deg {vdd 1.0 1.2} {vss 1.0 1.2}
} {y1 y2 ref x xs zp1 zp2 zn ib vdd vss}
