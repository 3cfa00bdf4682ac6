* case_nand3: Y = !(A & B & C)
* common Euler path: yes
.SUBCKT case_nand3 A B C VGND VNB VPB VPWR Y
MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 B n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 n1 C VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 VPWR B Y VPB pfet_01v8 W=0.895 L=0.15
MP2 Y C VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_nand3
