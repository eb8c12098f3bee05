* Flip-flop at 100 MHz, twelve captures
* anshift schematic-check puts the models, .temp, .param vdd and the cell above this body.
* It reads the capture edges from Vclk and the value expected after each edge from Vd,
* and puts the checked cell's name on Xdut.
* D captures 0 1 1 0 0 1 0 1 1 0 0 1 at the rising edges at 5, 15, ... 115 ns.
* D changes 1 ns after each edge, while CLK is high.
* D also pulses to the other value and back while CLK is low at 41 and 91 ns, so that the master turns
* over twice while the slave holds.

* supplies, bodies on the rails
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* clock, 50 ps ramps, rising through half supply at 5 ns
Vclk clk 0 pulse(0 {vdd} 4.975n 50p 50p 4.95n 10n)

* data, 50 ps ramps
Vd d 0 pwl(0 0 6n 0 6.05n {vdd} 26n {vdd} 26.05n 0 41n 0 41.05n {vdd} 42n {vdd} 42.05n 0
+ 46n 0 46.05n {vdd} 56n {vdd} 56.05n 0 66n 0 66.05n {vdd} 86n {vdd} 86.05n 0
+ 91n 0 91.05n {vdd} 92n {vdd} 92.05n 0 106n 0 106.05n {vdd} 116n {vdd} 116.05n 0)

* cell and load
Xdut clk d vgnd vgnd vpwr vpwr q anshift_tspcdff_1
Cload q 0 5f

* 10 ps maximum step
.tran 1p 125n 0 10p
