# Writes each kit PCell of a table as a flat GDS cell, one after the other, for Magic to read as it is
# klayout -zz -r layout/pcell.py -rd table=layout/pcells.txt -rd out=build/layout/cells
import os
import pya

names = globals()
table, out = names["table"], names["out"]

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("pcell.py: the SG13_dev library is not loaded (set KLAYOUT_PATH)")
os.makedirs(out, exist_ok=True)

for line in open(table):
    if not line.strip() or line.startswith("#"):
        continue
    cell_name, device, text = line.split()
    params = dict(pair.split("=", 1) for pair in text.split(","))

    # an unknown parameter would silently leave the PCell's default in place
    declared = {one.name for one in library.layout().pcell_declaration(device).get_parameters()}
    if unknown := sorted(set(params) - declared):
        raise SystemExit(f"pcell.py: {device} has no parameter {unknown}")

    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    variant = layout.add_pcell_variant(library, library.layout().pcell_id(device), params)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    layout.cleanup()
    layout.write(os.path.join(out, f"{cell_name}.gds"))
    box = top.dbbox()
    print(f"{cell_name}: {device} {text}, {box.width():.3f} x {box.height():.3f} um")
