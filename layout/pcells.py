# Kit device cells for the layout scripts

import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers the SG13_dev library

# Read the wanted variants, one [name, pcell, parameters] each
variants = json.load(open(sys.argv[1]))
layout = pya.Layout()
layout.dbu = 0.001

# Instantiate every variant and give it the project's name
for name, pcell, params in variants:
    device = layout.create_cell(pcell, "SG13_dev", params)
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    holder.flatten(True)
    print(f"pcell {name}: {pcell} {params}")

layout.write(sys.argv[2])
