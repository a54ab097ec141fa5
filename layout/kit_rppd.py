# ---------------------------------------------------------------------------
# kit_rppd.py   filter resistor from the kit's KLayout PCell
# ---------------------------------------------------------------------------
# klayout -zz -r layout/kit_rppd.py -rd root=. -rd out=build/layout/kit_rppd.gds
# Magic's own rppd generator writes no EXTBlock, so the segment places the kit's PCell,
# read into Magic as a read-only cell that keeps every layer.
import re
import pya

text = open(f"{root}/analog/dl_segment.spice").read()
w, l = re.search(r"^xrf\s.*\srppd\s+w=(\S+)\s+l=(\S+)", text, re.M).groups()

layout = pya.Layout()
layout.technology_name = "sg13g2"
pcell = layout.create_cell("rppd", "SG13_dev", {"w": w, "l": l})
cell = layout.create_cell("kit_rppd")
cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
cell.flatten(True)
layout.write(out)
