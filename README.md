# anshift

anshift is a library of sequential standard cells for SKY130 and the Python tool that makes them. Each cell is laid out from its transistor netlist on the sky130_fd_sc_hd grid (2.72 um high, site unithd), and then retargeted to a double-height 5.44 um version with its own site, anshift_dh. The cells are meant to sit beside the kit's cells in a block, and are measured against the kit's dfxtp and dlxtp cells.

## Cells

| cell | function | template | size | generator and router | sign-off |
|---|---|---|---|---|---|
| anshift_tspcdff_1 | rising-edge D flip-flop, true single-phase clock | hd | 12 sites, 5.52 by 2.72 um | gdstk placer, negotiated-congestion router | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and the area goal pass at tt and ss. |
| anshift_tspcdff_1_dh | the same flip-flop in double height | dh | 7 sites, 3.22 by 5.44 um | retarget pass, tiers placed anew, the same router | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, the area goal and the three own checks pass. |
| anshift_tspcdff_2 | the same flip-flop with a stronger output | hd | 13 sites, 5.98 by 2.72 um | gdstk placer, negotiated-congestion router | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and the area goal pass at tt and ss. |
| anshift_tspcdff_2_dh | the same in double height | dh | 11 sites, 5.06 by 5.44 um | retarget pass, tiers placed anew, the same router | drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and the three own checks pass. The area goal of 8 sites is missed. |

The times of each layout and of the characterisation on two cores are in doc/ci_times.md. doc/characterisation.md describes the characterisation and gives each cell's figures beside the kit's dfxtp. The Liberty files views/lib/anshift_tt.lib and views/lib/anshift_ss.lib and the Verilog models in views/verilog come from it. doc/schematic.md describes the circuits and their simulation before and after layout. anshift_spdff_1, the static single-phase flip-flop, has a schematic that passes the transient, retention and race checks, but no placement that the placer finds leaves room to route it, so neither it nor its dh version is drawn. The other cells of the plan (anshift_tspcdff_4, anshift_tspcdffr_1, anshift_pulsegen_1, anshift_plat_1, _2, anshift_plat4_1 and their dh versions) are not drawn yet either. signoff/pending lists each of them.

### Ports of the flip-flops

| pin | direction | use |
|---|---|---|
| CLK | input | clock, captured on the rising edge |
| D | input | data |
| Q | output | stored data |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | n-well and substrate, tied by the kit's tap cell |

Every flip-flop has these ports in this order, and a dh cell has VGND on both outer rails.

### Double-height template

A dh cell spans two kit rows. It has VGND on both outer met1 rails and VPWR on the middle one, with li1 under the outer rails only. Its two tiers are hd tiers, the upper one mirrored about the middle rail, so the transistor bands run nMOS, pMOS, pMOS, nMOS from the bottom and one n-well band lies about the middle rail. Place a dh cell only on a row pair whose lowest rail is VGND, in R0 or MX.

| property | value |
|---|---|
| site | anshift_dh, 0.46 by 5.44 um, CLASS CORE, SYMMETRY Y, in tech/lef/anshift_dh.lef |
| rails | VGND at y = 0 and 5.44 um, VPWR at y = 2.72 um, each 0.48 um wide over the full width |
| LEF | SITE anshift_dh, SYMMETRY X Y, VGND with both outer rails |
| taps | the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 in each of the two rows, since the cell has none |

The two VGND rails are one net that the block joins, and signoff's configuration declares VGND as joined by the level above.

## Commands

You need Python 3.11, the kit under `$PDK_ROOT` (sky130A), and these tools on PATH: magic, netgen, klayout, ngspice and `signoff`, the sign-off command.

| command | what it does |
|---|---|
| `make library` | makes the Python environment in `.venv`, writes the technology files and the dh site, lays out every drawn cell and writes its views |
| `make test` | runs the unit tests, simulates each schematic, builds the library, simulates each extracted layout, runs the project's own checks and `signoff run signoff/anshift.toml`, and prints signoff/pending |

`make test` prints the time of each stage. `.ci/run` installs what is missing and runs `make test`.

Only SIGNOFF PASS on the last line of signoff's output is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

## Flow

| step | command | writes |
|---|---|---|
| schematic | source | cells/CELL.cdl |
| schematic check | `anshift schematic-check CELL`, with `--retention` or `--race` | build/schematic/CELL.txt, CELL_retention.txt, CELL_race.txt |
| technology files | `anshift techfile --template hd`, and `--template dh` | build/tech/lclayout/hd.py, build/tech/lclayout/dh.py |
| dh site | `anshift site --template dh` | build/tech/lef/anshift_dh.lef |
| fold | `anshift fold CELL` | build/views/lclayout/hd/CELL.sp |
| synthesis | `anshift synthesize CELL` | build/raw/hd/CELL.gds and the placement file CELL.placement.json |
| finish | `anshift finish CELL` | build/gds/CELL.gds |
| retarget | `anshift retarget CELL` | build/gds/CELL_dh.gds and its placement file CELL_dh.placement.json |
| views | `anshift cdl CELL` (with `--name CELL_dh` for a dh cell), tech/magic/views.tcl | build/views/cdl, build/views/mag, build/views/lef |
| check after layout | `signoff extract`, `anshift schematic-check CELL --extracted` | build/extracted/CELL.spice, build/schematic/CELL_extracted.txt |
| own checks | `anshift retarget-check CELL`, `anshift device-check CELL`, `anshift rail-check CELL_dh` | build/checks/CHECK/CELL.txt |
| characterisation | `anshift characterize CELL --corner CORNER`, one job per cell and corner | build/characterize/CELL/CORNER/figures.json |
| Liberty | `anshift liberty CELLS --corner CORNER` | build/lib/anshift_tt.lib, build/lib/anshift_ss.lib |
| Verilog model | `anshift verilog CELLS --lib build/lib/anshift_tt.lib`, with a specify block from the typical Liberty file | build/views/verilog/CELL.v |
| race deck | `anshift race-bench CELLS`, the pairs of every drawn flip-flop and the Liberty hold of every corner | build/race/race.sp |
| second check | `anshift second-check CELL --corner CORNER`, for anshift_tspcdff_1 at tt and anshift_tspcdff_2 at ss | build/second_check/ |

Each Make target works on every drawn cell, or on one cell as `make views-anshift_tspcdff_1` or `make views-anshift_tspcdff_1_dh`. The Makefile's DH_CELLS lists the hd cells that have a dh version. Every step writes under build/. After a change that moves a view, run `make publish` to copy the views just built over the committed ones in views/ and tech/, and commit them. The sign-off's rebuilt check fails when a committed view differs from the one just built.

The rule table tech/sky130_rules.toml holds every number that the generators draw with, each with its kit rule.

## Generators

The synthesis step lays a cell out with anshift's own generator in gdstk and routes it with a negotiated-congestion router. The finish step adds implants, npc, the n-well, the threshold marker, the rails, areaid.standardc, the prBoundary and the pins. The code has a module per step, and no module imports one of a later step (tests/test_layout_order.py).

| module | step |
|---|---|
| anshift/layout/geometry.py | the grid, shapes, the rule table's spacings and the width, area and contact checks |
| anshift/layout/search.py | the path search of the grid, which the placer and the router share |
| anshift/layout/place.py | fingers, placement and the drawn devices |
| anshift/layout/route.py | the router, the added licons and the routing checker |
| anshift/layout/synthesize.py | place and route one cell, and write its raw GDS |
| anshift/layout/finish.py | the finish step |
| anshift/layout/retarget.py | the retarget pass to double height |
| anshift/checks/ | the own checks: retarget equivalence, device set, rails and model validity |
| anshift/benches/ | the schematic checks, the characteriser, the race deck and the second check |

### Placer

The placer orders the transistors along Euler trails of the nMOS and pMOS graphs so that diffusion is shared, and lines up gates of one net in columns. It ranks placements by the busiest column (the most nets whose terminals span it), then by the crossings over all columns, joined gates and wire length. A placement wider than the narrowest puts its spare columns, two grid steps each, where the most nets cross. Every gate must have room for a poly contact, and a placement counts only where a path reaches each terminal past the drawn devices. Site counts are tried from the narrowest, and each search is bounded by a count.

### Cell style

The generator draws in the style of the kit's cells, so that li1 stays free over the diffusion bands.

| item | how it is drawn |
|---|---|
| signal diffusion node | a terminal over the whole height of its strip. The router draws one licon, with an li1 landing that meets li.5 and li.6, where its route reaches the strip. |
| supply diffusion node | one licon at the end of its strip next to its rail, with li1 out to the rail |
| gate contact | a poly licon with its poly and li1 landings at any clear centre within a quarter step of its grid node along the column and within 40 nm across it |
| more licons | after routing, a second and third licon on each diffusion node, one licon pitch along the column, wherever the enclosures, the cut spacing, licon.11 to gate poly, the npc keep-out of poly contacts and the li1 spacing leave room. The placement file lists the licons of each node. |

No node of anshift_tspcdff_1 has room for a second licon. Most of its strips are 0.42 um tall, which holds one, and on the taller ones the spot is taken, on VGND for example by a route of qb. anshift_tspcdff_1_dh gains one licon on Q and on VGND and two on VPWR. With one licon on every node, its extracted clock to Q was 160 and 268 ps at tt and 262 and 453 ps at ss, for Q rising and falling, and with the added licons 1 to 2 ps longer, from the li1 that covers them, since `signoff extract` writes wiring capacitance and no contact resistance.

Before a layout is written, the generator refuses a piece of poly, li1 or met1 that leaves a neck under its least width, which two shapes of one net that meet only at a corner would leave, and a licon that its li1 encloses by less than li.5 on both pairs of sides.

### Router

The router is PathFinder, after McMurchie and Ebeling. It routes on poly, li1 and met1 over the half-track grid, with licon to poly, licon to diffusion and mcon as vias.

1. Every iteration routes every net again in a fixed order, busiest first, with the path search of the grid: first to a pin point for a port, then to each other terminal, nearest first.
2. A step costs its base cost plus its history, times one plus the present factor times the other nets whose shapes it would bring within the rule table's spacing. The base cost is per layer and direction and per via, three times for CLK, and more for CLK within two grid steps of a net that the schematic marks as dynamic (`*.DYNAMIC` in the CDL), and for that net beside CLK.
3. The present factor is zero in the first iteration, 0.5 in the second and 1.4 times larger in each one after. Every spot where two nets clash gains 2 of history per iteration.
4. The router stops when no two nets clash. After 60 iterations it fails the placement, names the nets that still clash, and the generator tries the next placement.
5. An independent checker draws each wire again from its steps and fails the build on a net not connected, a grid node of two nets, or a spacing broken.

In run P of doc/ci_times.md, on two cores, each cell routed on the placement or split below.

| cell | sites | placement or split that routed | iterations | layout time (s) |
|---|---|---|---|---|
| anshift_tspcdff_1 | 12 | placement 1 | 10 | 11 |
| anshift_tspcdff_2 | 13 | placement 1 | 12 | 13 |
| anshift_tspcdff_1_dh | 7 | split 1 | 6 | 7 |
| anshift_tspcdff_2_dh | 11 | split 2, after split 1 of 10 sites left two n strips 0.17 um apart | 3 | 10 |

The path search, the order of the nets and every tie are deterministic, so a cell built in two processes with different PYTHONHASHSEED gives the same GDS byte for byte (tests/test_router.py). `make layout-CELL` runs under a watchdog of 3000 s, which can only fail the build.

The finish step covers the poly contacts with npc and joins, one pair a round, the two shapes at the first place where npc would break its width or spacing, including a shape that overlaps another in a neck. Each pair takes the fullest of three bridges (the pair's bounding box, or one of two L shapes) that keeps licon.4's 0.09 um from every diffusion contact and leaves the pair within the rules. KLayout then checks the whole npc for width, spacing and that keep-out, and the finish step refuses the layout if any fails.

### Retarget pass

`anshift retarget CELL` draws CELL_dh from the hd cell's placement file, with the same fingers. The dh bands have the hd heights in this template, so no device is folded again, and the pass refuses any change of a device's total W or L.

1. Split. The pass shares the fingers between the lower and the upper tier. A split in hd order keeps each tier's fingers where the hd cell has them, moves blocks of strips left in whole sites, and turns the upper tier by 180 degrees. A split with tiers placed anew gives each tier's fingers to the hd placer, sharing the devices so that the fewest nets cross.
2. Judge. Nets cross between the tiers only on li1 or poly under the middle rail, where the two pMOS bands meet, so a split is kept only where each crossing net has a column of its own that no other net's pMOS contact blocks. Splits are ranked by width, then hd order first, then by the number of crossing nets.
3. Stack and route. Both tiers are drawn into one dh cell, each VPWR contact is landed on the middle rail with its own li1 pad and mcon, and the router connects the nets. A routing that the finish step refuses counts as a failed try. li1 keeps 0.17 um from the cell's sides beside the middle rail, where an hd neighbour runs its li1 rail to its edge.
4. Fall back. When a split does not route, the pass tries the next of the three best, then the best with one more site at the right edge, and then fails and keeps the placement file with each failure.

Every move is a whole site, so each contact, gate and pin stays on the track grid. Both searches of step 1 try every share, so the pass refuses a cell of more than 14 devices for now. For the 13-device anshift_tspcdff_1 of the issue before, every split in hd order crossed four nets (CLK, qb, x, y), and within 8 sites the column test found none that left each of them a column of its own, so the pass placed the tiers anew. It does so for both cells now. anshift_tspcdff_1_dh has the first stages with MN1, MN2, MN3, MN7, MP1, MP2 and MP3 in the lower tier and the rest in the upper one, so only CLK and y cross, and its best split routes in 7 sites. The best split of anshift_tspcdff_2_dh, of 10 sites, leaves a strip of the lower tier, opened where MN5 went to the upper tier, 0.17 um from the next, under the 0.27 um diffusion spacing, and the generator refuses it. Its next split routes in 11 sites. build/gds/CELL_dh.placement.json records each split and each failure.

lclayout 0.0.18 was tried first, with the technology file written from the rule table, and did not give a usable cell.

| cell | generator | lclayout result |
|---|---|---|
| anshift_tspcdff_1 | gdstk | `Failed to route: reached maximum iterations (1000)`, then `failed to create layout`, after 7 min. A two-transistor inverter failed the same way in 20 s. |

lclayout keeps a diffusion contact 200 nm from poly in a square box, so with the kit's 130 nm gate extension a 0.42 um device has no contact row that the router may use. It also spaces the 330 nm li1 pads that li.5 asks for as if they were 170 nm wires. A trial technology file with a 160 nm gate extension, no li1 enclosure of licon and a 60 nm met1 enclosure of mcon did route the flip-flop, but Magic still found li.5, met1.2, li.6, poly.2 and diff/tap.3 errors in what lclayout drew. `make lclayout-trial-CELL` runs lclayout on a cell again with the technology file of the rule table.

## Own checks

`make checks` runs three checks of the project's own on the extracted cells, the second check of the characterisation and the report of the model validity scan. Each writes a report under build/ and fails the build on a fail that signoff/pending does not list. signoff's faults check plants a fault for each check in the table below.

| check | reads | fails when | planted fault |
|---|---|---|---|
| retarget equivalence | both netlists from `signoff extract`, wiring R and C removed | netgen, with the kit's setup, finds any device, net, port or property mismatch, or the total W or L of a device model differs by more than 0.5 nm | narrow_finger (one finger 5 nm narrow, which lvs passes within its 1 %) |
| device set | the extracted netlist, and the GDS's marker layers over each gate | a device is not one of the four allowed, or a marker of tech/device_markers.toml that gives another device lies over a gate | lvid_over_nfet, native_marker_set |
| rails | a dh cell's GDS and LEF | VGND is not on both outer rails, VPWR not on the middle one, or a rail is not 0.48 um wide over the full width with pin shape and label of its net | vpwr_outer_rail |
| model validity | the raw file and deck of every ngspice run | a port or supply terminal of an anshift device leaves its range, an internal one goes more than 100 mV past it, or a device's model has no row | stimulus_1v96 (VPWR at 1.96 V on the schematic's transient bench) |

The model validity scan reads the raw file of every ngspice run that the schematic, extracted and characterisation stages and the second check make. It judges each terminal voltage of each anshift device against tech/device_limits.toml, which holds the ranges of "Device info of Skywater130 PDK", section "Operating Voltages where SPICE models are valid". `anshift validity-report` prints the worst port and internal terminal, device, run and time of each run. In run P, which rebuilt the committed views, 27 of the 73 runs fail it, and signoff/pending lists each of them. Every failure is the VBS of a pFET whose source a clock or data edge lifts above its n-well, by up to 391 mV past the stated -0.1 V inside the cell, and no port terminal leaves its range. The failing runs are the race case of the anshift_spdff_1 schematic, 23 of the 40 characterisation runs and two of the three runs of the second check. Every extracted run of the four drawn cells passes.

`anshift second-check CELL --corner CORNER` compares the figures that signoff checks only loosely with a second simulation or a hand calculation, on anshift_tspcdff_1 at tt and anshift_tspcdff_2 at ss. doc/characterisation.md gives the rows and their result.

signoff extract writes no netlist for a cell that does not match its schematic. A dh cell that drops a finger therefore fails signoff's lvs (the drop_finger fault) and never reaches the retarget equivalence check, which is listed in signoff/pending. LVID alone over an nFET still extracts as nfet_01v8, so lvs passes lvid_over_nfet, which is listed too.
