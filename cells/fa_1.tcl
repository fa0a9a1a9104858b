# fa_1: the 28-transistor mirror adder, COUT = A&B | CIN&(A|B), SUM =
# A^B^CIN: a carry stage that makes carry-bar (CB), a sum stage that uses it
# (SB, sum-bar) and two output inverters; sizes and device names as in
# cells/fa_1.cdl (dev names its devices). Every pull-up mirrors its
# pull-down, so one Euler order serves both rows.
#
# Columns (gates) in Euler order, left to right:
#   SB | CIN B A | CB B A CIN | A B CIN B A || CB
#   the SUM inverter; the sum stage's series stack (GND - CIN - B - A -
#   SB), its CB gate and parallel group (z - B - GND - A - z - CIN - GND);
#   the carry stage (GND - A - x - B - CB - CIN - y - B - GND - A - y); and,
#   after the one diffusion break, the COUT inverter.
# Gap k lies right of column k (gap 0 at the left end). Diffusion nodes,
# pull-down row (the pull-up row is its mirror, VPWR for VGND):
#   SUM | VGND | W2N | W1N | SB | ZN | VGND | ZN | VGND | XN | CB | YN |
#   VGND | YN || VGND | COUT
# W1, W2 and X are internal (no contact). Z and Y each appear twice in a row
# and are joined in met1 (ZN, YN on the lowest met1 line ln, ZP, YP on the
# highest, lp); SB, CB, SUM and COUT join their two rows with an li1 strip
# at their gap. A, CIN and B run on met1 lines across the middle of the
# cell (la, lc, lb from the bottom), each poly contact an mcon to its line
# (the kit's fa does the same for A and B); CB runs in li1 on l1, from the
# carry stage's strip to the sum stage's CB gate and the COUT inverter; SB
# in li1 on sb, from its strip to the SUM inverter.
#
# Poly contacts alternate low and high along the columns, so that no two
# neighbours' poly pads face each other: A and the carry stage's CIN low
# (li.3 over the CB route, their li1 rising to their line where it is
# higher), B and the parallel group's CIN high (licon.9 + psdm.5a under the
# pull-ups, their li1 to their line). The CIN contact beside the wide SUM
# inverter stands licon.14 over its pull-down (as the inverter's own); the
# sum stage's CB contact licon.14 over its pull-down, its li1 down to l1.
# Met1 lines: ln an mcon's pad met1.2 over the ground rail, lp met1.2 under
# the power rail, la li.3 over l1's route, lc an mcon li.3 over the A
# contacts' li1, lb one met1 pitch (half a pad, met1.2, half a line) over lc.
#
# The compactor (nemat::compact) places everything along the columns from
# the rule table; x entries are only hints of order. v coordinates are rule
# expressions over the template's anchors (see cells/and2b_1.tcl); gnd and
# pwr are the met1 rails. compare: the arcs the datasheet compares with the
# kit cell, input then output (A->SUM, both of its groups, and CIN->COUT).
# cuts: the inner carry-bar node, whose cut (scripts/drc_lvs_fault.tcl)
# LVS and the extracted function check must catch.
return [dict create \
    cell fa_1 \
    function {COUT ((A&B)|(A&CIN)|(B&CIN)) SUM (A^B^CIN)} \
    kit sky130_fd_sc_hd__fa_1 \
    cuts {CB} \
    compare {A SUM CIN COUT} \
    pins {
        A {input locali pc13.l pc13.b pc13.r pc13.t}
        B {input locali pc12.l pc12.b pc12.r pc12.t}
        CIN {input locali pc8.l pc8.b pc8.r pc8.t}
        COUT {output locali p14.l p14.b p14.r p14.t}
        SUM {output locali p0.l p0.b p0.r p0.t}
        VGND {ground}
        VNB {pwell}
        VPB {nwell}
        VPWR {power}
    } \
    internal {W2P W2N W1P W1N XP XN} \
    columns {
        {gate SB p {w 1.0 dev MPO2} n {w 0.65 dev MNO2}
            pc {x c.x y c1n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate CIN p {w 0.42 dev MPS7} n {w 0.42 dev MNS7}
            pc {x c.x y c1n.t+rule(licon.14)+rule(licon.1)/2 li h}}
        {gate B p {w 0.42 dev MPS6} n {w 0.42 dev MNS6}
            pc {x c.x y {c3p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate A p {w 0.42 dev MPS5} n {w 0.42 dev MNS5}
            pc {x c.x y la.y li h}}
        {gate CB p {w 0.42 dev MPS1} n {w 0.42 dev MNS1}
            pc {x c.x y c5n.t+rule(licon.14)+rule(licon.1)/2}}
        {gate B p {w 0.42 dev MPS3} n {w 0.42 dev MNS3}
            pc {x c.x y {c6p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate A p {w 0.42 dev MPS2} n {w 0.42 dev MNS2}
            pc {x c.x y la.y li h}}
        {gate CIN p {w 0.42 dev MPS4} n {w 0.42 dev MNS4}
            pc {x c.x y {c8p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate A p {w 0.42 dev MPC2} n {w 0.42 dev MNC2}
            pc {x c.x y la.y li h}}
        {gate B p {w 0.42 dev MPC1} n {w 0.42 dev MNC1}
            pc {x c.x y {c10p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate CIN p {w 0.42 dev MPC3} n {w 0.42 dev MNC3}
            pc {x c.x y la.y li h}}
        {gate B p {w 0.42 dev MPC5} n {w 0.42 dev MNC5}
            pc {x c.x y {c12p.b-rule(licon.9 + psdm.5a)-rule(licon.1)/2}}}
        {gate A p {w 0.42 dev MPC4} n {w 0.42 dev MNC4}
            pc {x c.x y la.y li h}}
        {gate CB p {w 1.0 dev MPO1} n {w 0.65 dev MNO1}
            pc {x c.x y c14n.t+rule(licon.14)+rule(licon.1)/2}}
    } \
    gaps {
        {p SUM n SUM}
        {p VPWR n VGND cuts {p 1 n 1}}
        {p W2P n W2N}
        {p W1P n W1N}
        {p SB n SB}
        {p ZP n ZN}
        {p VPWR n VGND}
        {p ZP n ZN}
        {p VPWR n VGND}
        {p XP n XN}
        {p CB n CB}
        {p YP n YN}
        {p VPWR n VGND}
        {p {YP | VPWR} n {YN | VGND} cuts {n 1}}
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
        {COUT - {n14.x n14.y  p14.x p14.y}}
        {SB - {n4.x n4.y  p4.x p4.y}}
        {SB - {n4.x sb.y  pc1.x sb.y  pc1.x pc1.y}}
        {CB - {n10.x n10.y  p10.x p10.y}}
        {CB - {pc5.x pc5.y  pc5.x l1.y}}
        {CB - {pc14.x pc14.y  pc14.x l1.y}}
        {CB - {pc5.x l1.y  pc14.x l1.y}}
        {CIN - {pc2.x pc2.y  pc2.x lc.y}}
        {CIN - {pc8.x pc8.y  pc8.x lc.y}}
        {CIN - {pc11.x pc11.y  pc11.x lc.y}}
        {B - {pc3.x pc3.y  pc3.x lb.y}}
        {B - {pc6.x pc6.y  pc6.x lb.y}}
        {B - {pc10.x pc10.y  pc10.x lb.y}}
        {B - {pc12.x pc12.y  pc12.x lb.y}}
        {ZN - {n5.x n5.y  n5.x ln.y}}
        {ZN - {n7.x n7.y  n7.x ln.y}}
        {YN - {n11.x n11.y  n11.x ln.y}}
        {YN - {n13L.x n13L.y  n13L.x ln.y}}
        {ZP - {p5.x p5.y  p5.x lp.y}}
        {ZP - {p7.x p7.y  p7.x lp.y}}
        {YP - {p11.x p11.y  p11.x lp.y}}
        {YP - {p13L.x p13L.y  p13L.x lp.y}}
    } \
    met1 {
        {ZN - {n5.x ln.y  n7.x ln.y}}
        {YN - {n11.x ln.y  n13L.x ln.y}}
        {ZP - {p5.x lp.y  p7.x lp.y}}
        {YP - {p11.x lp.y  p13L.x lp.y}}
        {A - {pc4.x la.y  pc13.x la.y}}
        {CIN - {pc2.x lc.y  pc11.x lc.y}}
        {B - {pc3.x lb.y  pc12.x lb.y}}
    } \
    mcon {
        {ZN n5.x ln.y h} {ZN n7.x ln.y h} {YN n11.x ln.y h} {YN n13L.x ln.y h}
        {ZP p5.x lp.y h} {ZP p7.x lp.y h} {YP p11.x lp.y h} {YP p13L.x lp.y h}
        {A pc4.x la.y h} {A pc7.x la.y h} {A pc9.x la.y h} {A pc13.x la.y h}
        {CIN pc2.x lc.y h} {CIN pc8.x lc.y h} {CIN pc11.x lc.y h}
        {B pc3.x lb.y h} {B pc6.x lb.y h} {B pc10.x lb.y h} {B pc12.x lb.y h}
    } \
]
