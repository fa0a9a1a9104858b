# and2b_1: X = !A_N & B, drawn as inverter, NAND2, inverter (8 devices),
# sizes as in cells/and2b_1.cdl (dev names its devices).
#
# Columns (gates) left to right in Euler order: A_N | B | A | Y. The pull-up
# row runs unbroken, A | A_N | VPWR | B | Y | A | VPWR | Y | X; the pull-down
# row breaks once, between the NAND stack and the output inverter,
# A | A_N | VGND | B | N1 | A | Y || VGND | Y | X. Gap k lies right of column
# k (gap 0 at the left end); N1 is internal (no contact).
#
# Width: 7 sites. The rules alone give 2.775 um for these columns (the break
# needs 0.79 um, the 0.42/0.55 pull-down step in gap 1 needs poly.4 + poly.7),
# over the 2.76 um of 6 sites. Gap 1 gets 0.135 um more so that the A_N poly
# contact, set right of its gate to clear the A strip in gap 0 by li.3, keeps
# poly.2 to the B contact pad.
#
# Coordinates are microns or expressions over rule(<name>) (the rule table)
# and the template's anchors: c<k> (column k), c<k>n / c<k>p (its pull-down /
# pull-up channel), p<k> / n<k> (contacts of gap k; n<k>L / n<k>R either side
# of a break), pc<k> (poly contact of column k), cell, and the points below;
# fields .x .y .l .r .b .t. In a column's pc, "c." means that column.
# Routes are {net width points}; width "-" is the layer's minimum. The A_N
# and B pads reach up by 0.2 um more, for a router's via.
# function: each output's Liberty expression; kit: the nearest
# sky130_fd_sc_hd cell, which the reports compare against.
return [dict create \
    cell and2b_1 \
    function {X (!A_N&B)} \
    kit sky130_fd_sc_hd__and2b_1 \
    sites 7 \
    pins {
        A_N {input locali pc1.l pc1.b pc1.r pc1.t}
        B {input locali pc2.l pc2.b pc2.r pc2.t}
        VGND {ground}
        VNB {pwell}
        VPB {nwell}
        VPWR {power}
        X {output locali p4.l p4.b p4.r p4.t}
    } \
    internal {N1} \
    columns {
        {gate A_N p {w 0.42 dev MP1} n {w 0.42 dev MN1}
            pc {x n0.r+rule(li.3)+rule(licon.1)/2 y c3n.t+rule(licon.14)+rule(licon.1)/2+0.5}}
        {gate B p {w 0.42 dev MP3} n {w 0.55 dev MN3}
            pc {x c.x y c3n.t+rule(licon.14)+rule(licon.1)/2+0.5}}
        {gate A p {w 0.42 dev MP2} n {w 0.55 dev MN2}
            pc {x c.x y c3n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate Y p {w 1.0 dev MP4} n {w 0.65 dev MN4}
            pc {x n3R.x y c4n.t+rule(licon.14)+rule(licon.1)/2 li h}}
    } \
    gaps {
        {p A n A}
        {p VPWR n VGND extra 0.135}
        {p Y n N1}
        {p VPWR n {Y | VGND}}
        {p X n X}
    } \
    points {
        yv {x pc3.r+rule(li.3)+rule(li.1)/2 y 0}
        yj {x 0 y n3L.t+rule(li.5)-rule(li.1)/2}
    } \
    li1 {
        {A - {n0.x n0.y p0.x p0.y}}
        {A - {n0.x pc3.y pc3.x pc3.y}}
        {Y - {p2.x p2.y  yv.x p2.y  yv.x yj.y  n3L.x yj.y}}
        {Y - {yv.x pc4.y pc4.x pc4.y}}
        {X - {n4.x n4.y p4.x p4.y}}
        {A_N - {pc1.x pc1.y pc1.x pc1.t+0.2}}
        {B - {pc2.x pc2.y pc2.x pc2.t+0.2}}
    } \
    met1 {
    } \
]
