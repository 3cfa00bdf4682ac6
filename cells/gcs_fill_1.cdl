* gcs_fill_1: rails, well and implants only
.SUBCKT gcs_fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS gcs_fill_1
