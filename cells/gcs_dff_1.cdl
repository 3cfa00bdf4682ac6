* gcs_dff_1: Q = D at the rising edge of CK; draft schematic, not yet built or sized
.SUBCKT gcs_dff_1 CK D VGND VNB VPB VPWR Q
*.PININFO CK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock pair
MN0 ckb CK VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 ckb CK VPWR VPB pfet_01v8 W=0.97 L=0.15
MN1 cki ckb VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 cki ckb VPWR VPB pfet_01v8 W=0.97 L=0.15
* master, transparent while CK is low
MN2 D ckb m VNB nfet_01v8_lvt W=0.42 L=0.15
MP2 D cki m VPB pfet_01v8 W=0.97 L=0.15
MN3 mb m VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP3 mb m VPWR VPB pfet_01v8 W=0.97 L=0.15
MN4 m cki n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN5 n0 mb VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP4 m ckb p0 VPB pfet_01v8 W=0.42 L=0.15
MP5 p0 mb VPWR VPB pfet_01v8 W=0.42 L=0.15
* slave, transparent while CK is high
MN6 mb cki s VNB nfet_01v8_lvt W=0.42 L=0.15
MP6 mb ckb s VPB pfet_01v8 W=0.97 L=0.15
MN7 sb s VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP7 sb s VPWR VPB pfet_01v8 W=0.42 L=0.15
MN8 s ckb n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN9 n1 sb VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP8 s cki p1 VPB pfet_01v8 W=0.42 L=0.15
MP9 p1 sb VPWR VPB pfet_01v8 W=0.42 L=0.15
* output
MN10 Q s VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP10 Q s VPWR VPB pfet_01v8 W=0.97 L=0.15
.ENDS gcs_dff_1
