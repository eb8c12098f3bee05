* Inverter cell with a device outside the four, which the scan must refuse
.lib sky130.lib.spice tt

.subckt anshift_test_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends anshift_test_inv

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Va a 0 0
Xinv a vgnd vgnd vpwr vpwr y anshift_test_inv
.tran 10p 1n
.end
