* gcs_gates2_test: two inverters with neighbouring contacted gates
.SUBCKT gcs_gates2_test A1 A2 VGND VNB VPB VPWR Y1 Y2
MN1 Y1 A1 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MN2 Y2 A2 VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP1 Y1 A1 VPWR VPB pfet_01v8 W=0.895 L=0.15
MP2 Y2 A2 VPWR VPB pfet_01v8 W=0.895 L=0.15
.ENDS gcs_gates2_test
