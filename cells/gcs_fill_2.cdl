* gcs_fill_2: rails, well and implants only
.SUBCKT gcs_fill_2 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS gcs_fill_2
