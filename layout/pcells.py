# ==================================================================================================
# pcells.py: the kit's device PCells as static GDS cells
# ==================================================================================================
import json

import pya

# device table, {cell name: [pcell, {param: value}]}
devices = json.loads(devices)  # noqa: F821 (set by klayout -rd)
layout = pya.Layout()
layout.technology_name = "sg13g2"

# one static cell per device
for name, (pcell, parameters) in devices.items():
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"pcells.py: SG13_dev has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    layout.delete_cell(variant.cell_index())

# write without PCell context
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)  # noqa: F821 (set by klayout -rd)
