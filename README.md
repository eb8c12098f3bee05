# anshift

anshift is a library of sequential standard cells for SKY130 and the Python tool that makes them. Each cell is laid out from its transistor netlist on the sky130_fd_sc_hd grid (2.72 um high, site unithd), and later retargeted to a double-height 5.44 um version with its own site. The cells are meant to sit beside the kit's cells in a block, and are measured against the kit's dfxtp and dlxtp cells.

## Cells

| cell | function | template | size | generator | sign-off |
|---|---|---|---|---|---|
| anshift_tspcdff_1 | rising-edge D flip-flop, true single-phase clock | hd | 12 sites, 5.52 by 2.72 um | gdstk | drc, abutment, lvs, pex, lef, original and the area goal pass. logic waits for Liberty. |

doc/schematic.md describes the flip-flop's circuit and its simulation before layout. The other cells of the plan (anshift_tspcdff_2, _4, anshift_tspcdffr_1, anshift_spdff_1, anshift_pulsegen_1, anshift_plat_1, _2, anshift_plat4_1 and every dh version) are not drawn yet. signoff/pending lists each of them.

### Ports of anshift_tspcdff_1

| pin | direction | use |
|---|---|---|
| CLK | input | clock, captured on the rising edge |
| D | input | data |
| Q | output | stored data |
| VPWR, VGND | supply | met1 rails |
| VPB, VNB | body | n-well and substrate, tied by the kit's tap cell |

## Commands

You need Python 3.11, the kit under `$PDK_ROOT` (sky130A), and these tools on PATH: magic, netgen, klayout, ngspice and `signoff`, the sign-off command.

| command | what it does |
|---|---|
| `make library` | makes the Python environment in `.venv`, writes the technology file, lays out every drawn cell and writes its views |
| `make test` | runs the unit tests, simulates each schematic, builds the library, simulates each extracted layout, runs `signoff run signoff/anshift.toml` and prints signoff/pending |

`make test` prints the time of each stage. `.ci/run` installs what is missing and runs `make test`.

Only SIGNOFF PASS on the last line of signoff's output is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason, and no release is cut while that list holds a row.

## Flow

| step | command | writes |
|---|---|---|
| schematic | source | cells/CELL.cdl |
| schematic check | `anshift schematic-check CELL` | build/schematic/CELL.txt |
| technology file | `anshift techfile --template hd` | build/tech/lclayout/hd.py |
| fold | `anshift fold CELL` | build/views/lclayout/hd/CELL.sp |
| synthesis | `anshift synthesize CELL` | build/raw/hd/CELL.gds |
| finish | `anshift finish CELL` | build/gds/CELL.gds |
| views | `anshift cdl CELL`, tech/magic/views.tcl | build/views/cdl, build/views/mag, build/views/lef |
| check after layout | `signoff extract`, `anshift schematic-check CELL --extracted` | build/extracted/CELL.spice, build/schematic/CELL_extracted.txt |
| Verilog model | source | views/verilog/CELL.v, functional only until the characteriser writes its timing |

Each Make target works on every drawn cell, or on one cell as `make views-anshift_tspcdff_1`. Every step writes under build/. After a change that moves a view, run `make publish` to copy the views just built over the committed ones in views/ and tech/, and commit them. The sign-off's rebuilt check fails when a committed view differs from the one just built.

The rule table tech/sky130_rules.toml holds every number that the generators draw with, each with its kit rule.

## Generators

The synthesis step lays a cell out with anshift's own generator in gdstk (anshift/generator.py). It orders the transistors along Euler trails of the nMOS and pMOS graphs so that diffusion is shared, lines up gates of one net in columns, and routes nets on poly, li1 and met1 with a maze router that rips up and reroutes. The finish step (anshift/finish.py) adds implants, npc, the n-well, the threshold marker, the rails, areaid.standardc, the prBoundary and the pins.

lclayout 0.0.18 was tried first, with the technology file written from the rule table, and did not give a usable cell.

| cell | generator | lclayout result |
|---|---|---|
| anshift_tspcdff_1 | gdstk | `Failed to route: reached maximum iterations (1000)`, then `failed to create layout`, after 7 min. A two-transistor inverter failed the same way in 20 s. |

lclayout keeps a diffusion contact 200 nm from poly in a square box, so with the kit's 130 nm gate extension a 0.42 um device has no contact row that the router may use. It also spaces the 330 nm li1 pads that li.5 asks for as if they were 170 nm wires. A trial technology file with a 160 nm gate extension, no li1 enclosure of licon and a 60 nm met1 enclosure of mcon did route the flip-flop, but Magic still found li.5, met1.2, li.6, poly.2 and diff/tap.3 errors in what lclayout drew. `make lclayout-trial-CELL` runs lclayout on a cell again with the technology file of the rule table.
