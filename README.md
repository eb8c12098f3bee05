# anshift

anshift is a library of sequential standard cells for SKY130 and the Python tool that makes them. Each cell is laid out from its transistor netlist on the sky130_fd_sc_hd grid (2.72 um high, site unithd), and then retargeted to a double-height 5.44 um version with its own site, anshift_dh. The cells are meant to sit beside the kit's cells in a block, and are measured against the kit's dfxtp and dlxtp cells.

## Cells

| cell | function | template | size | generator | sign-off |
|---|---|---|---|---|---|
| anshift_tspcdff_1 | rising-edge D flip-flop, true single-phase clock | hd | 12 sites, 5.52 by 2.72 um | gdstk | drc, abutment, lvs, pex, lef, original and the area goal pass. logic waits for Liberty. |
| anshift_tspcdff_1_dh | the same flip-flop in double height | dh | 8 sites, 3.68 by 5.44 um | retarget pass, tiers placed anew | drc, abutment, lvs, pex, lef, original, the area goal and the three own checks pass. logic waits for Liberty. |

doc/schematic.md describes the flip-flop's circuit and its simulation before and after layout. The other cells of the plan (anshift_tspcdff_2, _4, anshift_tspcdffr_1, anshift_spdff_1, anshift_pulsegen_1, anshift_plat_1, _2, anshift_plat4_1 and their dh versions) are not drawn yet. signoff/pending lists each of them.

### Ports of anshift_tspcdff_1

| pin | direction | use |
|---|---|---|
| CLK | input | clock, captured on the rising edge |
| D | input | data |
| Q | output | stored data |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | n-well and substrate, tied by the kit's tap cell |

anshift_tspcdff_1_dh has the same ports in the same order, with VGND on both outer rails.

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
| schematic check | `anshift schematic-check CELL` | build/schematic/CELL.txt |
| technology files | `anshift techfile --template hd`, and `--template dh` | build/tech/lclayout/hd.py, build/tech/lclayout/dh.py |
| dh site | `anshift site --template dh` | build/tech/lef/anshift_dh.lef |
| fold | `anshift fold CELL` | build/views/lclayout/hd/CELL.sp |
| synthesis | `anshift synthesize CELL` | build/raw/hd/CELL.gds and the placement file CELL.placement.json |
| finish | `anshift finish CELL` | build/gds/CELL.gds |
| retarget | `anshift retarget CELL` | build/gds/CELL_dh.gds and its placement file CELL_dh.placement.json |
| views | `anshift cdl CELL` (with `--name CELL_dh` for a dh cell), tech/magic/views.tcl | build/views/cdl, build/views/mag, build/views/lef |
| check after layout | `signoff extract`, `anshift schematic-check CELL --extracted` | build/extracted/CELL.spice, build/schematic/CELL_extracted.txt |
| own checks | `anshift retarget-check CELL`, `anshift device-check CELL`, `anshift rail-check CELL_dh` | build/checks/CHECK/CELL.txt |
| Verilog model | source | views/verilog/CELL.v, functional only until the characteriser writes its timing |

Each Make target works on every drawn cell, or on one cell as `make views-anshift_tspcdff_1` or `make views-anshift_tspcdff_1_dh`. The Makefile's DH_CELLS lists the hd cells that have a dh version. Every step writes under build/. After a change that moves a view, run `make publish` to copy the views just built over the committed ones in views/ and tech/, and commit them. The sign-off's rebuilt check fails when a committed view differs from the one just built.

The rule table tech/sky130_rules.toml holds every number that the generators draw with, each with its kit rule.

## Generators

The synthesis step lays a cell out with anshift's own generator in gdstk (anshift/generator.py). It orders the transistors along Euler trails of the nMOS and pMOS graphs so that diffusion is shared, lines up gates of one net in columns, and routes nets on poly, li1 and met1 with a maze router that rips up and reroutes. The finish step (anshift/finish.py) adds implants, npc, the n-well, the threshold marker, the rails, areaid.standardc, the prBoundary and the pins.

The finish step joins the npc boxes of poly contacts pair by pair, taking the fullest of three bridges (the pair's bounding box, or one of two L shapes) that keeps licon.4's 0.09 um from every diffusion contact. It then checks npc for width, spacing and that keep-out with KLayout, and refuses the layout if any fails.

### Retarget pass

`anshift retarget CELL` draws CELL_dh from the hd cell's placement file, with the same fingers. The dh bands have the hd heights in this template, so no device is folded again, and the pass refuses any change of a device's total W or L.

1. Split. The pass shares the fingers between the lower and the upper tier. A split in hd order keeps each tier's fingers where the hd cell has them, moves blocks of strips left in whole sites, and turns the upper tier by 180 degrees. A split with tiers placed anew gives each tier's fingers to the hd placer, sharing the devices so that the fewest nets cross.
2. Judge. Nets cross between the tiers only on li1 or poly under the middle rail, where the two pMOS bands meet, so a split is kept only where each crossing net has a column of its own that no other net's pMOS contact blocks. Splits are ranked by width, then hd order first, then by the number of crossing nets.
3. Stack and route. Both tiers are drawn into one dh cell, each VPWR contact is landed on the middle rail with its own li1 pad and mcon, and the maze router connects the nets. li1 keeps 0.17 um from the cell's sides beside the middle rail, where an hd neighbour runs its li1 rail to its edge.
4. Fall back. When a split does not route, the pass tries the next of the three best, then the best with one more site at the right edge, and then fails and keeps the placement file with each failure.

Every move is a whole site, so each contact, gate and pin stays on the track grid. Both searches of step 1 try every share, so the pass refuses a cell of more than 14 devices for now. For anshift_tspcdff_1, every split in hd order crosses four nets (CLK, qb, x, y), and within 8 sites the pass's column test finds none that leaves each of them a column of its own, since the pMOS strips of both tiers cover most of the width. In a trial of the pass with splits in hd order only and without that test, the best split did not route at 7 sites nor at 8, and the next one did not route at 9. The pass therefore placed the tiers anew: the lower tier holds the first two stages with MP3, and the upper tier the third stage, the keeper MP5 and the output inverter, so only CLK and y cross. It routed at the first try, in 8 sites, in runs C and D of doc/ci_times.md, and build/gds/anshift_tspcdff_1_dh.placement.json records the split.

lclayout 0.0.18 was tried first, with the technology file written from the rule table, and did not give a usable cell.

| cell | generator | lclayout result |
|---|---|---|
| anshift_tspcdff_1 | gdstk | `Failed to route: reached maximum iterations (1000)`, then `failed to create layout`, after 7 min. A two-transistor inverter failed the same way in 20 s. |

lclayout keeps a diffusion contact 200 nm from poly in a square box, so with the kit's 130 nm gate extension a 0.42 um device has no contact row that the router may use. It also spaces the 330 nm li1 pads that li.5 asks for as if they were 170 nm wires. A trial technology file with a 160 nm gate extension, no li1 enclosure of licon and a 60 nm met1 enclosure of mcon did route the flip-flop, but Magic still found li.5, met1.2, li.6, poly.2 and diff/tap.3 errors in what lclayout drew. `make lclayout-trial-CELL` runs lclayout on a cell again with the technology file of the rule table.

## Own checks

`make checks` runs three checks of the project's own on the extracted cells. Each writes a report under build/checks/ and fails the build on a fail. signoff's faults check plants a fault for each, listed below.

| check | reads | fails when | planted fault |
|---|---|---|---|
| retarget equivalence | both netlists from `signoff extract`, wiring R and C removed | netgen, with the kit's setup, finds any device, net, port or property mismatch, or the total W or L of a device model differs by more than 0.5 nm | narrow_finger (one finger 5 nm narrow, which lvs passes within its 1 %) |
| device set | the extracted netlist, and the GDS's marker layers over each gate | a device is not one of the four allowed, or a marker of tech/device_markers.toml that gives another device lies over a gate | lvid_over_nfet, native_marker_set |
| rails | a dh cell's GDS and LEF | VGND is not on both outer rails, VPWR not on the middle one, or a rail is not 0.48 um wide over the full width with pin shape and label of its net | vpwr_outer_rail |

signoff extract writes no netlist for a cell that does not match its schematic. A dh cell that drops a finger therefore fails signoff's lvs (the drop_finger fault) and never reaches the retarget equivalence check, which is listed in signoff/pending. LVID alone over an nFET still extracts as nfet_01v8, so lvs passes lvid_over_nfet, which is listed too.
