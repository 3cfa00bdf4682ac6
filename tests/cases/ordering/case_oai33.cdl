* case_oai33: Y = !((A1 | A2 | A3) & (B1 | B2 | B3))
* common Euler path: yes
.SUBCKT case_oai33 A1 A2 A3 B1 B2 B3 VGND VNB VPB VPWR Y
MN0 Y A1 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 Y A2 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Y A3 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 n0 B1 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 n0 B2 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN5 n0 B3 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 VPWR A1 p0 VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 A2 p1 VPB pfet_01v8 W=0.895 L=0.15
MP2 p1 A3 Y VPB pfet_01v8 W=0.895 L=0.15
MP3 VPWR B1 p2 VPB pfet_01v8 W=0.895 L=0.15
MP4 p2 B2 p3 VPB pfet_01v8 W=0.895 L=0.15
MP5 p3 B3 Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_oai33
