* case_invp: Y = !A with a P device one step past the strip, so one line has no N finger
* common Euler path: yes
.SUBCKT case_invp A VGND VNB VPB VPWR Y
MN0 Y A VGND VNB nfet_01v8_lvt W=0.42 L=0.15
MP0 Y A VPWR VPB pfet_01v8 W=0.97 L=0.15
.ENDS case_invp
