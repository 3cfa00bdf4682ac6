* case_nor3: Y = !(A | B | C)
* common Euler path: yes
.SUBCKT case_nor3 A B C VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 VGND B Y VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Y C VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 VPWR A p0 VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 B p1 VPB pfet_01v8 W=0.895 L=0.15
MP2 p1 C Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_nor3
