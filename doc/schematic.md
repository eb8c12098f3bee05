# Flip-flop schematics

This page describes the TSPC flip-flops first and the static single-phase flip-flop anshift_spdff_1 after them. anshift_tspcdff_1 and anshift_tspcdff_2 are rising-edge D flip-flops with a true single-phase clock. Both have three clocked stages, three devices that guard them and an output inverter, 14 devices in all, and every device has L = 0.15 um. All nMOS devices are sky130_fd_pr__nfet_01v8 and all pMOS devices are sky130_fd_pr__pfet_01v8_hvt. anshift_tspcdff_2 differs only in its output inverter and in MP6. The schematics are cells/anshift_tspcdff_1.cdl and cells/anshift_tspcdff_2.cdl.

## Ports

| port | direction | function |
|---|---|---|
| CLK | in | clock, captures D on its rising edge |
| D | in | data |
| VGND | in | ground |
| VNB | in | nMOS body, tied to VGND by the kit's tap cell |
| VPB | in | pMOS body, tied to VPWR by the kit's tap cell |
| VPWR | in | supply |
| Q | out | data captured at the last rising edge |

## Devices

| device | drain, gate, source | W in _1 (um) | W in _2 (um) | role |
|---|---|---|---|---|
| MP1 | a, D, VPWR | 0.42 | 0.42 | first stage, data pMOS at the rail |
| MP2 | x, CLK, a | 0.42 | 0.42 | first stage, clocked pMOS next to x |
| MN7 | x, y, e | 0.65 | 0.65 | first stage, cuts off the pull-down of x once y falls |
| MN1 | e, D, VGND | 0.65 | 0.65 | first stage, data nMOS at the rail |
| MP3 | a, y, VPWR | 0.42 | 0.42 | holds a at VPWR while y is low |
| MP4 | y, CLK, VPWR | 0.42 | 0.42 | precharges y |
| MN2 | y, x, b | 0.65 | 0.65 | evaluation, data device next to y |
| MN3 | b, CLK, VGND | 0.42 | 0.42 | evaluation, clocked device at the rail |
| MP6 | qb, y, VPWR | 0.42 | 0.64 | third stage pull-up |
| MN4 | qb, CLK, c | 0.42 | 0.42 | third stage, clocked device on top |
| MN5 | c, y, VGND | 0.65 | 0.65 | third stage pull-down |
| MP8 | qb, Q, VPWR | 0.42 | 0.42 | keeper, holds qb high while Q is low |
| MP7 | Q, qb, VPWR | 1.00 | 2.00 | output pull-up |
| MN6 | Q, qb, VGND | 0.65 | 1.30 | output pull-down |

| figure | anshift_tspcdff_1 | anshift_tspcdff_2 |
|---|---|---|
| devices | 14 | 14 |
| total W (um) | 7.61 | 9.48 |
| gate W on CLK (um) | 1.68 | 1.68 |

The layout folds MP7 and MN6 of anshift_tspcdff_2 into two fingers each, since the pMOS band holds at most 1.00 um and the nMOS band at most 0.655 um. The device names follow the 13-device schematic that came before, so MP5 is gone and MN7 and MP8 are new.

While CLK is low, x follows the inverse of D and y is precharged. When CLK rises, y takes the inverse of x, qb the inverse of y, and Q the inverse of qb. Once y has fallen, MN7 is off and D can no longer pull x down, so a cell that captured 0 keeps it when D rises just after the edge.

## Dynamic nets

The comment line right after .PININFO names every internal net that floats in some clock phase and data state, that is, with no conducting path to a rail or a driven node.

```
*.DYNAMIC a x e y b qb c
```

The router weighs CLK wiring beside these nets. netgen and ngspice read the line as a comment. A static cell writes no such line, although the nodes inside its series stacks are cut off in some states, because none of them holds a state. Both TSPC cells mark all seven internal nets. MP3 holds a and MP8 holds qb in one state each, and every net floats in another.

## Choices

Clock edges couple the floating nodes of a textbook TSPC flip-flop above VPWR and below VGND, and a flip-flop of the library must drive another of its kind on one clock edge. The stack order and three added devices, MP3, MN7 and MP8, answer both.

| choice | reason |
|---|---|
| pfet_01v8_hvt for every pMOS | With pfet_01v8 the clock-high retention of a captured 1, with D falling after the edge, was 769 ns at tt and 100 C. With hvt devices it holds past the 2 us window. |
| MP3 on node a | Without it, D rising while CLK is high lifted a to 2.146 V at tt. With it, a peaks at 1.902 V. |
| MN2 above MN3 | With the clocked device next to y, node b fell to between -0.43 and -0.53 V at the falling clock edge. |
| MN4 above MN5 | It keeps node c above -0.07 V. |
| MP8 keeper | Without it, the third stage pulls qb down before y falls, and Q of a second cell that keeps 0 rose to 0.377 V at tt with a 10 ps clock slew and to 1.008 V with a 1.5 ns slew. With it, 0.025 and 0.003 V. |
| MN7 on the pull-down of x | With MP8 and without MN7, MN2 saw 2.118 V between gate and drain at tt. With the keeper MP5 of the 13-device circuit, MP8 and no MN7, a cell that held 1 and had to capture 0 lost the race at ss with a 10 ps clock slew. With MN7 every race case passes. |
| MN7 next to x | With MN7 at the rail, x floated high while CLK fell, and MN2 saw 2.127 V between gate and drain at tt. Next to x, y falling pulls x down to about 1.18 V, and MN2 sees 2.013 V. |
| no keeper on y | The 13-device circuit held y high through a keeper MP5 gated by qb. With MN7 in place, it only fought y falling when a cell that held 1 had to capture 0. Without it that hold fell from 40.0 to 2.0 ps at ss with a 10 ps clock slew, and clock to Q for Q falling from 278 to 196 ps at tt. MN2 sees 2.013 V either way. |
| MP6 of 0.64 um in _2 | With 0.42 um, the doubled output inverter slowed Q falling to 223 ps at tt and 373 ps at ss. With 0.64 um, 184 and 291 ps. |

The figures without a device, with another order or with another width come from runs of the same checks on trial schematics that are not kept.

## Race with a cell of its own kind

A flip-flop of the library must drive another of its kind directly on one clock edge, as in a shift register. `anshift schematic-check CELL --race` simulates that case at tt (1.8 V, 25 C) and ss (1.6 V, 100 C). With `--extracted` it reads build/extracted/CELL.spice as the other modes do. The report is build/schematic/CELL_race.txt, or CELL_extracted_race.txt.

The bench, benches/schematic/race.sp, chains two cells. The first cell's Q drives the second cell's D through a wire of 100 ohm and 1 fF, drawn as a pi. The second cell's Q, and that of each lone cell of the hold search, carries 3 fF, the wire and a D pin of 2 fF. One CLK source clocks both cells of a pair. The check writes one pair for each case below, so each corner runs 16 cells in pairs and 56 lone cells for the hold searches.

| setting | value |
|---|---|
| clock slews | 10 ps and 1.5 ns |
| data slew | 50 ps |
| slew | 20 to 80 % of a linear ramp, as the kit's Liberty files define it, so a ramp lasts slew / 0.6 |
| clock edges at half supply | rising at 3, 9 and 15 ns, falling 3 ns later, the edge at 15 ns judged |
| first cell's Q at the judged edge | rising and falling |
| second cell before the judged edge | holding the first cell's old Q (keeps), or the other value (changes) |
| delays | from CLK to Q or D at half supply |

The second cell must capture the first cell's old Q. A Q that keeps must stay within a tenth of the supply of its value from 12.5 to 21 ns, and a Q that changes must end within a tenth of it at 21 ns.

The margin of a case is the first cell's clock to Q less the hold of a lone cell with the same clock slew, data sense, old value and load. The hold is the least delay of the D edge after CLK at which the cell still captures its value. The search runs in the same ngspice process as the pairs, which loads the models once per corner. Each of 4 rounds of its .control loop tries 7 delays evenly inside the bracket, first -2 to 2 ns, and keeps the step after the last delay that lost the value. The search fails unless both ends of its last bracket were simulated and lie within 1 ps.

The check fails on a wrong capture, on a margin under 20 ps, on a search that fails, and on a missing or failed measure. Its pending keys are misses:tests:race_CELL and misses:tests:extracted_race_CELL. A race run of one cell took about 8 to 10 minutes on this machine, with the two corners side by side.

### Margins

The table gives the margin in ps for each case, keeps and then changes. The 13-device circuit is the schematic before this change, on its schematic and on the extracted netlist of its layout in build/. A dash marks a case whose search failed.

| corner | clock slew | first Q | 13 devices, schematic | 13 devices, extracted | anshift_tspcdff_1 | anshift_tspcdff_2 |
|---|---|---|---|---|---|---|
| tt | 10 ps | rises | 46.7, -25.7 | 82.3, -14.5 | 98.6, 92.7 | 112.2, 106.3 |
| tt | 10 ps | falls | 344.9, 337.1 | 494.5, 488.6 | 337.9, 337.0 | 329.8, 329.7 |
| tt | 1.5 ns | rises | -, -440.8 | 56.6, -391.5 | 655.2, 609.3 | 691.1, 644.2 |
| tt | 1.5 ns | falls | 1245.0, 1239.2 | 1544.7, 1541.8 | 905.1, 903.1 | 909.0, 907.1 |
| ss | 10 ps | rises | 73.7, -69.1 | 129.2, -58.6 | 166.6, 157.8 | 193.4, 183.6 |
| ss | 10 ps | falls | 601.4, 581.8 | 870.4, 846.9 | 572.8, 571.8 | 543.6, 542.6 |
| ss | 1.5 ns | rises | -, -484.1 | 166.8, -395.9 | 731.8, 656.6 | 772.9, 697.7 |
| ss | 1.5 ns | falls | 1893.7, 1844.8 | 2268.4, 2209.8 | 1522.4, 1511.6 | 1504.9, 1496.1 |

The 13-device circuit fails wherever its first Q rises and the second cell must change, the second cell keeping 1. Where its first Q falls and the second cell must change, the second cell had already lost the same race at the edge before, so those cases fail too. On the schematic with a 1.5 ns clock slew, its second cell that keeps 0 also failed, Q rising to 0.696 V at tt and 0.268 V at ss, and the hold search found no delay that kept the value. Its extracted layout loses by 14.5 ps at tt with a 10 ps clock slew, where the first Q rises 106.6 ps after CLK and the hold is 121.1 ps.

Both new cells pass every case. The worst margin of anshift_tspcdff_1 is 92.7 ps at tt and 157.8 ps at ss, and of anshift_tspcdff_2 106.3 ps and 183.6 ps, each with a 10 ps clock slew, the first Q rising and the second cell changing. The figures come from `anshift schematic-check CELL --race` on the two cells and from runs of the same race deck on the 13-device schematic and its extracted netlist.

### Cost

| figure | 13 devices | anshift_tspcdff_1 |
|---|---|---|
| clock to Q, Q rising, tt and ss (ps) | 103, 157 | 129, 207 |
| clock to Q, Q falling, tt and ss (ps) | 236, 414 | 196, 327 |
| devices | 13 | 14 |
| total W (um) | 6.96 | 7.61 |
| gate W on CLK (um) | 1.68 | 1.68 |
| CLK capacitance at tt, D low and D high (fF) | 1.80, 1.67 | 1.80, 1.67 |

The delays are those of the transient bench below. MP8 fights qb as it falls until Q has risen, and Q rising is 26 ps later at tt and 50 ps at ss. Q falling gains from the removed keeper on y. The CLK capacitance is the charge drawn from an ideal CLK source over a 50 ps rising edge, divided by the supply, with D held, measured on the schematic in a deck that is not kept. No added device has its gate on CLK, so the clock load does not change. MP8 adds a gate on Q to the pMOS band and MN7 a device to the nMOS band. In area the change costs a site. The 13-device circuit routes in 12 sites (tests/test_generator.py), while the placer finds no 12-site placement of the 14-device circuit in which a path reaches every terminal, and the router draws it in 13 sites, one more than its goal. anshift_tspcdff_2 routes in 14 sites, one more than its goal, since the router found no selection in any 13-site placement.

## anshift_tspcdff_2 beside the kit

anshift_tspcdff_2 carries the output devices of sky130_fd_sc_hd__dfxtp_2, which drives Q with two pfet_01v8_hvt of 1.00 um and two nfet_01v8 of 0.65 um. The table gives clock to Q in ps at tt with 50 ps clock ramps for three loads, measured on the schematics and on the kit's spice netlists in a deck that is not kept.

| cell | Q rising, 5, 20, 50 fF | Q falling, 5, 20, 50 fF |
|---|---|---|
| anshift_tspcdff_1 | 129, 259, 513 | 196, 252, 350 |
| anshift_tspcdff_2 | 132, 201, 329 | 183, 216, 266 |
| sky130_fd_sc_hd__dfxtp_1 | 212, 324, 545 | 180, 231, 328 |
| sky130_fd_sc_hd__dfxtp_2 | 207, 264, 376 | 190, 221, 272 |

## Simulation before layout

`make schematic` runs `anshift schematic-check CELL` and `anshift schematic-check CELL --retention` on the cells that the Makefile lists. Each runs ngspice on the schematic at tt and ss with the kit's combined models, estimated diffusion areas and no wiring. The reports are build/schematic/CELL.txt and build/schematic/CELL_retention.txt.

The transient bench (benches/schematic/flip_flop_tran.sp) clocks the cell at 100 MHz with 50 ps ramps and 5 fF on Q, and captures 0 and 1 twelve times. D changes 1 ns after each edge. While CLK is low at 41 and 91 ns, D also pulses to its other value and back, so that a master latch turns over twice while its slave holds. The figures below are the same with and without these pulses.

| figure | _1 at tt | _1 at ss | _1_dh at tt | _1_dh at ss | _2 at tt | _2 at ss | _2_dh at tt | _2_dh at ss |
|---|---|---|---|---|---|---|---|---|
| captures correct, of 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| clock to Q, Q rising (ps) | 153 | 249 | 161 | 263 | 152 | 258 | 162 | 277 |
| clock to Q, Q falling (ps) | 258 | 436 | 269 | 455 | 234 | 377 | 237 | 381 |
| highest internal node (V) | x, 1.965 | x, 1.783 | x, 1.975 | x, 1.790 | x, 1.957 | x, 1.774 | x, 1.966 | x, 1.784 |
| lowest internal node (V) | x, -0.177 | e, -0.179 | x, -0.178 | e, -0.180 | x, -0.176 | b, -0.178 | b, -0.175 | b, -0.178 |
| MP2's source over its body (V) | 0.165 | 0.183 | 0.175 | 0.190 | 0.157 | 0.174 | 0.166 | 0.184 |

The check finds each clock-to-Q twice, with ngspice's `meas` and from the CLK and Q waveforms that the run writes, and fails where the two differ by more than 2 ps. It fails a pFET whose source rises more than 0.2 V over VPWR, an nFET whose source falls more than 0.4 V under VGND, and any device with more than 2.05 V between two terminals. These are the model validity bounds of the plan for an internal terminal. Both schematics meet them, and MN2 sees the most, 37 mV under the bound at tt.

## Retention probe

On the schematic, the retention probe runs at 100 C at tt and ss. It stops the clock high or low after capturing 1 or 0, turns D over 0.5 ns after the last edge, and watches Q for 2 us with a 1 ns maximum step. In all eight cases of both cells Q stayed within 10 % of the supply for the whole window. With the clock stopped high after a 1, y floats at 1.848 to 1.856 V at tt in anshift_tspcdff_1, while x crept from -0.128 to -0.086 V and keeps MN2 off.

The probe is not the retention bench of the specification, which is not built yet.

## Simulation after layout

`make extracted` runs `signoff extract` on each finished layout and then the transient and retention runs on build/extracted/CELL.spice, which holds Magic's wiring capacitance and keeps the schematic's net names. The reports are build/schematic/CELL_extracted.txt and CELL_extracted_retention.txt. The figures below come from the layouts of the negotiated-congestion router with short diffusion contacts, which run P built again from a clean clone.

| figure | _1 at tt | _1 at ss | _1_dh at tt | _1_dh at ss | _2 at tt | _2 at ss | _2_dh at tt | _2_dh at ss |
|---|---|---|---|---|---|---|---|---|
| captures correct, of 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 | 12 |
| clock to Q, Q rising (ps) | 153 | 249 | 161 | 263 | 152 | 258 | 162 | 277 |
| clock to Q, Q falling (ps) | 258 | 436 | 269 | 454 | 234 | 377 | 237 | 381 |
| highest internal node (V) | x, 1.965 | x, 1.783 | x, 1.975 | x, 1.790 | x, 1.957 | x, 1.774 | x, 1.966 | x, 1.784 |
| lowest internal node (V) | x, -0.177 | e, -0.179 | x, -0.178 | e, -0.180 | x, -0.176 | b, -0.178 | b, -0.175 | b, -0.178 |
| MP2's source over its body (V) | 0.165 | 0.183 | 0.175 | 0.190 | 0.157 | 0.174 | 0.166 | 0.184 |

Every extracted cell captures every value, every extracted retention run holds Q past the 2 us window in all eight cases, and every cell meets the internal bounds. The rising clock edge still lifts x, the node between MP2 and MN7, most, and MP2's source rises up to 0.190 V over its body, under the 0.2 V bound. With full-height li1 on every diffusion contact and route selection on CP-SAT, anshift_tspcdff_1 reached 0.230 V at tt and 0.244 V at ss, and its dh version 0.208 and 0.220 V.

### CLK wiring

The table sums the wiring capacitors on CLK in the netlists that `signoff extract` wrote, for the layouts of route selection on CP-SAT in run G and for those of the negotiated-congestion router with short diffusion contacts. The kit's sky130_fd_sc_hd__dfxtp_1 has 0.49 fF.

| cell | CLK wiring, run G (fF) | of it to x | of it to y | CLK wiring, now (fF) | of it to x | of it to y |
|---|---|---|---|---|---|---|
| anshift_tspcdff_1 | 1.38 | 0.26 | 0.36 | 0.96 | 0.11 | 0.14 |
| anshift_tspcdff_1_dh | 1.81 | 0.20 | 0.32 | 1.32 | 0.14 | 0.12 |
| anshift_tspcdff_2 | 0.98 | 0.12 | 0.14 | 0.98 | 0.11 | 0.11 |
| anshift_tspcdff_2_dh | 1.31 | 0.08 | 0.11 | 0.96 | 0.11 | 0.10 |

With li1 free over the bands, CLK no longer runs beside x for long, and its coupling into x in anshift_tspcdff_1 fell from 0.26 to 0.11 fF.

### Race after layout

`anshift schematic-check CELL --extracted --race` takes about 7 minutes a cell, so CI does not run it. It belongs to the race row of the characteriser, which is not built. It was run outside CI on the extracted netlists of the same layouts as run G, once for the hd cells and again, in run I's clone, for all four. Every cell passed every case, and the second run gave the hd cells the same margins as the first.

| cell | worst margin at tt (ps) | worst margin at ss (ps) |
|---|---|---|
| anshift_tspcdff_1 | 132.7 | 224.0 |
| anshift_tspcdff_1_dh | 130.1 | 217.6 |
| anshift_tspcdff_2 | 133.4 | 234.2 |
| anshift_tspcdff_2_dh | 129.0 | 223.8 |

Each worst case has a 10 ps clock slew, the first Q rising and the second cell changing. At tt in anshift_tspcdff_1, the first Q rises 141.5 ps after CLK and the hold is 8.8 ps.

## anshift_spdff_1, the static single-phase flip-flop

anshift_spdff_1 is a rising-edge D flip-flop clocked by CLK alone. It makes no inverted clock, and every node that holds a state is driven in every clock phase, so it keeps its value with the clock stopped in either phase. It has the ports of the TSPC cells and 22 devices, all with L = 0.15 um, of the same two types. The schematic is cells/anshift_spdff_1.cdl. It is compared with sky130_fd_sc_hd__dfxtp_1.

### Circuit

The cell is a master latch and a slave latch, each built from static gates, with four clocked devices in all.

| part | devices | function |
|---|---|---|
| data inverter | MP1, MN1 | makes db |
| master | MP2 to MP6, MN2 to MN6 | two cross-coupled OAI21 gates, m and mb. While CLK is low, MP2 feeds MP3 or MP4, so m becomes D inverted. While CLK is high, MN6 joins e and f, and each gate becomes an inverter of the other. |
| slave | MN7 to MN12, MP7, MP8 | a cross-coupled inverter pair, s and sb. While CLK is high, MN7 and MN8 pull s low when m is high, and MN9 and MN10 pull sb low when mb is high. |
| output inverter | MP9, MN13 | drives Q from sb |

| device | drain, gate, source | W (um) |
|---|---|---|
| MP1, MN1 | db, D, VPWR or VGND | 0.42, 0.65 |
| MP2 | p, CLK, VPWR | 1.00 |
| MP3, MP4 | m, D, p and mb, db, p | 0.42 |
| MP5, MP6 | m, mb, VPWR and mb, m, VPWR | 0.42 |
| MN2, MN3 | m, mb, e and e, D, VGND | 0.42 |
| MN4, MN5 | mb, m, f and f, db, VGND | 0.42 |
| MN6 | e, CLK, f | 0.42 |
| MN7, MN8 | s, CLK, k and k, m, VGND | 0.65 |
| MN9, MN10 | sb, CLK, j and j, mb, VGND | 0.65 |
| MN11, MN12 | s, sb, VGND and sb, s, VGND | 0.42 |
| MP7, MP8 | s, sb, VPWR and sb, s, VPWR | 0.42, 0.64 |
| MP9, MN13 | Q, sb, VPWR or VGND | 1.00, 0.65 |

No node toggles with the clock while D stays equal to Q, so the clock energy is almost only the charge of the four clocked gates. The slave is written against its own pull-ups, so a capture that changes Q draws a short contention current.

### Where the circuit comes from

The issue named "A Fully Static Topologically-Compressed 21-Transistor Flip-Flop With 75% Power Saving" and the 18-transistor single-phase clocked flip-flop as examples. No netlist of either could be read here, so this circuit was not copied from a paper. It was worked out for this library from the latch equations, in the spirit of the first paper's title: the clocked devices of each latch are shared by its two gates, so that the clock drives four gates and no internal clock net exists. Its netlist, sizes and figures are the project's own. It was chosen because it is static, holds with the clock stopped, needs no clock inverter, and passes the race case with a wide margin.

### Choices

| choice | reason |
|---|---|
| slave written by nMOS only | A first version had clocked pull-ups in the slave too, 24 devices. The rising clock edge lifted the nodes inside those pull-up stacks to 2.26 V at tt, 0.27 V over the body of the slave's five pMOS devices. |
| one clocked write device for each slave node | With one device shared by both writes, m and mb are both high for a moment when the master turns over while CLK is low, and that joined s and sb. In a probe deck that is not kept, with D pulsing in 10 ps edges while CLK was low, s dipped to 0.99 V at tt and 0.86 V at ss. With a device for each write, s stays above 1.75 and 1.56 V. |
| clocked write devices next to s and sb | With them at the rail and 0.65 um wide, the falling clock edge pushed k and j under VGND, and MN8 and MN10 saw 2.060 V between terminals at tt. At the rail and 0.42 um wide, clock to Q at tt grew from 121 to 152 ps for Q rising and from 212 to 220 ps for Q falling. |
| MP2 of 1.00 um, MP3 and MP4 of 0.42 um | A fast D edge while CLK is high turns MP3 off before MP4 turns on, and couples p over VPWR. In the 21-device version with MN1 of 0.84 um, MP2, MP3 and MP4 all of 0.64 um let p reach 2.013 V at tt. With these widths p peaks at 1.968 V. |
| MN1 of 0.65 um | A wide MN1 makes db fall sooner after D rises. In the 21-device version with MP2 of 0.42 um, p rose 0.208 V over its body at tt with MN1 of 0.42 um and 0.201 V with 0.65 um. With MP2 of 1.00 um, 0.65 um keeps p 0.168 V over it. A width of 0.84 um would take two fingers. |
| MP8 of 0.64 um | Q falls two stages after the write, when MP8 lifts sb against the output inverter's gates. With 0.42 um, clock to Q for Q falling was 212 ps at tt and 352 ps at ss. With 0.64 um it is 170 and 263 ps, and Q rising slows from 121 to 139 ps at tt. |

The figures of other versions come from runs of `anshift schematic-check` on trial schematics that are not kept, most of them made before the transient bench had its pulses while CLK is low.

### Simulation before layout

`make schematic` runs the transient, retention and race checks on this schematic as on the TSPC cells.

| figure | tt | ss |
|---|---|---|
| captures correct, of 12 | 12 | 12 |
| clock to Q, Q rising (ps) | 139 | 236 |
| clock to Q, Q falling (ps) | 170 | 263 |
| highest internal node (V) | p, 1.968 | p, 1.752 |
| lowest internal node (V) | j, -0.255 | j, -0.220 |
| largest voltage across a device (V) | 2.048, MN7 | 1.814, MN7 |
| retention, Q held in 4 cases for (ns) | more than 2000 | more than 2000 |
| race, worst margin (ps) | 270.8 | 456.8 |

Every figure meets its bound. MN7 comes closest, 2 mV under the 2.05 V bound at tt, when a D pulse while CLK is low pushes k under VGND while s is high. Each worst race margin has a 10 ps clock slew, the first Q rising and the second cell keeping its value. The hold is negative in every race case, -158.2 ps in that worst case at tt, since D takes more than 150 ps to turn the master over.

The clock energy and the D-to-Q delay of the specification wait for their benches. The cell was sized against trial decks that are not kept, which ran this schematic and the kit's unextracted spice netlist of dfxtp_1 at tt with 50 ps clock ramps. There the energy per clock cycle with D held was 9.1 fJ against 21.3 fJ, a ratio of 0.43, and the least D-to-Q delay was 299 ps against 263 ps for Q rising and 298 ps against 276 ps for Q falling, ratios of 1.13 and 1.08. At ss the ratios were 1.13 and 0.98. Of the 9.1 fJ, 9.07 fJ is the CLK pin's charge of 5.04 fC times 1.8 V, which matches 2.72 um of clocked gate width at about 1 fF per um.

### Layout

anshift_spdff_1 is not drawn. Its 13 nMOS devices need at least three strips, and the narrowest placement that the placer found takes 20 sites, against the area goal of 16 sites. The router found no routing in any placement tried. Each try below ended with CP-SAT's answer INFEASIBLE after the router's two rounds, and the nets that the relaxed selection left out.

| schematic | placements tried | sites | nets left out |
|---|---|---|---|
| this one | 5 | 21, 21, 22, 22, 22 | CLK with D, m, mb or sb in four, m, mb and sb in one |
| this one, with the placer searching 400 pairs instead of 64, the six placements with the most joined gate columns | 6 | 20, 21, 22, 22, 22, 22 | D, mb and sb in two, CLK with two or three of D, db, m, mb and sb in four |
| this one, the best placement at 26 sites | 1 | 26 | CLK, D, mb and sb |
| clocked slave devices at the rail, 0.42 um | 4 | 23 | CLK with two of D, m, mb and sb |
| one shared clocked slave device, 21 devices | 8 | 21 | CLK with m, mb or sb |

The runs called the generator's build on each schematic outside the Makefile, and were stopped after the placements listed. With eight rounds instead of two, the first three placements of this schematic gave the same answer, and the candidates did not grow past 440 for 11 nets, because the cap of 40 trees a net dropped the costlier trees that the rounds made. The router now keeps those trees. The first placement then grew from 416 to 509 candidates in two rounds and to 571 in six, and still had no selection. The Makefile therefore lists the cell only for the schematic stage.

The negotiated-congestion router with short diffusion contacts and gate contacts that move did not route this schematic either. Its build tried the placer's 15 placements, of 21, 22 and 23 sites, and in each the router still found two to fourteen pairs of nets that clashed after its 60 iterations. CLK, D, m, mb, s and sb appear in most of them, and the fewest were CLK with m and s, and s with sb (placement 7), and D with m, and mb with p (placement 15). The placement, with seven or eight nets over its busiest column, is the limit that the next change of the placer takes on.
