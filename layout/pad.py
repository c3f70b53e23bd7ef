# ------------------------------------------------------------------------
# pad.py  bond pad with its substrate tie, from SG13_dev PCells
# ------------------------------------------------------------------------
#
# klayout -zz -r layout/pad.py [-rd out=build/layout]

import os
import pya

# The kit's bondpad PCell, 80 um octagon, TopMetal2 only. The stack of rings
# down to Metal3 triples the pad's capacitance to the substrate (about 95 fF
# against 25 fF), and a GND pad's capacitance is coupling between the grounds.
PAD = {"diameter": "80u", "shape": "octagon", "stack": "nil"}
TAP = {"w": "1u", "l": "1u"}
TAP_X = 50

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
