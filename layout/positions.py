# Device positions and via arrays of the drawn core, as a table for mixer_measure.placement
# klayout -zz -r layout/positions.py -rd gds=build/layout/gilbert_core.gds -rd out=positions.txt
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

names = globals()
gds, out = names["gds"], names["out"]

# Routing layers (GDS layer, drawing and pin datatypes) and the via layers between them
metals = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126)]
vias = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125)]

# Half the largest gap (nm) between cuts of one array: Via1 to Via4 cuts sit 0.22 or 0.29 um apart
# and cuts of two nets at least 0.42 um; TopVia1 cuts sit 0.42 um apart
JOIN = {"Via1": 180, "Via2": 180, "Via3": 180, "Via4": 180, "TopVia1": 300}
TEXT = 25

# A kit cell's device, told by its marker layer: emitter window, poly resistor, MIM, gate poly
KINDS = [("npn", (33, 0)), ("resistor", (128, 0)), ("capacitor", (36, 0)), ("mos", (5, 0))]

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
if top is None:
    raise SystemExit(f"positions.py: no top cell in {gds}")


def index(number, datatype):
    found = layout.find_layer(number, datatype)
    return found if found is not None else layout.layer(number, datatype)


# Connectivity of the metal stack alone, with the top cell's labels as net names. Poly,
# diffusion and contacts stay out, so every terminal of a kit cell is a net of its own.
extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
regions = {}
for name, number in metals:
    drawn = extractor.make_layer(index(number, 0), name)
    pins = extractor.make_layer(index(number, 2), name + ".pin")
    labels = extractor.make_text_layer(index(number, TEXT), name + ".text")
    extractor.connect(drawn)
    extractor.connect(pins)
    extractor.connect(drawn, pins)
    extractor.connect(drawn, labels)
    extractor.connect(pins, labels)
    regions[name] = drawn
for (name, number), below, above in zip(vias, metals, metals[1:]):
    cut = extractor.make_layer(index(number, 0), name)
    extractor.connect(cut)
    extractor.connect(regions[below[0]], cut)
    extractor.connect(cut, regions[above[0]])
    regions[name] = cut
extractor.extract_netlist()
circuit = extractor.netlist().circuit_by_name(top.name)
if circuit is None:
    raise SystemExit(f"positions.py: no circuit for {top.name}")


def kind_of(cell):
    for kind, (number, datatype) in KINDS:
        found = layout.find_layer(number, datatype)
        if found is not None and not pya.Region(cell.begin_shapes_rec(found)).is_empty():
            return kind
    raise SystemExit(f"positions.py: cell {cell.name} holds no device marker")


def net_name(net):
    return net.name if net.name else net.expanded_name()


lines = []
box = top.dbbox()
lines.append(f"cell {top.name} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")

# Kit devices are the top cell's instances; each sits at its cell's box centre
for number, subcircuit in enumerate(circuit.each_subcircuit()):
    reference = subcircuit.circuit_ref()
    cell = layout.cell(reference.name)
    if cell is None:
        raise SystemExit(f"positions.py: no cell {reference.name} in {gds}")
    centre = subcircuit.trans * cell.dbbox().center()
    nets = sorted({net_name(subcircuit.net_for_pin(pin.id()))
                   for pin in reference.each_pin() if subcircuit.net_for_pin(pin.id()) is not None})
    if not nets:
        continue
    lines.append(f"device {number} {cell.name} {kind_of(cell)} {centre.x:.4f} {centre.y:.4f} {','.join(nets)}")

# Via arrays drawn in the top cell; every cut of an array must sit on one net
for name, number in vias:
    cuts = pya.Region(top.shapes(index(number, 0)))
    if cuts.is_empty():
        continue
    for group in cuts.sized(JOIN[name]).merged().each():
        members = cuts.interacting(pya.Region(group))
        nets = set()
        for cut in members.each():
            centre = cut.bbox().center()
            net = extractor.probe_net(regions[name], pya.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
            if net is None:
                raise SystemExit(f"positions.py: no net under the {name} cut at {centre}")
            nets.add(net_name(net))
        if len(nets) != 1:
            raise SystemExit(f"positions.py: one {name} array on several nets {sorted(nets)}")
        centre = members.bbox().center()
        lines.append(f"via {name} {centre.x * layout.dbu:.3f} {centre.y * layout.dbu:.3f} "
                     f"{members.count()} {nets.pop()}")

with open(out, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"positions.py: {sum(line.startswith('device') for line in lines)} devices, "
      f"{sum(line.startswith('via') for line in lines)} via arrays to {out}")
sys.stdout.flush()
