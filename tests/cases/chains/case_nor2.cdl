* case_nor2: Y = !(A | B); a series P stack
* common Euler path: yes
.SUBCKT case_nor2 A B VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 Y B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A n0 VPB pfet_01v8 W=0.895 L=0.15
MP1 n0 B VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_nor2
