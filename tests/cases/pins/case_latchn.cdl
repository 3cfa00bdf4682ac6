* case_latchn: a latch transparent while GN is low, whose output Q sorts before the supplies
* and whose input D reaches the storage node through a transmission gate; no *.PININFO line
.SUBCKT case_latchn D GN VGND VNB VPB VPWR Q
MN0 g GN VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 g GN VPWR VPB pfet_01v8 W=0.895 L=0.15
MN1 D g m VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 D GN m VPB pfet_01v8 W=0.895 L=0.15
MN2 mb m VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP2 mb m VPWR VPB pfet_01v8 W=0.895 L=0.15
MN3 m mb n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 n0 GN VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP3 m mb p0 VPB pfet_01v8 W=0.42 L=0.15
MP4 p0 g VPWR VPB pfet_01v8 W=0.42 L=0.15
MN5 Q mb VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP5 Q mb VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_latchn
