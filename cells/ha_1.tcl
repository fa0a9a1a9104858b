# ha_1: the half adder, COUT = A&B, SUM = A^B, in 14 transistors: a NAND2
# makes carry-bar (CB = !(A&B)), an OAI21 makes sum-bar from it (SB =
# !((A|B)&CB) = !(A^B)), and two output inverters as fa_1's (1.0/0.65) give
# COUT = !CB and SUM = !SB; sizes and device names as in cells/ha_1.cdl (dev
# names its devices). Both outputs come from an inverter (the kit's drive, a
# clean SUM edge); XOR from the carry's NAND saves the four devices of an
# inverted-input XOR, and the OAI21's series pair is only two high. The
# OAI21's CB pull-up is 0.6 um, the rest 0.42: with A and B high it alone
# lifts SB when CB falls, and ZN (its pull-down node, which A and B then
# join to SB) with it; at 0.42 A->SUM falling took 1.22x the kit's delay,
# at 0.6 1.07x, for 1-2% on the SUM rise and COUT arcs.
#
# Columns (gates) in Euler order, left to right:
#   SB | CB B A | A B | CB
#   the SUM inverter; the OAI21 (its CB device, then B and A, in parallel
#   over the pull-downs and in series over the pull-ups); the NAND2 (A at
#   its CB end); the COUT inverter.
# Gap k lies right of column k (gap 0 at the left end). Diffusion nodes:
#   pull-up row (no break):   SUM | VPWR | SB | WP | VPWR | CB | VPWR | COUT
#   pull-down row (one break): SUM | VGND | ZN | SB | ZN || CB | XN | VGND | COUT
# With the pull-up row unbroken (its Euler path runs from SUM to COUT), the
# pull-down row has four odd nodes (SUM, COUT, CB and ZN), so it breaks
# once; the break stands where the OAI21's pull-downs end and the NAND2's
# begin, the order with the fewest breaks, both inverters at the ends. WP
# and XN are internal (no contact). ZN appears twice (either side of the
# SB contact) and is joined in met1 on ln, over the ground rail.
#
# Routes: A's two gates (columns 4 and 5) stand either side of the break
# and are joined by the poly of one contact (column 5's pc over column 4:
# its poly reaches both gates across the break, where there is no
# diffusion); B's gates (3 and 6) by met1 on hi, down to column 6's pc. CB
# rises in li1 from its pull-down contact in the break to its pull-up
# contact (right of column 5), and runs left on cb to the OAI21's CB gate
# and right on cr to the COUT inverter's. SB is joined in met1: from its
# pull-up contact on lp, down over the SUM inverter's gate contact (an mcon
# on its pad) and right on sm to an li1 stub of its pull-down contact
# (sm one met1.2 over ln's pads), so that CB's li1 crosses SB under met1
# and the gate contact's li1 pad stands alone. The SUM and COUT strips
# run at the cell's ends (so, co) clear of the inverters' gate contacts;
# their pull-down contacts have one cut, clear of the routes over them.
# The SUM inverter's ground contact (gap 1, a width step) has two cuts, the
# upper one over the wide pull-down alone, so that its licon.5a to the step
# binds as the compactor's edge says (one cut in the common band would be
# enclosed by the narrow diffusion running on, and the slice's critical
# path runs through this edge).
# Gate contacts: the inverters' and column 6's licon.14 over the
# inverters' pull-downs (clear of their wide pull-ups); CB's (cb) one li.3
# over the SB stub; B's (hi) and A's (ha, its pad one li.5 higher) one
# li.3 over cb. Pins: SUM on its pull-down contact (its track clear of
# SB's met1), COUT on its pull-up contact, B on column 3's contact and
# its met1, A on its contact's pad reaching one li.3 under the pull-up
# contacts, so that A's track crossing lies a track above B's met1 line,
# where an mcon's met1 stays met1.2 clear of it.
#
# The compactor (nemat::compact) places everything along the columns from
# the rule table; x entries are only hints of order. v coordinates are rule
# expressions over the template's anchors (see cells/and2b_1.tcl); gnd and
# pwr are the met1 rails. compare: the arcs the datasheet compares with the
# kit cell, input then output (A->SUM, both of its groups, and A->COUT).
# cuts: the carry-bar node, whose cut (scripts/drc_lvs_fault.tcl) LVS and
# the extracted function check must catch.
return [dict create \
    cell ha_1 \
    function {COUT (A&B) SUM (A^B)} \
    kit sky130_fd_sc_hd__ha_1 \
    cuts {CB} \
    compare {A SUM A COUT} \
    pins {
        A {input locali pc5.l pc5.b pc5.r p4.b-rule(li.5)-rule(li.3)}
        B {input locali pc3.l pc3.b pc3.r pc3.t}
        COUT {output locali p7.l p7.b p7.r p7.t}
        SUM {output locali n0.l n0.b n0.r n0.t}
        VGND {ground}
        VNB {pwell}
        VPB {nwell}
        VPWR {power}
    } \
    internal {WP XN} \
    columns {
        {gate SB p {w 1.0 dev MPO2} n {w 0.65 dev MNO2}
            pc {x c.x y c1n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate CB p {w 0.6 dev MPS1} n {w 0.42 dev MNS1}
            pc {x c.x y cb.y li h}}
        {gate B p {w 0.42 dev MPS2} n {w 0.42 dev MNS2}
            pc {x c.x y hi.y li h}}
        {gate A p {w 0.42 dev MPS3} n {w 0.42 dev MNS3}}
        {gate A p {w 0.42 dev MPC1} n {w 0.42 dev MNC1}
            pc {x c4.r y ha.y}}
        {gate B p {w 0.42 dev MPC2} n {w 0.42 dev MNC2}
            pc {x c.x y c7n.t+rule(licon.14)+rule(licon.1)/2 li h}}
        {gate CB p {w 1.0 dev MPO1} n {w 0.65 dev MNO1}
            pc {x c.x y c7n.t+rule(licon.14)+rule(licon.1)/2}}
    } \
    gaps {
        {p SUM n SUM cuts {n 1}}
        {p VPWR n VGND cuts {p 1 n 2}}
        {p SB n ZN}
        {p WP n SB}
        {p VPWR n {ZN | CB}}
        {p CB n XN}
        {p VPWR n VGND cuts {p 1 n 1}}
        {p COUT n COUT cuts {n 1}}
    } \
    points {
        ln {x cell.l y gnd.t+rule(met1.2)+rule(met1.4)+rule(mcon.1)/2}
        lp {x cell.l y pwr.b-rule(met1.2)-rule(met1.4)-rule(mcon.1)/2}
        sm {x cell.l y ln.y+rule(mcon.1)+2*rule(met1.4)+rule(met1.2)}
        cb {x cell.l y sm.y+rule(mcon.1)/2+rule(li.3)+rule(li.1)/2}
        hi {x cell.l y cb.y+rule(li.1)/2+rule(li.3)+rule(licon.1)/2}
        ha {x cell.l y cb.y+rule(li.1)/2+rule(li.3)+rule(li.5)+rule(licon.1)/2}
        cr {x cell.l y n6.t+rule(li.5)+rule(li.3)+rule(li.1)/2}
        so {x cell.l+rule(li.3)/2+rule(li.1)/2 y cell.y}
        co {x cell.r-rule(li.3)/2-rule(li.1)/2 y cell.y}
    } \
    li1 {
        {SUM - {n0.x n0.y  so.x n0.y  so.x p0.y  p0.x p0.y}}
        {COUT - {n7.x n7.y  co.x n7.y  co.x p7.y  p7.x p7.y}}
        {ZN - {n2.x n2.y  n2.x ln.y}}
        {ZN - {n4L.x n4L.y  n4L.x ln.y}}
        {SB - {n3.x n3.y  n3.x sm.y}}
        {SB - {p2.x p2.y  p2.x lp.y}}
        {CB - {n4R.x n4R.y  n4R.x p5.y  p5.x p5.y}}
        {CB - {n4R.x cb.y  pc2.x cb.y}}
        {CB - {n4R.x cr.y  pc7.x cr.y  pc7.x pc7.y}}
    } \
    met1 {
        {ZN - {n2.x ln.y  n4L.x ln.y}}
        {SB rule(mcon.1)+2*rule(met1.4) {p2.x lp.y  pc1.x lp.y  pc1.x sm.y  n3.x sm.y}}
        {B - {pc3.x hi.y  pc6.x hi.y  pc6.x pc6.y}}
    } \
    mcon {
        {ZN n2.x ln.y h} {ZN n4L.x ln.y h}
        {SB p2.x lp.y h} {SB pc1.x pc1.y v} {SB n3.x sm.y h}
        {B pc3.x hi.y h} {B pc6.x pc6.y v}
    } \
]
