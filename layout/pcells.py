#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pcells.py : kit device cells written as one GDS each
# ----------------------------------------------------------------------------
"""$PYTHON_EXE layout/pcells.py FOLDER < devices.json

devices.json maps a cell name to [pcell, parameters], for example
{"re": ["nmos", {"w": "2.345u", "l": "2u", "ng": 1}]}. Each cell is written
flat to FOLDER/NAME.gds with NAME as its top cell."""

import json
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON,
                os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers the library SG13_dev


def write_cell(folder, name, pcell, parameters):
    layout = db.Layout()
    layout.dbu = 0.001
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        sys.exit(f"pcells.py: SG13_dev has no PCell {pcell}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        sys.exit(f"pcells.py: {name} came out empty")
    layout.write(os.path.join(folder, name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, (pcell, parameters) in json.load(sys.stdin).items():
        write_cell(folder, name, pcell, parameters)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
