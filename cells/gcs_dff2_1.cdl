* gcs_dff2_1: Q0 = D0 and Q1 = D1 at the rising edge of CK, the two bits on one clock pair
* Every gate is L 0.18 um, the length study's choice for energy (reports/lengths.md).
* Each bit is the body of gcs_dff_1, with its sizes; only the CK inverter pair is shared.
* The pair drives the clocked gates of both bits, twice those of gcs_dff_1, so each of its
* devices is twice as wide (two fingers). At gcs_dff_1's sizes, ckb rose well before cki fell
* at the falling CK edge, the master's and the slave's N halves conducted together, and one
* routing of this cell let Q0 take D0 at the falling edge at tt 1.8 V.
.SUBCKT gcs_dff2_1 CK D0 D1 VGND VNB VPB VPWR Q0 Q1
*.PININFO CK:I D0:I D1:I VGND:I VNB:I VPB:I VPWR:I Q0:O Q1:O
* clock pair, shared by both bits
MN0 ckb CK VGND VNB nfet_01v8_lvt W=0.84 L=0.18
MP0 ckb CK VPWR VPB pfet_01v8 W=1.79 L=0.18
MN1 cki ckb VGND VNB nfet_01v8_lvt W=0.84 L=0.18
MP1 cki ckb VPWR VPB pfet_01v8 W=1.79 L=0.18
* bit 0, master, transparent while CK is low
MN2 D0 ckb m0 VNB nfet_01v8_lvt W=0.42 L=0.18
MP2 D0 cki m0 VPB pfet_01v8 W=0.895 L=0.18
MN3 mb0 m0 VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP3 mb0 m0 VPWR VPB pfet_01v8 W=0.895 L=0.18
* bit 0, master keeper, on while CK is high
MN4 m0 mb0 n00 VNB nfet_01v8_lvt W=0.42 L=0.18
MN5 n00 cki VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP4 m0 mb0 p00 VPB pfet_01v8 W=0.42 L=0.18
MP5 p00 ckb VPWR VPB pfet_01v8 W=0.42 L=0.18
* bit 0, slave, transparent while CK is high
MN6 mb0 cki s0 VNB nfet_01v8_lvt W=0.42 L=0.18
MP6 mb0 ckb s0 VPB pfet_01v8 W=0.895 L=0.18
MN7 sb0 s0 VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP7 sb0 s0 VPWR VPB pfet_01v8 W=0.42 L=0.18
* bit 0, slave keeper, on while CK is low
MN8 s0 sb0 n01 VNB nfet_01v8_lvt W=0.42 L=0.18
MN9 n01 ckb VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP8 s0 sb0 p01 VPB pfet_01v8 W=0.42 L=0.18
MP9 p01 cki VPWR VPB pfet_01v8 W=0.42 L=0.18
* bit 0, output
MN10 Q0 s0 VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP10 Q0 s0 VPWR VPB pfet_01v8 W=0.895 L=0.18
* bit 1, master, transparent while CK is low
MN11 D1 ckb m1 VNB nfet_01v8_lvt W=0.42 L=0.18
MP11 D1 cki m1 VPB pfet_01v8 W=0.895 L=0.18
MN12 mb1 m1 VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP12 mb1 m1 VPWR VPB pfet_01v8 W=0.895 L=0.18
* bit 1, master keeper, on while CK is high
MN13 m1 mb1 n10 VNB nfet_01v8_lvt W=0.42 L=0.18
MN14 n10 cki VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP13 m1 mb1 p10 VPB pfet_01v8 W=0.42 L=0.18
MP14 p10 ckb VPWR VPB pfet_01v8 W=0.42 L=0.18
* bit 1, slave, transparent while CK is high
MN15 mb1 cki s1 VNB nfet_01v8_lvt W=0.42 L=0.18
MP15 mb1 ckb s1 VPB pfet_01v8 W=0.895 L=0.18
MN16 sb1 s1 VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP16 sb1 s1 VPWR VPB pfet_01v8 W=0.42 L=0.18
* bit 1, slave keeper, on while CK is low
MN17 s1 sb1 n11 VNB nfet_01v8_lvt W=0.42 L=0.18
MN18 n11 ckb VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP17 s1 sb1 p11 VPB pfet_01v8 W=0.42 L=0.18
MP18 p11 cki VPWR VPB pfet_01v8 W=0.42 L=0.18
* bit 1, output
MN19 Q1 s1 VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP19 Q1 s1 VPWR VPB pfet_01v8 W=0.895 L=0.18
.ENDS gcs_dff2_1
