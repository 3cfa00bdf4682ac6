* case_and2: X = A & B, a nand2 and its output inverter
* common Euler path: yes
.SUBCKT case_and2 A B VGND VNB VPB VPWR X
MN0 y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 X y VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 y A VPWR VPB pfet_01v8 W=0.895 L=0.15
MP1 VPWR B y VPB pfet_01v8 W=0.895 L=0.15
MP2 X y VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_and2
