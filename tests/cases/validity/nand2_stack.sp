* NAND2 with both inputs low and its stack node started at 0.8 V
.lib sky130.lib.spice tt
.temp 25

* X0 is the upper nFET of the stack, off with its source on n1
.subckt anshift_test_nand2 A B VGND VNB VPB VPWR Y
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends anshift_test_nand2

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Va a 0 0
Vb b 0 0
Xnand a b vgnd vgnd vpwr vpwr y anshift_test_nand2
.ic v(xnand.n1)=0.8

.tran 10p 1n
.control
set num_threads=1
run
write waves.raw
.endc
.end
