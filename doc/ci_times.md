# CI times

This page gives the wall time of each stage of `.ci/run` and of each signoff check, so that you can see how the 60-minute budget on two cores is spent as cells are added. From run G on, the library holds four drawn cells, anshift_tspcdff_1 and anshift_tspcdff_2 in the hd template and their dh versions. From run M on, CI characterises them at tt and ss.

## Runs

| run | commit | cores | HOME | total of `make test` |
|---|---|---|---|---|
| A | 91d4bf6 | 2 (`taskset -c 0,1` on an 8-core machine, so `nproc` gives 2) | empty | 213 s |
| B | a03f656 | 8 | empty | 218 s |
| C | 7a0ecb9 | 8 | empty | 334 s |
| D | 7a0ecb9 | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 362 s |
| E | 71a0ead | 8 | empty | 324 s |
| G | cc6fa2a | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 1856 s |
| I | c7b3ba0 | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 1503 s |
| L | c2b2cca | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 2364 s |
| M | 0f4c61b | 2 (`taskset -c 0,1` on an 8-core machine) | empty | stopped after 3531 s, in its characterisation stage |
| N | 2752d24 | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 4442 s |
| O | 7b0ee88 | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 2579 s |
| P | f96536c | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 2331 s |
| Q | 2110c04 | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 2387 s |

Each run started from a fresh clone of main with `CI=true bash .ci/run`. `.ci/run` prints each stage's time, and the signoff check times are the `seconds` of each check in build/signoff/anshift/report.json. Run B came before the stage that simulates the extracted layout. Runs C and D had no ../shared beside the clone, so signoff's lock check had nothing to compare and took no time. Run E had a copy of it there, as CI has, and its lock check passed. Its stages took 66, 74, 25, 70, 51, 1, 37 and 0 s in the order of the table below. Runs G, I and L had a copy there too, and ended with exit 0 and SIGNOFF OPEN. Run I added the schematic of anshift_spdff_1 to the schematic stage. While it ran, trial layouts of that cell ran on the other six cores. Run L had the other cores idle, yet its simulation, layout and signoff stages took 1.5 to 2 times as long as in run I. That holds for the layout of anshift_tspcdff_1 too, which the router change between the two runs does not touch. Run M characterised at a 10 ps step throughout. While it ran, characterisation runs took the other six cores, and a stray kill meant for them stopped its last two characterisation jobs, so it has no signoff stage. Run N had the other cores idle. It ended with exit 0 and SIGNOFF OPEN. Run O ran each characterisation deck in an ngspice process of its own. While it ran, layout and characterisation trials of the next change took three to six of the other cores. It ended with exit 0 and SIGNOFF OPEN, with the same items passing as in run N. Run P is the first with the negotiated-congestion router, short diffusion contacts and the layout code split by step, and the cells it draws are those of the README, anshift_tspcdff_1 in 12 sites and anshift_tspcdff_2 in 13. Its other cores were idle. It ended with exit 0 and SIGNOFF OPEN, with the area goals of anshift_tspcdff_1 and anshift_tspcdff_2 passing beside the items of run O. Run Q is the first whose searches stop within 1 ps or 2.5 % of their boundary at a 10 ps step, and whose second check runs on anshift_tspcdff_1 at tt and anshift_tspcdff_2 at ss. Two simulations of this change ran on two of the other cores during its first four minutes, and the other cores were idle after that. It ended with exit 0 and SIGNOFF OPEN, with lock, rebuilt and faults passing whole and every other check open on listed rows.

## Stages

| stage | run A (s) | run B (s) | run C (s) | run D (s) | run G (s) | run I (s) | run L (s) | run M (s) | run N (s) | run O (s) | run P (s) | run Q (s) | what it does |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| venv | 65 | 65 | 68 | 63 | 83 | 53 | 70 | 87 | 60 | 79 | 70 | 52 | makes .venv and installs lclayout, gdstk, klayout, liberty-parser, spicelib and pytest from PyPI, and OR-Tools up to run P |
| unit | 48 | 65 | 70 | 74 | 74 | 46 | 50 | 113 | 71 | 101 | 162 | 101 | the unit tests, of which the generator's 12-site test routes a 13-device flip-flop once |
| schematic | 19 | 25 | 27 | 25 | 816 | 875 | 1371 | 712 | 867 | 669 | 828 | 587 | the transient check, the retention probe and, from run G on, the race case of each hd schematic, two ngspice runs at a time up to run O and one per core from run P on. From run M on, the race case runs on anshift_spdff_1 alone. |
| library | 46 | 51 | 77 | 76 | 369 | 207 | 314 | 255 | 356 | 248 | 30 | 20 | technology files, dh site, fold, layout, finish, retarget and Magic views of every cell, one job per core from run G on |
| extracted | 22 | not in the run | 48 | 53 | 109 | 55 | 114 | 89 | 117 | 89 | 90 | 80 | `signoff extract` and the transient and retention runs on every extracted netlist |
| characterize | not in the run | not in the run | not in the run | not in the run | not in the run | not in the run | not in the run | stopped | 2415 | 845 | 927 | 1295 | eight characterisation jobs, two at a time, then the Liberty files, the Verilog models and the race deck |
| checks | not in the run | not in the run | 2 | 2 | 2 | 1 | 2 | not run | 29 | 33 | 35 | 116 | the retarget equivalence, device-set and rail checks, and from run M on the second check and the validity report, with a second check of anshift_tspcdff_2 at ss and one job per core from run Q on |
| signoff | 13 | 12 | 42 | 69 | 403 | 266 | 443 | not run | 527 | 515 | 189 | 136 | `signoff run signoff/anshift.toml`, with six planted faults from run C on and seven from run M on |
| pending | 0 | 0 | 0 | 0 | 0 | 0 | 0 | not run | 0 | 0 | 0 | 0 | prints signoff/pending |

In run G the race case takes about 6.5 minutes a cell, with its two corners side by side, and the schematic stage spends all but about 25 s of its time on it. Runs I and L ran the race case on three cells, anshift_spdff_1 among them, and the stage took 875 and 1371 s. build/ held 12 MB after runs C and D and 22 MB after run G.

## Characterisation on two cores

`anshift characterize` prints the time of each job's ngspice process. The table gives them for the two CI runs. Each job holds the table transient, the leakage operating points and the three search transients of one cell at one corner, and `make test` runs two jobs at a time.

| job | run M, 10 ps step (s) | run N, 20 ps step in the searches (s) | run O, a process per deck (s) | run P, the cells of the new router (s) | run Q, searches to 1 ps or 2.5 % at 10 ps (s) |
|---|---|---|---|---|---|
| anshift_tspcdff_1 tt | 514 | 636 | 215 | 201 | 242 |
| anshift_tspcdff_1 ss | 525 | 639 | 202 | 200 | 246 |
| anshift_tspcdff_2 tt | 572 | 492 | 223 | 219 | 304 |
| anshift_tspcdff_2 ss | 577 | 504 | 207 | 214 | 291 |
| anshift_tspcdff_1_dh tt | 620 | 645 | 185 | 221 | 375 |
| anshift_tspcdff_1_dh ss | 632 | 651 | 190 | 222 | 358 |
| anshift_tspcdff_2_dh tt | stopped | 596 | 222 | 264 | 354 |
| anshift_tspcdff_2_dh ss | stopped | 603 | 207 | 266 | 358 |

In runs M and N one ngspice process sourced all five decks of a job, and it read the kit's models more slowly for each deck it sourced (see "Characterisation", section "One job per cell and corner"). Most of those jobs' time went to reading the models, so the step made little difference between the two columns. In run O each deck has a process of its own, and the stage took 845 s against run N's 2415 s. In run O each job spent about 90 to 110 s in its table transient, about 10 s in its leakage operating points and about 50 to 65 s in each search transient, each process reading the models for about 8 s of it. In run Q the table transients took 64 to 103 s and the search transients 46 to 113 s, the longest at the 1.5 ns clock slew, since every search group now runs 11 or 12 rounds where it ran 5 to 10.

The architecture's budget for the stage is 10 to 20 minutes for 18 cells at two corners on two cores, about 33 to 67 s a job. A job of run O costs three to six times that, so 36 jobs of the present cells' size would take about 36 × 210 / 2 s, about an hour, and larger cells, such as the 52-device anshift_plat4_1, cost more in proportion. The searches take about three fifths of each job: each search group simulates its 16 copies in every round until the last of them is done, five to ten rounds, with a 3 ns clock-high window that a marginal capture needs. These would bring the stage back:

| step | what it saves |
|---|---|
| start each search of a dh cell from its hd cell's figure, which lies within about 10 % of it in the present tables, in a bracket of about 20 % | five to ten rounds become two or three for half the jobs |
| a 100 ps maximum step in the searches, where LTE control sets the step at the edges | in a trial on anshift_tspcdff_1 at tt with the code of run N, the search transients took 47 s against 75 s, and no constraint moved by more than its search resolution |
| characterise a cell again only when its extracted netlist or the characteriser changes, and take the figures of the others from the committed Liberty, which the rebuilt check compares | every job of an unchanged cell |
| run the CI on more cores | the stage scales with the count of cores |

build/ held 33M after runs N and O and 32M after run P.

## Synthesis on two cores

The generator and the retarget pass print their own time. From run P on, the negotiated-congestion router draws the cells with short diffusion contacts, and the library stage took 30 s against 248 s in run O.

| cell | sites | placement or split that routed | iterations | run P (s) |
|---|---|---|---|---|
| anshift_tspcdff_1 | 12 | placement 1 | 10 | 11 |
| anshift_tspcdff_1_dh | 7 dh sites | split 1 | 6 | 7 |
| anshift_tspcdff_2 | 13 | placement 1 | 12 | 13 |
| anshift_tspcdff_2_dh | 11 dh sites | split 2 | 3 | 10 |

The next table gives the times of route selection on CP-SAT in runs G, I and L, which made the same layouts. Run I took 0.5 to 0.6 times run G's time for each cell, also on two cores. The layout times include placement and the failed placements before the one that routed.

| cell | sites | placements tried | run G (s) | run I (s) | run L (s) |
|---|---|---|---|---|---|
| anshift_tspcdff_1 | 13 | 1 | 20 | 12 | 18 |
| anshift_tspcdff_1_dh | 8 dh sites | 4 splits | 133 | 67 | 91 |
| anshift_tspcdff_2 | 14 | 9 | 330 | 185 | 282 |
| anshift_tspcdff_2_dh | 9 dh sites | 2 splits | 32 | 17 | 25 |

A placement that finds no selection costs 30 to 50 s. anshift_tspcdff_2 spends most of its time on eight 13-site placements, each of which left CLK out. Before run G, the maze router laid out the 13-device anshift_tspcdff_1 in 65 s and retargeted it in 7 s on two cores, in run D's clone.

## Signoff checks

| check | run C (s) | run D (s) | run G (s) | run I (s) | check | run C (s) | run D (s) | run G (s) | run I (s) |
|---|---|---|---|---|---|---|---|---|---|
| lock | 0.0 | 0.0 | 0.0 | 0.0 | routed | 0.0 | 0.0 | 0.0 | 0.0 |
| drc | 10.4 | 12.1 | 12.8 | 7.4 | logic | 1.8 | 0.6 | 0.9 | 0.8 |
| abutment | 14.2 | 17.7 | 26.2 | 14.6 | liberty | 0.9 | 0.6 | 0.7 | 0.6 |
| lvs | 2.2 | 2.3 | 5.5 | 3.3 | arcs | 1.7 | 0.8 | 0.7 | 0.3 |
| pex | 2.2 | 2.2 | 5.5 | 3.3 | spec | 0.1 | 0.2 | 0.2 | 0.1 |
| lef | 2.7 | 4.0 | 5.4 | 2.3 | rebuilt | 2.0 | 1.3 | 1.4 | 1.4 |
| original | 2.0 | 3.0 | 4.0 | 1.7 | goals | 0.0 | 0.0 | 0.0 | 0.0 |
| faults | 26.4 | 49.9 | 374.5 | 250.0 | | | | | |

| check | run O (s) | run P (s) | run Q (s) | check | run O (s) | run P (s) | run Q (s) |
|---|---|---|---|---|---|---|---|
| lock | 0.2 | 0.9 | 0.1 | routed | 0.0 | 0.0 | 0.0 |
| drc | 13.0 | 12.0 | 12.6 | logic | 83.0 | 73.4 | 62.2 |
| abutment | 78.6 | 30.4 | 20.1 | liberty | 4.5 | 3.8 | 4.1 |
| lvs | 4.3 | 4.7 | 4.6 | arcs | 105.2 | 102.5 | 75.7 |
| pex | 4.3 | 4.6 | 4.6 | spec | 75.7 | 93.8 | 60.4 |
| lef | 5.4 | 4.8 | 5.3 | rebuilt | 4.0 | 3.6 | 4.0 |
| original | 4.0 | 4.0 | 3.8 | goals | 0.0 | 0.0 | 0.0 |
| faults | 408.1 | 83.5 | 58.1 |  |  |  |  |

Each of the six faults rebuilds anshift_tspcdff_1_dh from the hd placement already built, rather than laying the hd cell out again. With the maze router that took about 7 s. With route selection it takes about 2 minutes on two cores, since three 7-site splits fail before the 8-site one routes, and faults is now the longest check. The checks with no Liberty, bench or block to judge fail at once, so their times are not yet a guide. With the negotiated-congestion router the dh cell's rebuild takes about 7 s again, and the faults check took 84 s in run P against 408 s in run O.

## Budget

Run Q took 40 minutes of the 60 on two cores, 22 of them in the characterisation stage, 6 more than run P for the longer searches, and 10 in the schematic stage. Run P took 39 minutes of the 60 on two cores, 15 of them in the characterisation stage and 23 in the other stages together, 14 of those in the schematic stage, nearly all in the race case of the anshift_spdff_1 schematic. Run O took 43 minutes, 14 of them in the characterisation stage, against the plan's 10 to 20 for all 18 cells. Run N, which sourced every deck of a job from one process, took 74 minutes. The section "Characterisation on two cores" names what would bring the stage back within the plan as cells are added, and the race case of the anshift_spdff_1 schematic, 11 to 14 minutes of the schematic stage, goes once that cell is drawn and the race deck holds it.

Run G took 31 minutes of the 60 on two cores, run I, with the race case of a third schematic, 25 minutes, and run L 39 minutes. In run L the faults check took 417 s. The plan's stage estimates add up to 48 minutes for the whole library, 20 of them for characterisation, which is not built. At run G's rates, the race case of the six flip-flops of the plan would take about 40 minutes, and the layout and retarget of a cell and its dh version 2.5 to 6 minutes. To stay within the budget as cells are added, the race case must move into the characteriser's runs, which simulate the same netlists, and the router must fail a placement sooner than route selection did. The negotiated-congestion router fails a placement of a 14-device cell after its 60 iterations in 7 to 20 s on one core, and in a trial it failed each of 15 placements of the 22-device anshift_spdff_1 in about 80 s on one core.
