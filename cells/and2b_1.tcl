# and2b_1: X = !A_N & B, drawn as inverter, NAND2, inverter (8 devices),
# sizes as in cells/and2b_1.cdl (dev names its devices).
#
# Columns (gates) in Euler order: A_N | A | B | Y. The pull-up row runs
# unbroken, A | A_N | VPWR | A | Y | B | VPWR | Y | X; the pull-down row
# breaks once, after the input inverter, VGND | A_N | A || Y | A | N1 | B |
# VGND | Y | X. Gap k lies right of column k (gap 0 at the left end); N1 is
# internal (no contact). In a width step the contact column stands beside
# the wider device, its cuts over that device's channel, or for `narrow`
# sides over the common band only, and with at most `cuts` cuts against its
# rail (gap 3: clear of the Y pc below, and of the npc that Magic bridges
# between the B and Y pcs, licon.4). Columns A and B jog: over the pull-downs they stand
# right of where they stand over the pull-ups, so the break on the
# pull-down row costs no length on the pull-up row.
#
# The compactor (nemat::compact) places everything along the columns from
# the rule table; x entries are only hints of order (which side of what).
# v coordinates are rule expressions over the template's anchors:
# c<k> (column k; c<k>n / c<k>p its pull-down / pull-up part, j<k> its jog),
# p<k> / n<k>
# (contacts of gap k; n<k>L / n<k>R either side of a break), pc<k> (poly
# contact of column k), cell, and the points below; fields .x .y .l .r .b
# .t. In a column's pc and jog, "c." means that column.
# Routes are {net width points}; width "-" is the layer's minimum, else a
# rule expression; {net rect x1 y1 x2 y2} is a rectangle.
# function: each output's Liberty expression; kit: the nearest
# sky130_fd_sc_hd cell, which the reports compare against.
#
# Middle of the cell, from the bottom: the A_N pc low at the left (its pin
# reaches a track at the left edge); A jogs just over the pull-downs and B
# one poly.2 over A's jog, so A's pull-down part may stand under B's
# pull-up part;
# the A route and its pc one li.3 over the A_N pad; the Y route from the
# gap-1/gap-2 contacts to the Y pc, as low as the wide Y pull-down allows;
# the B pc one li.3 over it.
return [dict create \
    cell and2b_1 \
    function {X (!A_N&B)} \
    kit sky130_fd_sc_hd__and2b_1 \
    pins {
        A_N {input locali pc1.l pc1.b pc1.r pc1.t}
        B {input locali pc3.l pc3.b pc3.r pc3.t}
        VGND {ground}
        VNB {pwell}
        VPB {nwell}
        VPWR {power}
        X {output locali p4.l p4.b p4.r p4.t}
    } \
    internal {N1} \
    columns {
        {gate A_N p {w 0.42 dev MP1} n {w 0.42 dev MN1}
            pc {x c.l y c1n.t+rule(licon.14)+rule(licon.1)/2 li h}}
        {gate A p {w 0.42 dev MP2} n {w 0.42 dev MN2}
            jog c2n.t+rule(poly.8)+rule(poly.1a)/2
            pc {x c.x y c1n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate B p {w 0.42 dev MP3} n {w 0.42 dev MN3}
            jog j2.t+rule(poly.2)+rule(poly.1a)/2
            pc {x c.x y max(pc4.t+rule(li.5)+rule(li.3)+rule(li.5),j3.t+rule(poly.2)+rule(licon.8a))+rule(licon.1)/2}}
        {gate Y p {w 1.0 dev MP4} n {w 0.65 dev MN4}
            pc {x c.x y c4n.t+rule(licon.14)+rule(licon.1)/2}}
    } \
    gaps {
        {p A n VGND}
        {p VPWR n {A | Y}}
        {p Y n N1}
        {p VPWR n VGND narrow n cuts {p 2}}
        {p X n X}
    } \
    points {
        xv {x n4.r y n4.y}
        ah {x p0.x y p1.b-rule(li.5)-rule(li.3)-rule(li.1)/2}
        yq {x n1R.x y n1R.t+rule(li.5)-rule(li.1)/2}
    } \
    li1 {
        {A - {p0.x p0.y  p0.x ah.y  n1L.x ah.y  n1L.x n1L.y}}
        {A rect n1L.l pc2.b-rule(li.5) pc2.r pc2.t+rule(li.5)}
        {Y - {p2.x p2.y  p2.x yq.y  n1R.x yq.y}}
        {Y - {p2.x pc4.y  pc4.x pc4.y}}
        {X - {n4.x n4.y  xv.x n4.y  xv.x p4.y  p4.x p4.y}}
    } \
]
