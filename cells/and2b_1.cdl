* and2b_1: X = !A_N & B, drawn as inverter, NAND2, inverter (8 devices).
* Hand-written schematic for every template; never derived from layout.
* Widths and lengths in um; pull-ups pfet_01v8_hvt, pull-downs nfet_01v8.
.SUBCKT and2b_1 A_N B VGND VNB VPB VPWR X
*.PININFO A_N:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* input inverter: A = !A_N
MP1 A A_N VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN1 A A_N VGND VNB nfet_01v8 w=0.42 l=0.15
* NAND2: Y = !(A & B), B at the VGND end of the series stack
MP2 Y A VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MP3 Y B VPWR VPB pfet_01v8_hvt w=0.42 l=0.15
MN2 Y A N1 VNB nfet_01v8 w=0.42 l=0.15
MN3 N1 B VGND VNB nfet_01v8 w=0.42 l=0.15
* output inverter: X = !Y
MP4 X Y VPWR VPB pfet_01v8_hvt w=1.0 l=0.15
MN4 X Y VGND VNB nfet_01v8 w=0.65 l=0.15
.ENDS
