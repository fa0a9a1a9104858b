# ha_1: draft
return [dict create \
    cell ha_1 \
    function {COUT (A&B) SUM (A^B)} \
    kit sky130_fd_sc_hd__ha_1 \
    compare {A SUM A COUT} \
    pins {
        A {input locali pc5.l pc5.b pc5.r p4.b-rule(li.5)-rule(li.3)}
        B {input locali pc3.l pc3.b pc3.r pc3.t+rule(li.5)}
        COUT {output locali p7.l p7.b p7.r p7.t}
        SUM {output locali p0.l p0.b p0.r p0.t}
        VGND {ground}
        VNB {pwell}
        VPB {nwell}
        VPWR {power}
    } \
    internal {WP XN} \
    columns {
        {gate SB p {w 1.0 dev MPO2} n {w 0.65 dev MNO2}
            pc {x c.x y c1n.t+rule(licon.14)+rule(licon.1)/2 li h}}
        {gate CB p {w 0.42 dev MPS1} n {w 0.42 dev MNS1}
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
        {p SUM n SUM}
        {p VPWR n VGND cuts {p 1 n 1}}
        {p SB n ZN}
        {p WP n SB}
        {p VPWR n {ZN | CB}}
        {p CB n XN}
        {p VPWR n VGND cuts {p 1 n 1}}
        {p COUT n COUT}
    } \
    points {
        ln {x cell.l y gnd.t+rule(met1.2)+rule(met1.4)+rule(mcon.1)/2}
        lp {x cell.l y pwr.b-rule(met1.2)-rule(met1.4)-rule(mcon.1)/2}
        sb {x cell.l y ln.y+rule(mcon.1)/2+rule(li.3)+rule(li.1)/2}
        cb {x cell.l y sb.y+rule(li.1)+rule(li.3)}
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
        {SB - {n3.x n3.y  n3.x sb.y  pc1.x sb.y  pc1.x pc1.y}}
        {SB - {p2.x p2.y  p2.x lp.y}}
        {CB - {n4R.x n4R.y  n4R.x p5.y  p5.x p5.y}}
        {CB - {n4R.x cb.y  pc2.x cb.y}}
        {CB - {n4R.x cr.y  pc7.x cr.y  pc7.x pc7.y}}
    } \
    met1 {
        {ZN - {n2.x ln.y  n4L.x ln.y}}
        {SB - {p2.x lp.y  pc1.x lp.y  pc1.x pc1.y}}
        {B - {pc3.x hi.y  pc6.x hi.y  pc6.x pc6.y}}
    } \
    mcon {
        {ZN n2.x ln.y h} {ZN n4L.x ln.y h}
        {SB p2.x lp.y h} {SB pc1.x pc1.y v}
        {B pc3.x hi.y h} {B pc6.x pc6.y v}
    } \
]
