# cmpr42_1: the 4:2 compressor, COUT = maj(X1, X2, X3) (not a function of
# CIN), S1 = X1^X2^X3 (internal), CARRY = maj(S1, X4, CIN), SUM =
# S1^X4^CIN; sizes and device names as in cells/cmpr42_1.cdl (dev names
# its devices).
#
# Circuit: two 28-transistor mirror adders (cells/fa_1.tcl) in series.
# Stage 1 takes X1 X2 X3 and makes CB1 (COUT = !CB1) and SB1 (S1 = !SB1);
# stage 2 takes S1 X4 CIN and makes CB2 (CARRY = !CB2) and SB2 (SUM =
# !SB2). Why two mirror adders rather than an XOR/mux form, for SKY130:
# an XOR/mux adder passes its signals through transmission gates, and the
# hd cells' only pfet is the hvt one, much weaker per um than the nfet, so
# a pass path of it, two stages deep, needs restoring buffers or wide
# pfets; the mirror adder is fully complementary, every stage
# restores its levels with minimum 0.42 um devices in diffusion shared
# along the cell (28 gate columns, one per device pair), and its speed is
# won by ordering rather than width: in each stage the late input (stage
# 1: X1; stage 2: S1, which comes through stage 1) takes fa_1's CIN place,
# the gate nearest the carry-bar node in the majority stack, with three
# gates only, and the sum stage's series stack is turned round so that
# it is nearest the sum-bar node too
# (SB2 - S1 - CIN - X4 - VGND); stage 2's CIN is nearest CB2 in the other
# carry stack (CB2 - CIN - X4 - VGND).
#
# Columns (gates) in Euler order, left to right: stage 2 then stage 1,
# each in fa_1's order with its inputs in the places a, b, c (fa_1's A, B,
# CIN; c the late input) and the series stack c b a from the sum-bar node:
#   SB2 | X4 CIN S1 | CB2 CIN X4 S1 | X4 CIN S1 CIN X4 || CB2 ||
#   SB1 | X3 X2 X1 | CB1 X2 X3 X1 | X3 X2 X1 X2 X3 || CB1
# Breaks: in each stage, as in fa_1, between Y's second contact and the
# carry inverter (gaps 13 and 27), and at gap 14 between the CARRY
# inverter's output and S1, the output of stage 1's SB1 inverter, which
# stands just right of it.
# Diffusion nodes, gaps and the stages' own routes are fa_1's (see its
# header), per stage: Z and Y joined in met1 on ln and lp, the carry-bar
# on li1 l1, the sum-bar on li1 sb; the inputs on met1: c on la, a on lc,
# b on lb, each poly contact an mcon to its line (a and b's li1 rising to
# it, c's at column 8 falling to it). S1 runs on la from its li1 strip at
# gap 14 over the CARRY inverter into stage 2, one line with stage 2's S1
# gates. The c gate of the series stack (column 4) and of the Y stack
# (column 11) stand li.3 with li.5 over the sum-bar's sb route and the
# carry-bar's l1 route under them, so that their li1 pads reach up and
# down (no side pads) and keep li.3 from the sum-bar and carry-bar strips
# beside them at their cuts' width.
#
# Area: each row's diffusion graph has six nodes of odd degree (each
# stage's Y, the four inverter outputs), so any one-row order needs at
# least two breaks; this one has three, so that no carry-bar or sum-bar
# route crosses an output's li1 strip (34 sites). A two-break order, the
# S1 and CARRY inverters together between the stages, needs met1 hops for
# CB2 and SB1 that cost about what the break saves (15.54 um against
# 15.58 um when both were measured, before the li1 pad change above).
#
# compare: X1->SUM, the issue's arc (X1 through both stages). reference:
# two kit full adders in series, what the cell replaces. cuts: stage 1's
# carry-bar CB1, whose cut LVS and the extracted function check must catch.
return [dict create \
    cell cmpr42_1 \
    function {COUT ((X1&X2)|(X1&X3)|(X2&X3)) SUM (X1^X2^X3^X4^CIN) CARRY (((X1^X2^X3)&X4)|((X1^X2^X3)&CIN)|(X4&CIN))} \
    kit sky130_fd_sc_hd__fa_1 \
    reference {cells {fa_a {sky130_fd_sc_hd__fa_1 {A X1 B X2 CIN X3 COUT COUT SUM S1}} fa_b {sky130_fd_sc_hd__fa_1 {A S1 B X4 CIN CIN COUT CARRY SUM SUM}}}} \
    cuts {CB1} \
    compare {X1 SUM} \
    pins {
        CIN {input locali pc12.l pc12.b pc12.r pc12.t}
        X1 {input locali pc22.l pc22.b pc22.r pc22.t}
        X2 {input locali pc26.l pc26.b pc26.r pc26.t}
        X3 {input locali pc27.l pc27.b pc27.r pc27.t}
        X4 {input locali pc13.l pc13.b pc13.r pc13.t}
        VGND {ground}
        VNB {pwell}
        VPB {nwell}
        VPWR {power}
        CARRY {output locali p14L.l p14L.b p14L.r p14L.t}
        COUT {output locali p28.l p28.b p28.r p28.t}
        SUM {output locali p0.l p0.b p0.r p0.t}
    } \
    internal {W2P1 W2N1 W1P1 W1N1 XP1 XN1 W2P2 W2N2 W1P2 W1N2 XP2 XN2} \
    columns {
        {gate SB2 p {w 1.0 dev M2PO2} n {w 0.65 dev M2NO2}
            pc {x c.x y c1n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate X4 p {w 0.42 dev M2PS7} n {w 0.42 dev M2NS7}
            pc {x c.x y c1n.t+rule(licon.14)+rule(licon.1)/2 li h}}
        {gate CIN p {w 0.42 dev M2PS6} n {w 0.42 dev M2NS6}
            pc {x c.x y {c3p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate S1 p {w 0.42 dev M2PS5} n {w 0.42 dev M2NS5}
            pc {x c.x y sb.y+rule(li.1)/2+rule(li.3)+rule(li.5)+rule(licon.1)/2}}
        {gate CB2 p {w 0.42 dev M2PS1} n {w 0.42 dev M2NS1}
            pc {x c.x y c5n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate CIN p {w 0.42 dev M2PS3} n {w 0.42 dev M2NS3}
            pc {x c.x y {c6p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X4 p {w 0.42 dev M2PS2} n {w 0.42 dev M2NS2}
            pc {x c.x y la.y li h}}
        {gate S1 p {w 0.42 dev M2PS4} n {w 0.42 dev M2NS4}
            pc {x c.x y {c8p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X4 p {w 0.42 dev M2PC2} n {w 0.42 dev M2NC2}
            pc {x c.x y la.y li h}}
        {gate CIN p {w 0.42 dev M2PC1} n {w 0.42 dev M2NC1}
            pc {x c.x y {c10p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate S1 p {w 0.42 dev M2PC3} n {w 0.42 dev M2NC3}
            pc {x c.x y l1.y+rule(li.1)/2+rule(li.3)+rule(li.5)+rule(licon.1)/2}}
        {gate CIN p {w 0.42 dev M2PC5} n {w 0.42 dev M2NC5}
            pc {x c.x y {c12p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X4 p {w 0.42 dev M2PC4} n {w 0.42 dev M2NC4}
            pc {x c.x y la.y li h}}
        {gate CB2 p {w 1.0 dev M2PO1} n {w 0.65 dev M2NO1}
            pc {x c.x y c14n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate SB1 p {w 1.0 dev M1PO2} n {w 0.65 dev M1NO2}
            pc {x c.x y c15n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate X3 p {w 0.42 dev M1PS7} n {w 0.42 dev M1NS7}
            pc {x c.x y c15n.t+rule(licon.14)+rule(licon.1)/2 li h}}
        {gate X2 p {w 0.42 dev M1PS6} n {w 0.42 dev M1NS6}
            pc {x c.x y {c17p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X1 p {w 0.42 dev M1PS5} n {w 0.42 dev M1NS5}
            pc {x c.x y sb.y+rule(li.1)/2+rule(li.3)+rule(li.5)+rule(licon.1)/2}}
        {gate CB1 p {w 0.42 dev M1PS1} n {w 0.42 dev M1NS1}
            pc {x c.x y c19n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate X2 p {w 0.42 dev M1PS3} n {w 0.42 dev M1NS3}
            pc {x c.x y {c20p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X3 p {w 0.42 dev M1PS2} n {w 0.42 dev M1NS2}
            pc {x c.x y la.y li h}}
        {gate X1 p {w 0.42 dev M1PS4} n {w 0.42 dev M1NS4}
            pc {x c.x y {c22p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X3 p {w 0.42 dev M1PC2} n {w 0.42 dev M1NC2}
            pc {x c.x y la.y li h}}
        {gate X2 p {w 0.42 dev M1PC1} n {w 0.42 dev M1NC1}
            pc {x c.x y {c24p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X1 p {w 0.42 dev M1PC3} n {w 0.42 dev M1NC3}
            pc {x c.x y l1.y+rule(li.1)/2+rule(li.3)+rule(li.5)+rule(licon.1)/2}}
        {gate X2 p {w 0.42 dev M1PC5} n {w 0.42 dev M1NC5}
            pc {x c.x y {c26p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate X3 p {w 0.42 dev M1PC4} n {w 0.42 dev M1NC4}
            pc {x c.x y la.y li h}}
        {gate CB1 p {w 1.0 dev M1PO1} n {w 0.65 dev M1NO1}
            pc {x c.x y c28n.t+rule(licon.14)+rule(licon.1)/2}}
    } \
    gaps {
        {p SUM n SUM}
        {p VPWR n VGND cuts {p 1 n 1}}
        {p W2P2 n W2N2}
        {p W1P2 n W1N2}
        {p SB2 n SB2}
        {p ZP2 n ZN2}
        {p VPWR n VGND}
        {p ZP2 n ZN2}
        {p VPWR n VGND}
        {p XP2 n XN2}
        {p CB2 n CB2}
        {p YP2 n YN2}
        {p VPWR n VGND}
        {p {YP2 | VPWR} n {YN2 | VGND} cuts {n 1}}
        {p {CARRY | S1} n {CARRY | S1}}
        {p VPWR n VGND cuts {p 1 n 1}}
        {p W2P1 n W2N1}
        {p W1P1 n W1N1}
        {p SB1 n SB1}
        {p ZP1 n ZN1}
        {p VPWR n VGND}
        {p ZP1 n ZN1}
        {p VPWR n VGND}
        {p XP1 n XN1}
        {p CB1 n CB1}
        {p YP1 n YN1}
        {p VPWR n VGND}
        {p {YP1 | VPWR} n {YN1 | VGND} cuts {n 1}}
        {p COUT n COUT}
    } \
    points {
        ln {x cell.l y gnd.t+rule(met1.2)+rule(met1.4)+rule(mcon.1)/2}
        lp {x cell.l y pwr.b-rule(met1.2)-rule(met1.4)-rule(mcon.1)/2}
        l1 {x cell.l y ln.y+rule(mcon.1)/2+rule(li.3)+rule(li.1)/2}
        la {x cell.l y l1.y+rule(li.1)/2+rule(li.3)+rule(licon.1)/2}
        lc {x cell.l y la.y+rule(licon.1)/2+rule(li.3)+rule(mcon.1)/2}
        lb {x cell.l y lc.y+rule(mcon.1)/2+rule(met1.4)+rule(met1.2)+rule(met1.1)/2}
        sb {x cell.l y n1.t+rule(li.5)+rule(li.3)+rule(li.1)/2}
    } \
    li1 {
        {SUM - {n0.x n0.y  p0.x p0.y}}
        {SB2 - {n4.x n4.y  p4.x p4.y}}
        {SB2 - {n4.x sb.y  pc1.x sb.y  pc1.x pc1.y}}
        {CB2 - {n10.x n10.y  p10.x p10.y}}
        {CB2 - {pc5.x pc5.y  pc5.x l1.y}}
        {CB2 - {pc14.x pc14.y  pc14.x l1.y}}
        {CB2 - {pc5.x l1.y  pc14.x l1.y}}
        {CARRY - {n14L.x n14L.y  p14L.x p14L.y}}
        {X4 - {pc2.x pc2.y  pc2.x lc.y}}
        {X4 - {pc7.x pc7.y  pc7.x lc.y}}
        {X4 - {pc9.x pc9.y  pc9.x lc.y}}
        {X4 - {pc13.x pc13.y  pc13.x lc.y}}
        {CIN - {pc3.x pc3.y  pc3.x lb.y}}
        {CIN - {pc6.x pc6.y  pc6.x lb.y}}
        {CIN - {pc10.x pc10.y  pc10.x lb.y}}
        {CIN - {pc12.x pc12.y  pc12.x lb.y}}
        {S1 - {pc8.x pc8.y  pc8.x la.y}}
        {ZN2 - {n5.x n5.y  n5.x ln.y}}
        {ZN2 - {n7.x n7.y  n7.x ln.y}}
        {YN2 - {n11.x n11.y  n11.x ln.y}}
        {YN2 - {n13L.x n13L.y  n13L.x ln.y}}
        {ZP2 - {p5.x p5.y  p5.x lp.y}}
        {ZP2 - {p7.x p7.y  p7.x lp.y}}
        {YP2 - {p11.x p11.y  p11.x lp.y}}
        {YP2 - {p13L.x p13L.y  p13L.x lp.y}}
        {S1 - {n14R.x n14R.y  p14R.x p14R.y}}
        {SB1 - {n18.x n18.y  p18.x p18.y}}
        {SB1 - {n18.x sb.y  pc15.x sb.y  pc15.x pc15.y}}
        {CB1 - {n24.x n24.y  p24.x p24.y}}
        {CB1 - {pc19.x pc19.y  pc19.x l1.y}}
        {CB1 - {pc28.x pc28.y  pc28.x l1.y}}
        {CB1 - {pc19.x l1.y  pc28.x l1.y}}
        {COUT - {n28.x n28.y  p28.x p28.y}}
        {X3 - {pc16.x pc16.y  pc16.x lc.y}}
        {X3 - {pc21.x pc21.y  pc21.x lc.y}}
        {X3 - {pc23.x pc23.y  pc23.x lc.y}}
        {X3 - {pc27.x pc27.y  pc27.x lc.y}}
        {X2 - {pc17.x pc17.y  pc17.x lb.y}}
        {X2 - {pc20.x pc20.y  pc20.x lb.y}}
        {X2 - {pc24.x pc24.y  pc24.x lb.y}}
        {X2 - {pc26.x pc26.y  pc26.x lb.y}}
        {X1 - {pc22.x pc22.y  pc22.x la.y}}
        {ZN1 - {n19.x n19.y  n19.x ln.y}}
        {ZN1 - {n21.x n21.y  n21.x ln.y}}
        {YN1 - {n25.x n25.y  n25.x ln.y}}
        {YN1 - {n27L.x n27L.y  n27L.x ln.y}}
        {ZP1 - {p19.x p19.y  p19.x lp.y}}
        {ZP1 - {p21.x p21.y  p21.x lp.y}}
        {YP1 - {p25.x p25.y  p25.x lp.y}}
        {YP1 - {p27L.x p27L.y  p27L.x lp.y}}
    } \
    met1 {
        {ZN2 - {n5.x ln.y  n7.x ln.y}}
        {YN2 - {n11.x ln.y  n13L.x ln.y}}
        {ZP2 - {p5.x lp.y  p7.x lp.y}}
        {YP2 - {p11.x lp.y  p13L.x lp.y}}
        {S1 - {pc4.x la.y  n14R.x la.y}}
        {X4 - {pc2.x lc.y  pc13.x lc.y}}
        {CIN - {pc3.x lb.y  pc12.x lb.y}}
        {ZN1 - {n19.x ln.y  n21.x ln.y}}
        {YN1 - {n25.x ln.y  n27L.x ln.y}}
        {ZP1 - {p19.x lp.y  p21.x lp.y}}
        {YP1 - {p25.x lp.y  p27L.x lp.y}}
        {X1 - {pc18.x la.y  pc25.x la.y}}
        {X3 - {pc16.x lc.y  pc27.x lc.y}}
        {X2 - {pc17.x lb.y  pc26.x lb.y}}
    } \
    mcon {
        {ZN2 n5.x ln.y h} {ZN2 n7.x ln.y h}
        {YN2 n11.x ln.y h} {YN2 n13L.x ln.y h}
        {ZP2 p5.x lp.y h} {ZP2 p7.x lp.y h}
        {YP2 p11.x lp.y h} {YP2 p13L.x lp.y h}
        {S1 pc4.x la.y h} {S1 pc8.x la.y h} {S1 pc11.x la.y h} {S1 n14R.x la.y h}
        {X4 pc2.x lc.y h} {X4 pc7.x lc.y h} {X4 pc9.x lc.y h} {X4 pc13.x lc.y h}
        {CIN pc3.x lb.y h} {CIN pc6.x lb.y h} {CIN pc10.x lb.y h} {CIN pc12.x lb.y h}
        {ZN1 n19.x ln.y h} {ZN1 n21.x ln.y h}
        {YN1 n25.x ln.y h} {YN1 n27L.x ln.y h}
        {ZP1 p19.x lp.y h} {ZP1 p21.x lp.y h}
        {YP1 p25.x lp.y h} {YP1 p27L.x lp.y h}
        {X1 pc18.x la.y h} {X1 pc22.x la.y h} {X1 pc25.x la.y h}
        {X3 pc16.x lc.y h} {X3 pc21.x lc.y h} {X3 pc23.x lc.y h} {X3 pc27.x lc.y h}
        {X2 pc17.x lb.y h} {X2 pc20.x lb.y h} {X2 pc24.x lb.y h} {X2 pc26.x lb.y h}
    } \
]
