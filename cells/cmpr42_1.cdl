* cmpr42_1: the 4:2 compressor. COUT = maj(X1,X2,X3) (not a function of CIN),
* S1 = X1^X2^X3 (internal), CARRY = maj(S1,X4,CIN), SUM = S1^X4^CIN.
* Hand-written schematic for every template; never derived from layout.
* Widths and lengths in um; pull-ups pfet_01v8_hvt, pull-downs nfet_01v8.
* Two 28-transistor mirror adders (as cells/fa_1.cdl) in series: stage 1
* (devices M1*) on X1 X2 X3, stage 2 (devices M2*) on S1 X4 CIN. In each
* stage the late input (stage 1: X1, stage 2: S1) is the gate nearest the
* carry-bar node in the carry stage's majority stack and nearest the
* sum-bar node in the sum stage's series stack, and it drives three gates
* only (fa_1's CIN place, with the series stack in the reverse order);
* stage 2's CIN is the gate nearest CB2 in the other carry stack and next
* after S1 in the series stack. CB1, CB2 are the carry-bar nodes, SB1, SB2
* the sum-bar nodes. Each pull-up network mirrors its pull-down network.
.SUBCKT cmpr42_1 CIN X1 X2 X3 X4 VGND VNB VPB VPWR CARRY COUT SUM
*.PININFO CIN:I X1:I X2:I X3:I X4:I VGND:I VNB:I VPB:I VPWR:I CARRY:O COUT:O SUM:O
* stage 1 carry: CB1 = !(X3&X2 | X1&(X3|X2)), X1 nearest CB1
M1NC1 CB1 X2 XN1 VNB nfet_01v8 w=0.42 l=0.15
M1NC2 XN1 X3 VGND VNB nfet_01v8 w=0.42 l=0.15
M1NC3 CB1 X1 YN1 VNB nfet_01v8 w=0.42 l=0.15
M1NC4 YN1 X3 VGND VNB nfet_01v8 w=0.42 l=0.15
M1NC5 YN1 X2 VGND VNB nfet_01v8 w=0.42 l=0.15
M1PC1 CB1 X2 XP1 VPB pfet_01v8_hvt w=0.42 l=0.15
M1PC2 XP1 X3 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M1PC3 CB1 X1 YP1 VPB pfet_01v8_hvt w=0.42 l=0.15
M1PC4 YP1 X3 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M1PC5 YP1 X2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* stage 1 sum: SB1 = !(X3&X2&X1 | CB1&(X3|X2|X1)), series SB1 - X1 - X2 - X3 - rail
M1NS1 SB1 CB1 ZN1 VNB nfet_01v8 w=0.42 l=0.15
M1NS2 ZN1 X3 VGND VNB nfet_01v8 w=0.42 l=0.15
M1NS3 ZN1 X2 VGND VNB nfet_01v8 w=0.42 l=0.15
M1NS4 ZN1 X1 VGND VNB nfet_01v8 w=0.42 l=0.15
M1NS5 SB1 X1 W1N1 VNB nfet_01v8 w=0.42 l=0.15
M1NS6 W1N1 X2 W2N1 VNB nfet_01v8 w=0.42 l=0.15
M1NS7 W2N1 X3 VGND VNB nfet_01v8 w=0.42 l=0.15
M1PS1 SB1 CB1 ZP1 VPB pfet_01v8_hvt w=0.42 l=0.15
M1PS2 ZP1 X3 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M1PS3 ZP1 X2 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M1PS4 ZP1 X1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M1PS5 SB1 X1 W1P1 VPB pfet_01v8_hvt w=0.42 l=0.15
M1PS6 W1P1 X2 W2P1 VPB pfet_01v8_hvt w=0.42 l=0.15
M1PS7 W2P1 X3 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* stage 1 inverters: COUT = !CB1, S1 = !SB1
M1NO1 COUT CB1 VGND VNB nfet_01v8 w=0.65 l=0.15
M1PO1 COUT CB1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
M1NO2 S1 SB1 VGND VNB nfet_01v8 w=0.65 l=0.15
M1PO2 S1 SB1 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
* stage 2 carry: CB2 = !(X4&CIN | S1&(X4|CIN)), S1 nearest CB2
M2NC1 CB2 CIN XN2 VNB nfet_01v8 w=0.42 l=0.15
M2NC2 XN2 X4 VGND VNB nfet_01v8 w=0.42 l=0.15
M2NC3 CB2 S1 YN2 VNB nfet_01v8 w=0.42 l=0.15
M2NC4 YN2 X4 VGND VNB nfet_01v8 w=0.42 l=0.15
M2NC5 YN2 CIN VGND VNB nfet_01v8 w=0.42 l=0.15
M2PC1 CB2 CIN XP2 VPB pfet_01v8_hvt w=0.42 l=0.15
M2PC2 XP2 X4 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M2PC3 CB2 S1 YP2 VPB pfet_01v8_hvt w=0.42 l=0.15
M2PC4 YP2 X4 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M2PC5 YP2 CIN VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* stage 2 sum: SB2 = !(X4&CIN&S1 | CB2&(X4|CIN|S1)), series SB2 - S1 - CIN - X4 - rail
M2NS1 SB2 CB2 ZN2 VNB nfet_01v8 w=0.42 l=0.15
M2NS2 ZN2 X4 VGND VNB nfet_01v8 w=0.42 l=0.15
M2NS3 ZN2 CIN VGND VNB nfet_01v8 w=0.42 l=0.15
M2NS4 ZN2 S1 VGND VNB nfet_01v8 w=0.42 l=0.15
M2NS5 SB2 S1 W1N2 VNB nfet_01v8 w=0.42 l=0.15
M2NS6 W1N2 CIN W2N2 VNB nfet_01v8 w=0.42 l=0.15
M2NS7 W2N2 X4 VGND VNB nfet_01v8 w=0.42 l=0.15
M2PS1 SB2 CB2 ZP2 VPB pfet_01v8_hvt w=0.42 l=0.15
M2PS2 ZP2 X4 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M2PS3 ZP2 CIN VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M2PS4 ZP2 S1 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
M2PS5 SB2 S1 W1P2 VPB pfet_01v8_hvt w=0.42 l=0.15
M2PS6 W1P2 CIN W2P2 VPB pfet_01v8_hvt w=0.42 l=0.15
M2PS7 W2P2 X4 VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* stage 2 inverters: CARRY = !CB2, SUM = !SB2
M2NO1 CARRY CB2 VGND VNB nfet_01v8 w=0.65 l=0.15
M2PO1 CARRY CB2 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
M2NO2 SUM SB2 VGND VNB nfet_01v8 w=0.65 l=0.15
M2PO2 SUM SB2 VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS
