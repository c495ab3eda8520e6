# Run inside KLayout: klayout -zz -r layout/kit_cells.py -rd specs=FILE -rd out=FILE
import json

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("SG13_dev library not found; set KLAYOUT_PATH to the kit's libs.tech/klayout")

with open(specs) as handle:  # noqa: F821, set by -rd
    requested = json.load(handle)

# IHP PCells evaluate one at a time, so each variant is built and flattened in turn
for key, pcell, parameters in requested:
    variant = layout.create_cell(pcell, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"PCell {pcell} refused {parameters}")
    holder = layout.create_cell(key)
    holder.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    holder.flatten(True)

keep = {layout.cell(key).cell_index() for key, _, _ in requested}
for cell in list(layout.each_cell()):
    if cell.cell_index() not in keep and cell.parent_cells() == 0:
        cell.delete()
layout.write(out)  # noqa: F821, set by -rd
