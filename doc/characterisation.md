# Characterisation

You run `anshift characterize CELL --corner CORNER` to measure one drawn flip-flop at one corner in ngspice. It writes the figures that the Liberty and Verilog views are made from. It reads the netlist that `signoff extract` writes (build/extracted/CELL.spice), with the wiring capacitors that Magic extracts, and the kit's combined models (libs.tech/combined, the corner's section of sky130.lib.spice). signoff's logic, liberty and arcs checks simulate the same netlist with the same models.

## Running it

| command | what it does | writes |
|---|---|---|
| `make characterize` | characterises every drawn cell at tt and ss, one job per cell and corner, then writes the views and the race deck. `make test` runs it with one job per core. | build/characterize/CELL/CORNER/figures.json |
| `anshift characterize CELL --corner tt` | one cell at one corner | build/characterize/CELL/tt/ |
| `anshift liberty CELLS --corner tt` | the Liberty file of a corner from the figures | build/lib/anshift_tt.lib |
| `anshift verilog CELLS --lib build/lib/anshift_tt.lib` | the Verilog models, with specify values from the Liberty file | build/views/verilog/CELL.v |
| `anshift race-bench CELLS` | the race deck of the drawn flip-flops from every corner's Liberty file | build/race/race.sp |
| `anshift second-check CELL --corner CORNER` | the second simulations and hand calculations of one cell at one corner | build/second_check/ |
| `make publish` | copies the Liberty files, the Verilog models and the race deck over the committed ones | views/lib, views/verilog, benches/race |

The corners are those of the specification.

| corner | models | supply (V) | temperature (C) |
|---|---|---|---|
| tt | tt | 1.80 | 25 |
| ss | ss | 1.60 | 100 |

## One job per cell and corner

Each job runs five decks one after another in its own run folder, each deck in one ngspice process in batch with one thread. A deck's .control section runs its measurements in turn, and each transient holds many copies of the cell, each with its own supply source so that its energy can be read alone.

| deck | copies | what it measures |
|---|---|---|
| tables.sp | 25 delay copies (5 input slews by 5 loads), 10 clock copies, 10 data copies, 8 leakage copies, in one 27 ns transient | clock-to-Q delay and output slew of both Q edges, the internal energy of Q, CLK and D, the charge into CLK and D, and the node voltages of each leakage state |
| leakage.sp | one copy per leakage state | an operating point at a gmin of 1e-15 S, started from node voltages of the table transient |
| search_0.sp, search_1.sp, search_2.sp | one copy per setup, hold or pulse-width search at one clock slew, 16 each | one candidate per search each round, moved by `alter` on the copy's PWL sources |

The table run writes the leakage deck's starting node voltages, and Python writes each search deck with the table run's clock to Q in it. Each deck runs in a process of its own, since one ngspice process reads the kit's models again for every deck it sources and each read takes longer than the one before. A process that sourced the leakage deck three times took 7.4, 24.6 and 47.8 s to read it. With the code of run N, which sourced all five decks from one process, anshift_tspcdff_1 at tt took 495 s on one core, of which its transients took 144 s. Every transient takes a 10 ps maximum step. At 20 ps signoff's arcs check found the fall transition at small loads up to 16 % long, and the setup of D rising of anshift_tspcdff_1 at tt and 1.5 ns slews came out 6 ps short. Each search deck loops over rounds until all of its searches are done or the round count reaches 16, and a search deck at a short clock slew runs a shorter transient than one at 1.5 ns.

Every raw file is scanned for model validity by the process that wrote it and then deleted (see Model validity below). The searches print one line per copy and round, and Python judges each search again from these lines, so a search that ngspice stopped early is refused rather than reported.

## Grids and thresholds

Thresholds and table styles follow the kit's sky130_fd_sc_hd Liberty files.

| item | value |
|---|---|
| delay threshold | 50 % of the supply on input and output |
| slew thresholds | 20 % and 80 %, slew_derate_from_library 1 |
| input waveform | linear ramp from rail to rail lasting slew / 0.6 |
| input slew index (delays, energies) | 0.01, 0.04, 0.15, 0.5, 1.5 ns |
| load index | 5 points, geometric from 0.5 fF to 0.08 pF per um of the Q pull-up pFET's width (80 fF for _1, 160 fF for _2) |
| constraint slew index (setup, hold, pulse width) | 0.01, 0.5, 1.5 ns on both clock and data |
| maximum time step | 10 ps, Gear integration |
| load of the search copies | 0.5 fF |
| units | ns, pF, pJ, nW, V |

## Setup, hold and pulse width

A setup or hold candidate passes only if all of these hold, after the cell captured the other value at an earlier edge:

| condition | bound |
|---|---|
| clock-to-Q | at most 10 % over the table copy's clock-to-Q at the same clock slew and the least load |
| Q crossings after the measured edge | one, with no second transition |
| Q at the end of the window | within 10 % of the supply of the captured value |
| window | from the measured edge through 3 ns of CLK high, the falling clock edge and at least 1 ns after it, to the end of the group's transient |

The last two rows carry case 1 of "Cases from a second review of the plan", "hold overwritten by the pulsed latch". A candidate that captures the value and then loses it fails. CLK stays high for 3 ns, as in the race deck, because a marginal capture can turn back while CLK is high. The copy has no second rising edge, so the window stops short of the next active edge that the case names, and captures do turn back later than the window. With CLK high well past it, as at the specification's lowest clock of 10 MHz, every drawn cell at tt and ss loses a 1 captured at the Liberty hold of D falling, so for such clocks that hold is optimistic.

| search | bracket, with reach R = 0.4 ns plus 20 % of the clock and data ramps |
|---|---|
| setup | -0.5 R to 1.5 R |
| hold | -1.5 R to 0.75 R |
| pulse width, high and low, for Q rising and for Q falling | one clock ramp plus 1 ps to 0.8 ns plus 1.5 clock ramps |

Each search takes the bottom of its bracket to fail and the top to pass, and halves the bracket each round. The Liberty value is the least passing candidate above the greatest failing one, so it lies on the safe side of the boundary that the search's own transient finds. A pulse-width copy keeps CLK 2 ns in the phase before its measured pulse, low before a high pulse and high before a low one, so that this phase does not limit the width, and its D takes the new value 2.5 ns before the pulse. A pulse-width search tries the narrowest full-swing pulse first, and a cell that passes there gets that width, since no narrower pulse reaches the rail at that slew. The Liberty pulse width is the wider of the two Q edges.

| search | stops once the bracket is no wider than |
|---|---|
| setup, hold | 1 ps or 2.5 % of the bracket's end nearer zero, half the allowance of 2 ps or 5 % within which the Liberty must re-simulate |
| pulse width | 3 ps or 3 % of the clock ramp |

The other half of the allowance leaves room for a second simulation with another step or reference copy. Where clock to Q grows slowly with the setup, a step changes the boundary by more than that: the setup of D rising of anshift_tspcdff_2 at ss and 10 ps slews is 64.3 ps at the 10 ps step, and a search of the same copy at a 1 ps step gives 77.0 ps, since there clock to Q grows only 0.13 ps for each ps less of setup. A sweep of that entry with the second check's own reference copy at a 5 ps step gives 65.9 ps, within the allowance, since a fraction of a ps in the reference clock to Q moves that entry as far, so the second check has no row there. Against searches of the same copies at a 2 ps step, 2 of the 36 setup and hold entries of anshift_tspcdff_1 at tt, and 2 of anshift_tspcdff_2 at ss, lie past the allowance, each a setup of D rising on the unsafe side. signoff/pending lists the step as misses:characterize:time_step.

## Energy, capacitance and leakage

| figure | how it is taken |
|---|---|
| Q internal energy | the charge from the copy's VPWR over the window of the edge, times the supply, less the load's C V squared on a rising Q and the mean leakage over the window |
| CLK internal energy | the same from the clock copies, whose D stays at 0 or at 1 so that Q never moves, the mean of both levels |
| D internal energy | the same from the data copies, whose clock stops high or low while D rises and falls, the mean of both clock levels |
| pin capacitance | the charge into the pin over its edge divided by the supply, mean of all slews, rise and fall kept apart |
| leakage | the power from all sources of each (CLK, D, Q) state at an operating point with gmin 1e-15 S, started from the node voltages of the table transient at 6 ns, 2 ns after the latest input change of any state |

ngspice's default gmin of 1e-12 S adds more than the devices' own leakage, so the operating point runs at 1e-15 S. The operating point stops Newton at abstol 1e-9 A and vntol 1e-5 V, as signoff's leakage deck does. At ngspice's tighter defaults a node that floats between off devices moves towards a level it reaches only after microseconds, and the state's leakage moves with it.

In a TSPC cell the stored level sits on dynamic nodes, so an operating point does not hold every state. A state whose Q leaves its level at the operating point has no leakage_power group in the Liberty file, figures.json lists it under leakage_lost_states, and cell_leakage_power is the mean of the states that hold.

## Model validity

The schematic checks, the extracted checks, the characterisation and the second check write each run's raw file with the nodes of every anshift device saved, and the run's own process scans it against tech/device_limits.toml and deletes it. `make checks` runs `anshift validity-report`, which reads every recorded scan in build/checks/validity, prints a table of them and fails on any failed scan that signoff/pending does not list as a miss. signoff runs the race deck itself, and that run is not scanned.

## Second simulations

signoff simulates delays and slews again within 5 %, but it checks a constraint only for working at the stated value and failing 30 % short of it, and pin capacitance, energy and leakage only within a factor of 1.35. The race deck compares hold, and `anshift second-check CELL --corner CORNER` compares the other kinds with a second simulation or a hand calculation. `make checks` runs it on anshift_tspcdff_1 at tt and anshift_tspcdff_2 at ss.

| figure | cell and corner | second value | bound |
|---|---|---|---|
| hold | every drawn cell, tt and ss | the race deck's lone cells, whose D turns back at the Liberty hold and must keep the captured value, and the race pairs, whose margin must be 20 ps or more | kept, and 20 ps |
| setup, both D edges, at CLK 10 ps and D 500 ps, and D rising at CLK and D 1.5 ns | anshift_tspcdff_1, tt | a sweep of the data edge round the Liberty value, one copy per candidate | within 2 ps or 5 % |
| hold, D rising, at CLK and D 1.5 ns | anshift_tspcdff_2, ss | the same sweep | within 2 ps or 5 % |
| CLK high pulse at 10 ps, the wider Q edge | anshift_tspcdff_2, ss | a sweep of the pulse width of each Q edge, with CLK low 10 ns before the pulse | within 2 ps or 5 % |
| CLK and D capacitance | anshift_tspcdff_1, tt | gate and wiring capacitance on the pin from the extracted netlist and the corner's model cards | within 30 % |
| CLK internal energy, rise plus fall, at 10 ps | anshift_tspcdff_1, tt | C V squared of the nodes that swing more than half the supply in one clock cycle, D held at each level | within 40 % |
| leakage of each state | anshift_tspcdff_1, tt | a separate transient and operating point at ngspice's default tolerances | within 35 % |

A sweep re-simulates a constraint by the rule of section "Setup, hold and pulse width", with a reference copy of its own, whose D takes its new value 3 ns or more before the clock edge, in place of the table copy. Its copies span the Liberty value's allowance, 5 % of it or 2 ps, in quarter steps from two allowances below the value to one above it, and the sweep takes the least passing value above the greatest failing one. A pulse-width sweep takes the wider of the two Q edges, as the Liberty does, and its reference pulse stays high for 3 ns. A sweep that passes at every copy, or fails at the top one, gives no value, and its row fails.

A row that misses fails `make checks` unless signoff/pending lists it as `misses:second-check:CELL/CORNER/FIGURE`, and a listed row that passes fails too. The report goes to build/second_check/CELL_CORNER.md with the parts of each hand calculation.

## Figures

The tables give each cell's figures at the first entry of each table, 10 ps input slews and 0.5 fF on Q, beside the kit's sky130_fd_sc_hd Liberty value of dfxtp_1 or dfxtp_2 at the same corner and entry. A dh cell is listed beside its hd cell. The figures come from views/lib as committed with this page, made by `make characterize` on eight cores, which run Q rebuilt from a clean clone (see "CI times"). Leakage is the mean over the states whose Q holds at the operating point, against the kit's cell_leakage_power. At tt the four states with Q high are lost in every cell. At ss the _1 cells lose the two with CLK and Q high, and the _2 cells all four with Q high.

| tt, 10 ps slews, 0.5 fF | tspcdff_1 | tspcdff_1_dh | dfxtp_1 | tspcdff_2 | tspcdff_2_dh | dfxtp_2 |
|---|---|---|---|---|---|---|
| clock to Q, Q rising (ps) | 100.4 | 107.7 | 269.2 | 116.0 | 124.1 | 279.2 |
| clock to Q, Q falling (ps) | 223.2 | 234.1 | 265.2 | 208.2 | 209.7 | 279.6 |
| setup, D rising (ps) | 1.19 | 3.57 | 50.8 | 8.34 | 6.35 | 55.7 |
| setup, D falling (ps) | 292.3 | 292.3 | 103.3 | 314.5 | 282.8 | 105.8 |
| hold, D rising (ps) | 26.7 | 25.3 | -28.5 | 26.2 | 23.5 | -28.5 |
| hold, D falling (ps) | -186.5 | -182.9 | -46.8 | -193.6 | -179.3 | -39.5 |
| CLK high pulse (ps) | 137.5 | 142.2 | 168.7 | 132.0 | 132.0 | 178.6 |
| CLK low pulse (ps) | 265.2 | 266.8 | 208.2 | 284.2 | 255.8 | 209.3 |
| CLK capacitance (fF) | 2.76 | 3.11 | 1.79 | 2.76 | 2.74 | 1.79 |
| D capacitance (fF) | 1.7 | 1.71 | 1.68 | 1.83 | 1.75 | 1.68 |
| CLK energy, rise plus fall (fJ) | 15.0 | 15.4 | 40.5 | 14.9 | 14.4 | 40.5 |
| leakage, mean of the states given (pW) | 4.99 | 4.99 | 8.44 | 7.7 | 7.7 | 8.44 |

| ss, 10 ps slews, 0.5 fF | tspcdff_1 | tspcdff_1_dh | dfxtp_1 | tspcdff_2 | tspcdff_2_dh | dfxtp_2 |
|---|---|---|---|---|---|---|
| clock to Q, Q rising (ps) | 174.6 | 188.0 | 565.7 | 206.5 | 222.2 | 584.9 |
| clock to Q, Q falling (ps) | 385.5 | 403.7 | 523.4 | 341.7 | 342.5 | 550.4 |
| setup, D rising (ps) | 7.55 | 13.1 | 122.8 | 64.3 | 34.2 | 135.7 |
| setup, D falling (ps) | 498.8 | 495.6 | 260.2 | 533.8 | 482.9 | 265.7 |
| hold, D rising (ps) | 44.1 | 41.9 | -67.6 | 42.3 | 37.8 | -67.6 |
| hold, D falling (ps) | -327.6 | -327.6 | -96.9 | -338.4 | -316.9 | -82.2 |
| CLK high pulse (ps) | 255.0 | 266.8 | 375.2 | 227.4 | 226.6 | 395.0 |
| CLK low pulse (ps) | 454.4 | 457.6 | 454.3 | 489.9 | 441.0 | 460.9 |
| CLK capacitance (fF) | 2.69 | 3.05 | 1.66 | 2.7 | 2.68 | 1.66 |
| D capacitance (fF) | 1.65 | 1.66 | 1.58 | 1.78 | 1.7 | 1.56 |
| CLK energy, rise plus fall (fJ) | 11.7 | 12.1 | 32.5 | 11.7 | 11.4 | 32.5 |
| leakage, mean of the states given (pW) | 84.1 | 84.1 | 14652 | 17.6 | 17.6 | 15388 |

The TSPC cells launch Q rising about twice as fast as dfxtp, at the price of a CLK pin about twice as large and a long setup for D falling. For D falling the window in which D must be stable, setup plus hold, is 106 ps at tt against 57 ps for dfxtp_1, and for D rising it is 28 ps against 22 ps. The kit's columns are its own Liberty values, made with other models than the installed ones, so they do not rank energy or leakage. On the installed models anshift_tspcdff_1 and anshift_tspcdff_1_dh fail the specification's clock-energy and D-to-Q rows against dfxtp_1 at tt and ss.

## Second checks

`make checks` gave these rows on the Liberty files committed with this page.

| cell, corner | figure | characteriser | second | bound | result |
|---|---|---|---|---|---|
| anshift_tspcdff_1, tt | setup, D rising, CLK 10 ps, D 500 ps | 34.0 ps | 33.5 ps | within 2 ps | pass |
| anshift_tspcdff_1, tt | setup, D falling, CLK 10 ps, D 500 ps | 480.9 ps | 480.9 ps | within 24 ps | pass |
| anshift_tspcdff_1, tt | setup, D rising, CLK and D 1.5 ns | 6.2 ps | 5.7 ps | within 2 ps | pass |
| anshift_tspcdff_2, ss | hold, D rising, CLK and D 1.5 ns | 305.6 ps | 305.6 ps | within 15.3 ps | pass |
| anshift_tspcdff_2, ss | CLK high pulse, CLK 10 ps | 227.4 ps | 227.4 ps, Q falling | within 11.4 ps | pass |
| anshift_tspcdff_1, tt | CLK capacitance, rise and fall | 2.75 and 2.76 fF | 3.55 fF | within 30 % | pass, ratio 0.78 |
| anshift_tspcdff_1, tt | D capacitance, rise and fall | 1.73 and 1.67 fF | 2.05 fF | within 30 % | pass, ratio 0.84 and 0.81 |
| anshift_tspcdff_1, tt | CLK energy, rise plus fall, D held | 14.96 fJ | 11.63 fJ | within 40 % | pass, ratio 1.29 |
| anshift_tspcdff_1, tt | leakage, !CLK&!D&!Q, !CLK&D&!Q, CLK&!D&!Q | 2.99, 3.04, 6.94 pW | the same | within 35 % | pass |
| anshift_tspcdff_1, tt | leakage, CLK&D&!Q | 6.97 pW | 13.05 pW | within 35 % | miss, listed in signoff/pending |
| anshift_tspcdff_1, tt | leakage, the four states with Q high | left out | lost | lost in both | pass |

The hand calculation takes the full gate oxide capacitance, so it reads 19 to 29 % over the charge that the characteriser measures. The energy calculation counts only the nodes that swing more than half the supply, so it leaves out x and e, which swing about 0.4 V each cycle. The leakage miss is the floating node x: the second check's operating point runs at ngspice's default tolerances, and the characteriser's at signoff's.
