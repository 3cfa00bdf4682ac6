* Static master-slave rising-edge flop, schematic level, minimum devices

* Diffusion 0.29 um long on each side of the gate
.subckt inverter in out vpwr vgnd
XN out in vgnd vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP out in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
.ends inverter

.subckt transmission_gate a b gate_n gate_p vpwr vgnd
XN a gate_n b vgnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP a gate_p b vpwr sky130_fd_pr__pfet_01v8 w=0.97 l=0.15 ad=0.2813 as=0.2813 pd=2.52 ps=2.52
.ends transmission_gate

.subckt dff_schematic ck d q vpwr vgnd
* local clock pair
Xclock_n ck clock_n vpwr vgnd inverter
Xclock_p clock_n clock_p vpwr vgnd inverter

* master, transparent while CK low
Xmaster_in d master clock_n clock_p vpwr vgnd transmission_gate
Xmaster_inv master master_n vpwr vgnd inverter
Xmaster_keep_inv master_n master_keep vpwr vgnd inverter
Xmaster_keep master_keep master clock_p clock_n vpwr vgnd transmission_gate

* slave, transparent while CK high
Xslave_in master_n slave clock_p clock_n vpwr vgnd transmission_gate
Xslave_inv slave q vpwr vgnd inverter
Xslave_keep_inv q slave_keep vpwr vgnd inverter
Xslave_keep slave_keep slave clock_n clock_p vpwr vgnd transmission_gate
.ends dff_schematic
