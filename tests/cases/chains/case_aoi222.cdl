* case_aoi222: Y = !((A & B) | (C & D) | (E & F)); six columns and one diffusion break
* common Euler path: no; the fewest breaks are 1
.SUBCKT case_aoi222 A B C D E F VGND VNB VPB VPWR Y
MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Y C n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 n1 D VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 Y E n2 VNB nfet_01v8_lvt W=0.42 L=0.15
MN5 n2 F VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 p0 A VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 B VPWR VPB pfet_01v8 W=0.895 L=0.15
MP2 p1 C p0 VPB pfet_01v8 W=0.895 L=0.15
MP3 p1 D p0 VPB pfet_01v8 W=0.895 L=0.15
MP4 Y E p1 VPB pfet_01v8 W=0.895 L=0.15
MP5 Y F p1 VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_aoi222
