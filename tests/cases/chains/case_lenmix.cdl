* case_lenmix: X = (A1 & A2) | B1 with neighbouring columns of 0.15, 0.25 and 0.18 um, so gates
* of unequal length share diffusion and sit beside each other's gate contacts
* common Euler path: no
.SUBCKT case_lenmix A1 A2 B1 VGND VNB VPB VPWR X
MN0 y A1 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 A2 VGND VNB nfet_01v8_lvt W=0.42 L=0.25
MN2 y B1 VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP0 p0 A1 VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 A2 VPWR VPB pfet_01v8 W=0.895 L=0.25
MP2 y B1 p0 VPB pfet_01v8 W=0.895 L=0.18
MN3 X y VGND VNB nfet_01v8_lvt W=0.84 L=0.2
MP3 X y VPWR VPB pfet_01v8 W=1.79 L=0.2
.ENDS case_lenmix
