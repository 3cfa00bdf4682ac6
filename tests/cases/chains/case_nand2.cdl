* case_nand2: Y = !(A & B); a series N stack whose middle node needs no contact
* common Euler path: yes
.SUBCKT case_nand2 A B VGND VNB VPB VPWR Y
MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 Y B VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_nand2
