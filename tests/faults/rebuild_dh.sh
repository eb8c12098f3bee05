#!/usr/bin/env bash
# Rebuild one dh cell after a planted fault
# Run from the project's root as tests/faults/rebuild_dh.sh CELL, with CELL the hd cell. It redraws CELL_dh
# from the hd placement already built, writes its views and extracts it, without laying the hd cell out again.
set -euo pipefail
cell=$1
python=.venv/bin/python

# Redraw the dh cell
echo "rebuild_dh: retargeting $cell"
$python -m anshift retarget "$cell"

# Write its views
echo "rebuild_dh: writing the views of ${cell}_dh"
$python -m anshift cdl "$cell" --name "${cell}_dh"
CELL=${cell}_dh SITE=anshift_dh SYMMETRY="X Y" magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" tech/magic/views.tcl < /dev/null \
    > "build/views-${cell}_dh.log" 2>&1 || { tail -20 "build/views-${cell}_dh.log"; exit 1; }

# Extract it
# signoff extract writes no netlist for a layout that no longer matches its schematic. Go on then, so that
# a check of the layout alone still runs and a check that needs the netlist fails on its absence.
echo "rebuild_dh: extracting ${cell}_dh"
if ! signoff extract signoff/anshift.toml "${cell}_dh"; then
    echo "rebuild_dh: extraction refused ${cell}_dh, so build/extracted holds no netlist of it"
fi
