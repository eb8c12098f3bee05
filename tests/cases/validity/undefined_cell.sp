* Instance of an anshift cell that the deck does not define
.lib sky130.lib.spice tt

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Va a 0 0
Xinv a vgnd vgnd vpwr vpwr y anshift_test_missing
.tran 10p 1n
.end
