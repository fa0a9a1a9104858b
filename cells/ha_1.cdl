* ha_1: the half adder. COUT = A&B, SUM = A^B.
* Hand-written schematic for every template; never derived from layout.
* Widths and lengths in um; pull-ups pfet_01v8_hvt, pull-downs nfet_01v8.
* CB is carry-bar (the NAND2's output, which the OAI21 and the COUT inverter
* take); SB is sum-bar, SB = !((A|B)&CB) = !(A^B) (an OAI21).
.SUBCKT ha_1 A B VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* NAND2: CB = !(A&B), A at the CB end of the series stack
MNC1 CB A XN VNB nfet_01v8 w=0.42 l=0.15
MNC2 XN B VGND VNB nfet_01v8 w=0.42 l=0.15
MPC1 CB A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPC2 CB B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* OAI21: SB = !((A|B)&CB); pull-down A, B in parallel from SB to ZN, CB from
* ZN to VGND; pull-up CB from SB to VPWR beside B, A in series (SB - WP - VPWR);
* CB's pull-up 0.6 um: with A and B high it alone lifts SB (and ZN) as CB falls
MNS1 ZN CB VGND VNB nfet_01v8 w=0.42 l=0.15
MNS2 SB B ZN VNB nfet_01v8 w=0.42 l=0.15
MNS3 SB A ZN VNB nfet_01v8 w=0.42 l=0.15
MPS1 SB CB VPWR VPB pfet_01v8_hvt w=0.6 l=0.15
MPS2 SB B WP VPB pfet_01v8_hvt w=0.42 l=0.15
MPS3 WP A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* output inverters: COUT = !CB, SUM = !SB
MNO1 COUT CB VGND VNB nfet_01v8 w=0.65 l=0.15
MPO1 COUT CB VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MNO2 SUM SB VGND VNB nfet_01v8 w=0.65 l=0.15
MPO2 SUM SB VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS
