* case_aoi221: Y = !((A1 & A2) | (B1 & B2) | C1)
* common Euler path: no; the fewest breaks are 1
.SUBCKT case_aoi221 A1 A2 B1 B2 C1 VGND VNB VPB VPWR Y
MN0 Y A1 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 A2 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Y B1 n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 n1 B2 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 Y C1 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 VPWR A1 p0 VPB pfet_01v8 W=0.895 L=0.15
MP1 VPWR A2 p0 VPB pfet_01v8 W=0.895 L=0.15
MP2 p0 B1 p1 VPB pfet_01v8 W=0.895 L=0.15
MP3 p0 B2 p1 VPB pfet_01v8 W=0.895 L=0.15
MP4 p1 C1 Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_aoi221
