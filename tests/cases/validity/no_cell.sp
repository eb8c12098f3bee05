* Kit flip-flop alone, with no anshift cell to scan
.lib sky130.lib.spice tt
.include kit_cells.spice

Vpwr vpwr 0 1.8
Vgnd vgnd 0 0
Vclk clk 0 pulse(0 1.8 1n 50p 50p 1n 2n)
Xkit clk clk vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfxtp_1
.tran 10p 4n
.end
