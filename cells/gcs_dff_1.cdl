* gcs_dff_1: Q = D at the rising edge of CK
* Every gate is L 0.18 um, the length study's choice for energy (reports/lengths.md).
* P devices that drive are 0.895 um, the single-finger limit of the P strip (2.1 times their N
* partner); 0.97 would fold into two fingers over one N finger and leave an N line empty.
* Keepers are at the floor. In each keeper the data device sits next to the storage node and
* the clocked device next to the rail, which leaves three diffusion breaks where the other
* stack orders leave four or five.
.SUBCKT gcs_dff_1 CK D VGND VNB VPB VPWR Q
*.PININFO CK:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O
* clock pair
MN0 ckb CK VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP0 ckb CK VPWR VPB pfet_01v8 W=0.895 L=0.18
MN1 cki ckb VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP1 cki ckb VPWR VPB pfet_01v8 W=0.895 L=0.18
* master, transparent while CK is low
MN2 D ckb m VNB nfet_01v8_lvt W=0.42 L=0.18
MP2 D cki m VPB pfet_01v8 W=0.895 L=0.18
MN3 mb m VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP3 mb m VPWR VPB pfet_01v8 W=0.895 L=0.18
* master keeper, on while CK is high
MN4 m mb n0 VNB nfet_01v8_lvt W=0.42 L=0.18
MN5 n0 cki VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP4 m mb p0 VPB pfet_01v8 W=0.42 L=0.18
MP5 p0 ckb VPWR VPB pfet_01v8 W=0.42 L=0.18
* slave, transparent while CK is high
MN6 mb cki s VNB nfet_01v8_lvt W=0.42 L=0.18
MP6 mb ckb s VPB pfet_01v8 W=0.895 L=0.18
MN7 sb s VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP7 sb s VPWR VPB pfet_01v8 W=0.42 L=0.18
* slave keeper, on while CK is low
MN8 s sb n1 VNB nfet_01v8_lvt W=0.42 L=0.18
MN9 n1 ckb VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP8 s sb p1 VPB pfet_01v8 W=0.42 L=0.18
MP9 p1 cki VPWR VPB pfet_01v8 W=0.42 L=0.18
* output
MN10 Q s VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP10 Q s VPWR VPB pfet_01v8 W=0.895 L=0.18
.ENDS gcs_dff_1
