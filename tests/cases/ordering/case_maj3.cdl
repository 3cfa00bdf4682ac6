* case_maj3: Y = !((A & B) | (C & (A | B))), the inverting majority of a mirror carry
* common Euler path: no; the fewest breaks are 1
.SUBCKT case_maj3 A B C VGND VNB VPB VPWR Y
MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Y C n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 n1 A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 n1 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 VPWR A p0 VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 B Y VPB pfet_01v8 W=0.895 L=0.15
MP2 VPWR A p1 VPB pfet_01v8 W=0.895 L=0.15
MP3 VPWR B p1 VPB pfet_01v8 W=0.895 L=0.15
MP4 p1 C Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_maj3
