* Two inverters inside a pair subcircuit beside a kit flip-flop, run twice in a .control loop
* The test writes kit_cells.spice beside the deck, from the kit's cell netlist.
.lib sky130.lib.spice tt
.temp 25
.include kit_cells.spice

.subckt anshift_test_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends anshift_test_inv

* pair: the first inverter drives the second through the inner net m
.subckt pair a y vgnd vpwr
Xfirst a vgnd vgnd vpwr vpwr m anshift_test_inv
Xsecond m vgnd vgnd vpwr vpwr y anshift_test_inv
Cm m vgnd 2f
.ends pair

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Va a 0 pwl(0 0 0.2n 0 0.4n 1.8)
Xpair a y vgnd vpwr pair
Cload y 0 2f
Xkit a a vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1

* The second round raises the supply to 1.96 V, so that only its plot breaks the range.
.tran 10p 1n
.control
set num_threads=1
set appendwrite
let round = 1
while round le 2
run
write waves.raw
destroy all
alter vpwr = 1.96
let round = round + 1
end
.endc
.end
