* gcs_dedff_1: Q = D at both edges of CK
* Sized as gcs_dff_1: P devices that drive are 0.895 um, keepers at the floor, and in each
* keeper the data device next to the storage node.
.SUBCKT gcs_dedff_1 CK D VGND VNB VPB VPWR Q
*.PININFO CK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock pair
MN0 ckb CK VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 ckb CK VPWR VPB pfet_01v8 W=0.895 L=0.15
MN1 cki ckb VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 cki ckb VPWR VPB pfet_01v8 W=0.895 L=0.15
* latch a, transparent while CK is low, holds D from the rising edge
MN2 D ckb a VNB nfet_01v8_lvt W=0.42 L=0.15
MP2 D cki a VPB pfet_01v8 W=0.895 L=0.15
MN3 ab a VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP3 ab a VPWR VPB pfet_01v8 W=0.895 L=0.15
MN4 a ab n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN5 n0 cki VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP4 a ab p0 VPB pfet_01v8 W=0.42 L=0.15
MP5 p0 ckb VPWR VPB pfet_01v8 W=0.42 L=0.15
* latch b, transparent while CK is high, holds D from the falling edge
MN6 D cki b VNB nfet_01v8_lvt W=0.42 L=0.15
MP6 D ckb b VPB pfet_01v8 W=0.895 L=0.15
MN7 bb b VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP7 bb b VPWR VPB pfet_01v8 W=0.895 L=0.15
MN8 b bb n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN9 n1 ckb VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP8 b bb p1 VPB pfet_01v8 W=0.42 L=0.15
MP9 p1 cki VPWR VPB pfet_01v8 W=0.42 L=0.15
* output mux: latch a while CK is high, latch b while CK is low
MN10 ab cki y VNB nfet_01v8_lvt W=0.42 L=0.15
MP10 ab ckb y VPB pfet_01v8 W=0.895 L=0.15
MN11 bb ckb y VNB nfet_01v8_lvt W=0.42 L=0.15
MP11 bb cki y VPB pfet_01v8 W=0.895 L=0.15
MN12 Q y VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP12 Q y VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS gcs_dedff_1
