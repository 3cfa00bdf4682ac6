* case_xor2: Y = A ^ B as !((A & B) | (!A & !B)), with its own input inverters
* common Euler path: no; the fewest breaks are 1
.SUBCKT case_xor2 A B VGND VNB VPB VPWR Y
MN0 an A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 an A VPWR VPB pfet_01v8 W=0.895 L=0.15
MN1 bn B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 bn B VPWR VPB pfet_01v8 W=0.895 L=0.15
MN2 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 n0 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 Y an n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN5 n1 bn VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP2 VPWR A p0 VPB pfet_01v8 W=0.895 L=0.15
MP3 VPWR B p0 VPB pfet_01v8 W=0.895 L=0.15
MP4 p0 an Y VPB pfet_01v8 W=0.895 L=0.15
MP5 p0 bn Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_xor2
