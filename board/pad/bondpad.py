# The kit's bondpad PCell at 70 um, metals stacked from Metal3 to TopMetal2, written to the GDS named
# by the variable out. Run: klayout -zz -rd out=FILE -r bondpad.py, with KLAYOUT_PATH on the kit.
import pya

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pad70")
pad = layout.create_cell("bondpad", "SG13_dev", {"diameter": "70u", "stack": "t", "shape": "octagon"})
if pad is None:
    raise SystemExit("the kit's SG13_dev library has no bondpad PCell here")
top.insert(pya.CellInstArray(pad.cell_index(), pya.Trans()))
layout.write(out)
