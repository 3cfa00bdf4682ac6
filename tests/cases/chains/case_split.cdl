* case_split: an N and a P device on different gates, each a line of its own
* common Euler path: yes
.SUBCKT case_split A B VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y B VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_split
