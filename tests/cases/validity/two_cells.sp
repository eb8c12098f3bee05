* Two cells, each with an inner node n on the source of an off pFET
* The tests scan this deck with made-up samples of every node, to pick the worst in either order.
.lib sky130.lib.spice tt
.temp 25

.subckt anshift_test_lift A VGND VNB VPB VPWR Y
X0 VPWR n n VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends anshift_test_lift

Vpwr vpwr 0 1.8
Va1 a1 0 0
Va2 a2 0 0
Xa a1 0 0 vpwr vpwr y1 anshift_test_lift
Xb a2 0 0 vpwr vpwr y2 anshift_test_lift

.tran 10p 2n
.end
