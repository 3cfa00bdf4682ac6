* case_einvp: Y = !A while TE is high, else floating; the enables are unpaired half columns
* common Euler path: yes
.SUBCKT case_einvp A TE TEB VGND VNB VPB VPWR Y
MN0 Y TE n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y TEB p0 VPB pfet_01v8 W=0.895 L=0.15
MP1 p0 A VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_einvp
