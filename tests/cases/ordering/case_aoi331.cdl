* case_aoi331: Y = !((A1 & A2 & A3) | (B1 & B2 & B3) | C1), seven columns for brute force
* common Euler path: yes
.SUBCKT case_aoi331 A1 A2 A3 B1 B2 B3 C1 VGND VNB VPB VPWR Y
MN0 Y A1 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 A2 n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 n1 A3 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 Y B1 n2 VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 n2 B2 n3 VNB nfet_01v8_lvt W=0.42 L=0.15
MN5 n3 B3 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN6 Y C1 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 VPWR A1 p0 VPB pfet_01v8 W=0.895 L=0.15
MP1 VPWR A2 p0 VPB pfet_01v8 W=0.895 L=0.15
MP2 VPWR A3 p0 VPB pfet_01v8 W=0.895 L=0.15
MP3 p0 B1 p1 VPB pfet_01v8 W=0.895 L=0.15
MP4 p0 B2 p1 VPB pfet_01v8 W=0.895 L=0.15
MP5 p0 B3 p1 VPB pfet_01v8 W=0.895 L=0.15
MP6 p1 C1 Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_aoi331
