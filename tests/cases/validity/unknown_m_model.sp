* Inverter cell with an M device of a binned model, which has no row in the table
.lib sky130.lib.spice tt

.subckt anshift_test_inv A VGND VNB VPB VPWR Y
M0 Y A VGND VNB nshort_model.1 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends anshift_test_inv

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Va a 0 0
Xinv a vgnd vgnd vpwr vpwr y anshift_test_inv
.tran 10p 1n
.end
