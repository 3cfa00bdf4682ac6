* case_mux2i: Y = !(S ? A1 : A0), with its own select inverter
* common Euler path: no; the fewest breaks are 2
.SUBCKT case_mux2i A0 A1 S VGND VNB VPB VPWR Y
MN0 sn S VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 sn S VPWR VPB pfet_01v8 W=0.895 L=0.15
MN1 Y A0 n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 n0 sn VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 Y A1 n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 n1 S VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 VPWR A0 p0 VPB pfet_01v8 W=0.895 L=0.15
MP2 p0 S Y VPB pfet_01v8 W=0.895 L=0.15
MP3 VPWR A1 p1 VPB pfet_01v8 W=0.895 L=0.15
MP4 p1 sn Y VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_mux2i
