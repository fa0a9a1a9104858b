* fa_1: the 28-transistor mirror adder. COUT = A&B | CIN&(A|B), SUM = A^B^CIN.
* Hand-written schematic for every template; never derived from layout.
* Widths and lengths in um; pull-ups pfet_01v8_hvt, pull-downs nfet_01v8.
* CB is the inner carry-bar node (the carry stage's output, which the sum
* stage and the COUT inverter take); SB is sum-bar. Each pull-up network
* mirrors its pull-down network (same gates, same series/parallel form).
.SUBCKT fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
*.PININFO A:I B:I CIN:I VGND:I VNB:I VPB:I VPWR:I COUT:O SUM:O
* carry stage: CB = !(A&B | CIN&(A|B))
MNC1 CB B XN VNB nfet_01v8 w=0.42 l=0.15
MNC2 XN A VGND VNB nfet_01v8 w=0.42 l=0.15
MNC3 CB CIN YN VNB nfet_01v8 w=0.42 l=0.15
MNC4 YN A VGND VNB nfet_01v8 w=0.42 l=0.15
MNC5 YN B VGND VNB nfet_01v8 w=0.42 l=0.15
MPC1 CB B XP VPB pfet_01v8_hvt w=0.42 l=0.15
MPC2 XP A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPC3 CB CIN YP VPB pfet_01v8_hvt w=0.42 l=0.15
MPC4 YP A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPC5 YP B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* sum stage: SB = !(A&B&CIN | CB&(A|B|CIN))
MNS1 SB CB ZN VNB nfet_01v8 w=0.42 l=0.15
MNS2 ZN A VGND VNB nfet_01v8 w=0.42 l=0.15
MNS3 ZN B VGND VNB nfet_01v8 w=0.42 l=0.15
MNS4 ZN CIN VGND VNB nfet_01v8 w=0.42 l=0.15
MNS5 SB A W1N VNB nfet_01v8 w=0.42 l=0.15
MNS6 W1N B W2N VNB nfet_01v8 w=0.42 l=0.15
MNS7 W2N CIN VGND VNB nfet_01v8 w=0.42 l=0.15
MPS1 SB CB ZP VPB pfet_01v8_hvt w=0.42 l=0.15
MPS2 ZP A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPS3 ZP B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPS4 ZP CIN VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MPS5 SB A W1P VPB pfet_01v8_hvt w=0.42 l=0.15
MPS6 W1P B W2P VPB pfet_01v8_hvt w=0.42 l=0.15
MPS7 W2P CIN VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
* output inverters: COUT = !CB, SUM = !SB
MNO1 COUT CB VGND VNB nfet_01v8 w=0.65 l=0.15
MPO1 COUT CB VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MNO2 SUM SB VGND VNB nfet_01v8 w=0.65 l=0.15
MPO2 SUM SB VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
.ENDS
