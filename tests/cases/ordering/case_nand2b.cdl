* case_nand2b: Y = !(A & B) and Z = !Y; the P pair folds in two, and so does the N device of the inverter
* common Euler path: no; a line without an N finger cuts the N run, and the fewest breaks are 1
.SUBCKT case_nand2b A B VGND VNB VPB VPWR Y Z
MN0 Y A n0 VNB nfet_01v8_lvt W=0.42 L=0.15
MN1 n0 B VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=1.79 L=0.15
MP1 VPWR B Y VPB pfet_01v8 W=1.79 L=0.15
MN2 Z Y VGND VNB nfet_01v8_lvt W=0.84 L=0.15
MP2 Z Y VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS case_nand2b
