# ------------------------------------------------------------------------------
# devices.py: the kit's device cells for the Miller divider's layout
# ------------------------------------------------------------------------------

# Run by KLayout, which holds the kit's PCell library SG13_dev:
#   klayout -zz -r layout/devices.py -rd variants=FILE.json -rd out=FILE.gds
# Each variant {"name", "pcell", "params"} becomes one flat cell of that name.
# Pin boxes and text are left out: the drawn block labels its own ports.

import json

import pya

KEEP_DATATYPES = {0}          # drawing layers only

variants = json.loads(open(variants).read())            # noqa: F821 (set by -rd)
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("devices.py: the kit's PCell library SG13_dev is not loaded (KLAYOUT_PATH)")

for variant in variants:
    pcell = layout.create_cell(variant["pcell"], "SG13_dev", variant["params"])
    if pcell is None:
        raise SystemExit(f"devices.py: no PCell {variant['pcell']}")
    cell = layout.create_cell(variant["name"])
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    cell.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in KEEP_DATATYPES or info.layer == 63:
            cell.shapes(index).clear()
    cell.shapes(0)                                         # touch, so an empty cell still writes

names = [variant["name"] for variant in variants]
options = pya.SaveLayoutOptions()
options.clear_cells()
for name in names:
    options.add_cell(layout.cell(name).cell_index())
layout.write(out, options)                               # noqa: F821 (set by -rd)
