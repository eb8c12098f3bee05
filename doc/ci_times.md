# CI times

This page gives the wall time of each stage of `.ci/run` and of each signoff check, so that you can see how the 60-minute budget on two cores is spent as cells are added. The library holds two drawn cells, anshift_tspcdff_1 in the hd template and anshift_tspcdff_1_dh in the dh template, and no characterisation yet.

## Runs

| run | commit | cores | HOME | total of `make test` |
|---|---|---|---|---|
| A | 91d4bf6 | 2 (`taskset -c 0,1` on an 8-core machine, so `nproc` gives 2) | empty | 213 s |
| B | a03f656 | 8 | empty | 218 s |
| C | 7a0ecb9 | 8 | empty | 334 s |
| D | 7a0ecb9 | 2 (`taskset -c 0,1` on an 8-core machine) | empty | 362 s |
| E | 71a0ead | 8 | empty | 324 s |

Each run started from a fresh clone of main with `CI=true bash .ci/run`. `.ci/run` prints each stage's time, and the signoff check times are the `seconds` of each check in build/signoff/anshift/report.json. Run B came before the stage that simulates the extracted layout. Runs C and D had no ../shared beside the clone, so signoff's lock check had nothing to compare and took no time. Run E had a copy of it there, as CI has, and its lock check passed. Its stages took 66, 74, 25, 70, 51, 1, 37 and 0 s in the order of the table below.

## Stages

| stage | run A (s) | run B (s) | run C (s) | run D (s) | what it does |
|---|---|---|---|---|---|
| venv | 65 | 65 | 68 | 63 | makes .venv and installs lclayout, gdstk, klayout and pytest from PyPI |
| unit | 48 | 65 | 70 | 74 | the unit tests, of which the generator's 12-site test lays the flip-flop out once |
| schematic | 19 | 25 | 27 | 25 | the schematic check and the retention probe, four ngspice runs, two at a time |
| library | 46 | 51 | 77 | 76 | technology files, dh site, fold, layout, finish, retarget and Magic views of both cells |
| extracted | 22 | not in the run | 48 | 53 | `signoff extract` and the same ngspice runs on both extracted netlists |
| checks | not in the run | not in the run | 2 | 2 | the retarget equivalence, device-set and rail checks |
| signoff | 13 | 12 | 42 | 69 | `signoff run signoff/anshift.toml`, with six planted faults from run C on |
| pending | 0 | 0 | 0 | 0 | prints signoff/pending |

The layout of anshift_tspcdff_1 took 65 s and the retarget pass 7 s on two cores in run D's clone. Neither gains from more cores, which is why runs C and D take about as long. build/ held 12 MB after runs C and D.

## Signoff checks in runs C and D

| check | run C (s) | run D (s) | check | run C (s) | run D (s) |
|---|---|---|---|---|---|
| lock | 0.0 | 0.0 | routed | 0.0 | 0.0 |
| drc | 10.4 | 12.1 | logic | 1.8 | 0.6 |
| abutment | 14.2 | 17.7 | liberty | 0.9 | 0.6 |
| lvs | 2.2 | 2.3 | arcs | 1.7 | 0.8 |
| pex | 2.2 | 2.2 | spec | 0.1 | 0.2 |
| lef | 2.7 | 4.0 | rebuilt | 2.0 | 1.3 |
| original | 2.0 | 3.0 | goals | 0.0 | 0.0 |
| faults | 26.4 | 49.9 | | | |

Each of the six faults rebuilds the dh cell from the hd placement already built, in about 7 s, rather than laying the hd cell out again. The checks with no Liberty, bench or block to judge fail at once, so their times are not yet a guide. The stage estimates of the plan add up to 48 minutes on two cores for the whole library, 20 of them for characterisation, which is not built.
