* Inverter whose supply rises to a level that the test sets, input low
.lib sky130.lib.spice tt
.temp 25
.param level=1.95

.subckt anshift_test_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends anshift_test_inv

* supply ramp over 1 ns from 1.8 V to the level, which then stays on VPWR, VPB and Y
Vpwr vpwr 0 pwl(0 1.8 0.2n 1.8 1.2n {level})
Vgnd vgnd 0 0
Va a 0 0
Xinv a vgnd vgnd vpwr vpwr y anshift_test_inv
Cload y 0 2f

.tran 10p 2n
.control
set num_threads=1
run
write waves.raw
.endc
.end
