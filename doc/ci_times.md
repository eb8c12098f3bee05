# CI times

This page gives the wall time of each stage of `.ci/run` and of each signoff check, so that you can see how the 60-minute budget on two cores is spent as cells are added. The library holds one drawn cell, anshift_tspcdff_1 in the hd template, and no characterisation yet.

## Runs

| run | commit | cores | HOME | total of `make test` |
|---|---|---|---|---|
| A | 8819f55 | 2 (`taskset -c 0,1` on an 8-core machine, so `nproc` gives 2) | empty | 212 s |
| B | a03f656 | 8 | empty | 218 s |

Each run started from a fresh clone of main with `CI=true bash .ci/run`. `.ci/run` prints each stage's time, and the signoff check times are the `seconds` of each check in build/signoff/anshift/report.json.

## Stages

| stage | run A (s) | run B (s) | what it does |
|---|---|---|---|
| venv | 65 | 65 | makes .venv and installs lclayout, gdstk, klayout and pytest from PyPI |
| unit | 50 | 65 | the unit tests, of which the generator's 12-site test lays the flip-flop out once |
| schematic | 23 | 25 | the schematic check and the retention probe, four ngspice runs, two at a time |
| library | 58 | 51 | technology file, fold, layout, finish and Magic views of anshift_tspcdff_1 |
| signoff | 16 | 12 | `signoff run signoff/anshift.toml` |
| pending | 0 | 0 | prints signoff/pending |

The layout step (about 55 s of one core) does not gain from more cores, which is why runs A and B take about as long. build/ held 4.1 MB after run A.

## Signoff checks in run A

| check | s | check | s |
|---|---|---|---|
| lock | 0.1 | routed | 0.0 |
| drc | 9.5 | logic | 0.6 |
| abutment | 14.0 | liberty | 0.4 |
| lvs | 2.1 | arcs | 0.3 |
| pex | 2.1 | spec | 0.1 |
| lef | 2.5 | rebuilt | 0.2 |
| original | 1.9 | goals | 0.0 |

The checks with no layout, Liberty, bench or block to judge fail at once, so their times are not yet a guide. The stage estimates of the plan add up to 48 minutes on two cores for the whole library, 20 of them for characterisation, which is not built.
