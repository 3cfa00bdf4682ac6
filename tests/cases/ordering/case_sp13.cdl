* case_sp13: Y = !((A | B) & (((C & D) | (E & F)) & ((((G & H) & I) | (J & K)) & (L | M))))
* common Euler path: yes; the greedy construction misses it with 2 breaks
* written by tests/cases/ordering/series_parallel.py; do not edit
.SUBCKT case_sp13 A B C D E F G H I J K L M VGND VNB VPB VPWR Y
MN0 Y A n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 Y B n1 VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 n1 C n3 VNB nfet_01v8_lvt W=0.42 L=0.15
MN3 n3 D n2 VNB nfet_01v8_lvt W=0.42 L=0.15
MN4 n1 E n4 VNB nfet_01v8_lvt W=0.42 L=0.15
MN5 n4 F n2 VNB nfet_01v8_lvt W=0.42 L=0.15
MN6 n2 G n7 VNB nfet_01v8_lvt W=0.42 L=0.15
MN7 n7 H n6 VNB nfet_01v8_lvt W=0.42 L=0.15
MN8 n6 I n5 VNB nfet_01v8_lvt W=0.42 L=0.15
MN9 n2 J n8 VNB nfet_01v8_lvt W=0.42 L=0.15
MN10 n8 K n5 VNB nfet_01v8_lvt W=0.42 L=0.15
MN11 n5 L VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN12 n5 M VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A p1 VPB pfet_01v8 W=0.42 L=0.15
MP1 p1 B VPWR VPB pfet_01v8 W=0.42 L=0.15
MP2 Y C p2 VPB pfet_01v8 W=0.42 L=0.15
MP3 Y D p2 VPB pfet_01v8 W=0.42 L=0.15
MP4 p2 E VPWR VPB pfet_01v8 W=0.42 L=0.15
MP5 p2 F VPWR VPB pfet_01v8 W=0.42 L=0.15
MP6 Y G p3 VPB pfet_01v8 W=0.42 L=0.15
MP7 Y H p3 VPB pfet_01v8 W=0.42 L=0.15
MP8 Y I p3 VPB pfet_01v8 W=0.42 L=0.15
MP9 p3 J VPWR VPB pfet_01v8 W=0.42 L=0.15
MP10 p3 K VPWR VPB pfet_01v8 W=0.42 L=0.15
MP11 Y L p4 VPB pfet_01v8 W=0.42 L=0.15
MP12 p4 M VPWR VPB pfet_01v8 W=0.42 L=0.15
.ENDS case_sp13
