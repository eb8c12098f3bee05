# CI times

This page gives the wall time of each stage of `.ci/run` and of each signoff check, so that you can see how the 60-minute budget on two cores is spent as cells are added. The library holds one drawn cell, anshift_tspcdff_1 in the hd template, and no characterisation yet.

## Runs

| run | commit | cores | HOME | total of `make test` |
|---|---|---|---|---|
| A | 91d4bf6 | 2 (`taskset -c 0,1` on an 8-core machine, so `nproc` gives 2) | empty | 213 s |
| B | a03f656 | 8 | empty | 218 s |

Each run started from a fresh clone of main with `CI=true bash .ci/run`. `.ci/run` prints each stage's time, and the signoff check times are the `seconds` of each check in build/signoff/anshift/report.json. Run B came before the stage that simulates the extracted layout.

## Stages

| stage | run A (s) | run B (s) | what it does |
|---|---|---|---|
| venv | 65 | 65 | makes .venv and installs lclayout, gdstk, klayout and pytest from PyPI |
| unit | 48 | 65 | the unit tests, of which the generator's 12-site test lays the flip-flop out once |
| schematic | 19 | 25 | the schematic check and the retention probe, four ngspice runs, two at a time |
| library | 46 | 51 | technology file, fold, layout, finish and Magic views of anshift_tspcdff_1 |
| extracted | 22 | not in the run | `signoff extract` and the same four ngspice runs on the extracted netlist |
| signoff | 13 | 12 | `signoff run signoff/anshift.toml` |
| pending | 0 | 0 | prints signoff/pending |

The layout step (about 45 to 55 s of one core) does not gain from more cores, which is why runs A and B take about as long. build/ held 5.9 MB after run A.

## Signoff checks in run A

| check | s | check | s |
|---|---|---|---|
| lock | 0.6 | routed | 0.0 |
| drc | 8.2 | logic | 1.0 |
| abutment | 11.7 | liberty | 0.8 |
| lvs | 2.2 | arcs | 0.6 |
| pex | 2.1 | spec | 0.4 |
| lef | 2.6 | rebuilt | 0.7 |
| original | 2.3 | goals | 0.0 |

The checks with no layout, Liberty, bench or block to judge fail at once, so their times are not yet a guide. The stage estimates of the plan add up to 48 minutes on two cores for the whole library, 20 of them for characterisation, which is not built.
