* case_inv4: Y = !A with four fingers in each strip
* common Euler path: yes
.SUBCKT case_inv4 A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8_lvt W=1.68 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=3.58 L=0.15
.ENDS case_inv4
