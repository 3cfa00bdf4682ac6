* gcs_buf_2: X = A, an inverter driving an output inverter twice its width
* Every gate is L 0.18 um, the length study's choice for energy (reports/lengths.md).
.SUBCKT gcs_buf_2 A VGND VNB VPB VPWR X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
MN0 n1 A VGND VNB nfet_01v8_lvt W=0.42 L=0.18
MP0 n1 A VPWR VPB pfet_01v8 W=0.895 L=0.18
MN1 X n1 VGND VNB nfet_01v8_lvt W=0.84 L=0.18
MP1 X n1 VPWR VPB pfet_01v8 W=1.79 L=0.18
.ENDS gcs_buf_2
