# anshift_tspcdff_1 schematic

anshift_tspcdff_1 is a rising-edge D flip-flop with a true single-phase clock. It has three clocked stages and an output inverter, 13 devices in all, and every device has L = 0.15 um. All nMOS devices are sky130_fd_pr__nfet_01v8 and all pMOS devices are sky130_fd_pr__pfet_01v8_hvt. The schematic is cells/anshift_tspcdff_1.cdl.

## Devices

| device | drain, gate, source | W (um) | role |
|---|---|---|---|
| MP1 | a, D, VPWR | 0.42 | first stage, data pMOS at the rail |
| MP2 | x, CLK, a | 0.42 | first stage, clocked pMOS next to x |
| MN1 | x, D, VGND | 0.65 | first stage pull-down |
| MP3 | a, y, VPWR | 0.42 | holds a at VPWR while y is low |
| MP4 | y, CLK, VPWR | 0.42 | precharges y |
| MN2 | y, x, b | 0.65 | evaluation, data device next to y |
| MN3 | b, CLK, VGND | 0.42 | evaluation, clocked device at the rail |
| MP5 | y, qb, VPWR | 0.42 | keeper, holds y high while qb is low |
| MP6 | qb, y, VPWR | 0.42 | third stage pull-up |
| MN4 | qb, CLK, c | 0.42 | third stage, clocked device on top |
| MN5 | c, y, VGND | 0.65 | third stage pull-down |
| MP7 | Q, qb, VPWR | 1.00 | output pull-up |
| MN6 | Q, qb, VGND | 0.65 | output pull-down |

While CLK is low, x follows the inverse of D and y is precharged. When CLK rises, y takes the inverse of x, qb the inverse of y, and Q the inverse of qb.

## Choices

Clock edges couple the floating nodes of a textbook TSPC flip-flop above VPWR and below VGND. The stack order and the three added devices keep them closer to the rails.

| choice | reason |
|---|---|
| pfet_01v8_hvt for every pMOS | With pfet_01v8 the clock-high retention of a captured 1, with D falling after the edge, was 769 ns at tt and 100 C. With hvt devices it holds past the 2 us window. |
| MP3 on node a | Without it, D rising while CLK is high lifted a to 2.145 V at tt. With it, a peaks at 1.901 V. |
| MN2 above MN3 | With the clocked device next to y, node b fell to between -0.43 and -0.53 V at the falling clock edge. |
| MN4 above MN5 | It keeps node c above -0.05 V. |
| MP5 keeper | Without it, MN2 saw 2.09 V between gate and drain at tt. With it, 2.015 V, and y is static while Q is 1 and CLK is high. It slows Q falling from about 178 ps to about 240 ps at tt. |

The figures without a device or with another order come from runs of the same check on trial schematics that are not kept. MN1 was first 0.55 um wide. Widening it to 0.65 um leaves only the two clocked nMOS at 0.42 um, which saves a width step in the nMOS diffusion, and moved no figure below by more than 10 mV or 5 ps.

## Simulation before layout

`make schematic` runs `anshift schematic-check anshift_tspcdff_1` and `anshift schematic-check anshift_tspcdff_1 --retention`. Each runs ngspice on the schematic at tt (1.8 V, 25 C) and ss (1.6 V, 100 C) with the kit's combined models, estimated diffusion areas and no wiring. The reports are build/schematic/anshift_tspcdff_1.txt and build/schematic/anshift_tspcdff_1_retention.txt.

The transient bench (benches/schematic/tspcdff_tran.sp) clocks the cell at 100 MHz with 50 ps ramps and 5 fF on Q, and captures 0 and 1 twelve times. D changes 1 ns after each edge.

| figure | tt | ss |
|---|---|---|
| captures correct, of 12 | 12 | 12 |
| clock to Q, Q rising (ps) | 103 | 157 |
| clock to Q, Q falling (ps) | 236 | 414 |
| highest internal node (V) | x, 1.970 | x, 1.775 |
| lowest internal node (V) | x, -0.240 | x, -0.249 |
| largest voltage across a device (V) | 2.016, MN2 | 1.812 |

The check finds each clock-to-Q twice, with ngspice's `meas` and from the CLK and Q waveforms that the run writes, and fails where the two differ by more than 2 ps. It fails a pFET whose source rises more than 0.2 V over VPWR, an nFET whose source falls more than 0.4 V under VGND, and any device with more than 2.05 V between two terminals. These are the model validity bounds of the plan for an internal terminal. The schematic meets them, but the highest node at tt lies 0.170 V over VPWR, close to the bound.

## Simulation after layout

`make extracted` runs `signoff extract` on the finished layout and then the same two runs on build/extracted/anshift_tspcdff_1.spice, which holds Magic's wiring capacitance and keeps the schematic's net names. The reports are build/schematic/anshift_tspcdff_1_extracted.txt and build/schematic/anshift_tspcdff_1_extracted_retention.txt.

| figure | tt | ss |
|---|---|---|
| captures correct, of 12 | 12 | 12 |
| clock to Q, Q rising (ps) | 133 | 209 |
| clock to Q, Q falling (ps) | 314 | 551 |
| highest internal node (V) | qb, 2.052 | qb, 1.835 |
| lowest internal node (V) | y, -0.335 | y, -0.315 |
| pFET source over VPWR, worst (V) | 0.252, MP6 | 0.235, MP6 |
| largest voltage across a device (V) | 2.135, MP3 to MP6 | 1.915 |

The extracted cell captures every value, but it breaks the bounds that the schematic meets. CLK's wiring couples 0.37 fF into x, 0.32 fF into y and 0.20 fF into qb, so the clock edges lift qb and x above VPWR and pull y below VGND further than in the schematic. At tt, MP6's source sits 0.252 V over its body against 0.2 V, and the pFETs on y see 2.135 V against 2.05 V. At ss, MP2 and MP6 break the source bound by 30 to 35 mV. The failing transient run is kept as the listed miss misses:tests:extracted_tran_anshift_tspcdff_1, and the model validity rows of the specification will judge the same nodes once their benches exist. The extracted retention run passes, with Q held past the 2 us window in all eight cases.

## Double-height version after layout

anshift_tspcdff_1_dh shares the schematic, and `make extracted` runs the same two benches on build/extracted/anshift_tspcdff_1_dh.spice. The reports are build/schematic/anshift_tspcdff_1_dh_extracted.txt and build/schematic/anshift_tspcdff_1_dh_extracted_retention.txt, and the figures below are those of runs C and D of doc/ci_times.md.

| figure | tt | ss |
|---|---|---|
| captures correct, of 12 | 12 | 12 |
| clock to Q, Q rising (ps) | 139 | 218 |
| clock to Q, Q falling (ps) | 322 | 566 |
| highest internal node (V) | qb, 2.042 | qb, 1.826 |
| lowest internal node (V) | y, -0.286 | x, -0.282 |
| pFET source over VPWR, worst (V) | 0.242, MP6 | 0.226, MP6 |
| largest voltage across a device (V) | 2.086, MP3 to MP6 | 1.868 |

Its CLK wiring is 2.63 fF against 1.56 fF in the hd cell, because CLK crosses between the tiers. CLK couples 0.21 fF into x, 0.32 fF into y and 0.15 fF into qb. The cell breaks the same internal bounds as the hd cell, by a little less, and the failing run is the listed miss misses:tests:extracted_tran_anshift_tspcdff_1_dh. The extracted retention run passes in all eight cases.

## Retention probe

On the schematic, the retention probe runs at 100 C at tt and ss. It stops the clock high or low after capturing 1 or 0, turns D over 0.5 ns after the last edge, and watches Q for 2 us with a 1 ns maximum step. In all eight cases Q stayed within 10 % of the supply for the whole window. With the clock stopped high after a 1, node x crept from -0.204 to -0.086 V at tt while y stayed at 1.800 V, held by MP5.

The probe is not the retention bench of the specification, which is not built yet.
