* gcs_tap_1: ntap to VPWR and ptap to VGND; the well and substrate are no ports
.SUBCKT gcs_tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS gcs_tap_1
