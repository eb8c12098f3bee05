# anshift

anshift is a library of sequential standard cells for SKY130 and the Python tool that makes them. Each cell is laid out from its transistor netlist on the sky130_fd_sc_hd grid (2.72 um high, site unithd), and later retargeted to a double-height 5.44 um version with its own site. The cells are meant to sit beside the kit's cells in a block, and are measured against the kit's dfxtp and dlxtp cells.

## Cells

| cell | function | template | generator | state |
|---|---|---|---|---|
| anshift_tspcdff_1 | rising-edge D flip-flop, true single-phase clock | hd | see below | drawn, signed off for drc, abutment, lvs, pex, lef and original |

The other cells of the plan (anshift_tspcdff_2, _4, anshift_tspcdffr_1, anshift_spdff_1, anshift_pulsegen_1, anshift_plat_1, _2, anshift_plat4_1 and every dh version) are not drawn yet. signoff/pending lists each of them.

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
| `make test` | runs the unit tests, simulates each schematic, builds the library, runs `signoff run signoff/anshift.toml` and prints signoff/pending |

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

Every step writes under build/. After a change that moves a view, run `make publish` to copy the views just built over the committed ones in views/ and tech/, and commit them. The sign-off's rebuilt check fails when a committed view differs from the one just built.

The rule table tech/sky130_rules.toml holds every number that the generators draw with, each with its kit rule.

## Generators

