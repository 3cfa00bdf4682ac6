* a flop whose Q never leaves VPWR: an inverter from VGND, with CK and D on gates of their own
.subckt stuck_dff CK D VGND VNB VPB VPWR Q
X0 Q VGND VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Q VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
X2 ckb CK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 ckb CK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
X4 db D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X5 db D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.895 l=0.15
.ends stuck_dff
