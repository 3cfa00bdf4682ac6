* case_aoi21: Y = !((A1 & A2) | B1); both strips share diffusion only with B1 at one end
* common Euler path: yes
.SUBCKT case_aoi21 A1 A2 B1 VGND VNB VPB VPWR Y
MN0 Y A1 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 A2 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Y B1 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 p0 A1 VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 A2 VPWR VPB pfet_01v8 W=0.895 L=0.15
MP2 Y B1 p0 VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_aoi21
