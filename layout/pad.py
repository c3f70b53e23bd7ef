# ------------------------------------------------------------------------
# pad.py  bond pad with its substrate tie, from SG13_dev PCells
# ------------------------------------------------------------------------
#
# klayout -zz -r layout/pad.py [-rd out=build/layout]

import os
import pya

# The kit's bondpad PCell, 60 um octagon, TopMetal2 only. A GND pad's
# capacitance to the substrate is coupling between the grounds: the default
# 80 um pad with rings down to Metal3 extracts 95 fF, 80 um of TopMetal2
# alone 25 fF and 60 um 16 fF.
PAD = {"diameter": "60u", "shape": "octagon", "stack": "nil"}
TAP = {"w": "1u", "l": "1u"}
TAP_X = 40

# text layers of TopMetal2 and Metal1
PAD_TEXT = (134, 25)
SUB_TEXT = (8, 25)

out = globals().get("out", "build/layout")
os.makedirs(out, exist_ok=True)

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pad")

pad = layout.create_cell("bondpad", "SG13_dev", PAD)
tap = layout.create_cell("ptap1", "SG13_dev", TAP)
if pad is None or tap is None:
    raise RuntimeError("SG13_dev has no bondpad or ptap1 PCell")
top.insert(pya.CellInstArray(pad.cell_index(), pya.Trans()))
top.insert(pya.CellInstArray(tap.cell_index(), pya.Trans(round(TAP_X / layout.dbu), 0)))
top.flatten(True)

top.shapes(layout.layer(*PAD_TEXT)).insert(pya.DText("pad", 0, 0))
top.shapes(layout.layer(*SUB_TEXT)).insert(pya.DText("sub", TAP_X + 0.5, 0.5))

layout.write(os.path.join(out, "pad.gds"))
print(f"pad.py: wrote {os.path.join(out, 'pad.gds')}")
