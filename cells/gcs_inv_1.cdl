* gcs_inv_1: Y = !A
* Every gate is L 0.18 um, the length study's choice for energy (reports/lengths.md).
.SUBCKT gcs_inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP0 Y A VPWR VPB pfet_01v8 W=0.895 L=0.18
.ENDS gcs_inv_1
