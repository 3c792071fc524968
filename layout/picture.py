# Makes doc/gilbert_core_layout.png from build/layout/gilbert_core.gds
# klayout -zz -r layout/picture.py [-rd gds=FILE -rd png=FILE -rd width=PIXELS]
import os
import pya

names = globals()
gds = names.get("gds", "build/layout/gilbert_core.gds")
png = names.get("png", "doc/gilbert_core_layout.png")
width = int(names.get("width", 900))

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(tech)
view.max_hier()
view.zoom_fit()

box = view.box()
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"{png}: {width} x {height} pixels")
