import pya
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pad70")
lib = pya.Library.library_by_name("SG13_dev")
print("lib", lib)
decl = lib.layout().pcell_declaration("bondpad")
print([p.name for p in decl.get_parameters()])
params = {"diameter": "70u", "stack": "t", "shape": "octagon"}
cell = layout.create_cell("bondpad", "SG13_dev", params)
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
layout.write("pad70.gds")
for i in layout.layer_indexes():
    r = pya.Region(top.begin_shapes_rec(i))
    if not r.is_empty():
        print(layout.get_info(i), r.bbox().width()*layout.dbu, r.area()*layout.dbu**2)
