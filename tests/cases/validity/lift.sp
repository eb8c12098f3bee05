* Cell with an internal node held a step over its supply, which the test sets
.lib sky130.lib.spice tt
.temp 25
.param lift=0.199

* X0 is off, with its source on n and its body on VPB, so that VBS is minus the step
.subckt anshift_test_lift A VGND VNB VPB VPWR Y
Vlift n VPWR {lift}
X0 VPWR n n VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends anshift_test_lift

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Va a 0 0
Xlift a vgnd vgnd vpwr vpwr y anshift_test_lift

.tran 10p 1n
.control
set num_threads=1
run
write waves.raw
.endc
.end
