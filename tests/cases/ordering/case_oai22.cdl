* case_oai22: Y = !((A1 | A2) & (B1 | B2))
* common Euler path: yes
.SUBCKT case_oai22 A1 A2 B1 B2 VGND VNB VPB VPWR Y
MN0 Y A1 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 Y A2 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 n0 B1 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 n0 B2 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 VPWR A1 p0 VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 A2 Y VPB pfet_01v8 W=0.895 L=0.15
MP2 VPWR B1 p1 VPB pfet_01v8 W=0.895 L=0.15
MP3 p1 B2 Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_oai22
