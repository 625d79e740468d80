"""Writes the layout plots of the power stage from its GDS (doc/powerstage_layout*.png)."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
props = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(path, window, size, rulers, hidden=()):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(props)
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current().dup()
        if node.source_layer in hidden:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    for p1, p2, fmt in rulers:
        ruler = lay.Annotation()
        ruler.p1, ruler.p2, ruler.fmt = p1, p2, fmt
        ruler.style = lay.Annotation.StyleArrowBoth
        view.insert_annotation(ruler)
    view.zoom_box(window)
    view.save_image(path, size[0], size[1])


layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
area = box.width() * box.height()

# whole block with its size
label = f"{box.width():.1f} x {box.height():.1f} um = {area / 1e6:.3f} mm2"
plot(f"{out}.png", box.enlarged(db.DVector(30, 50)), (900, 600), [
    (db.DPoint(box.left, box.bottom - 25), db.DPoint(box.right, box.bottom - 25), label),
])

# switches, drivers and tracks of one divider
plot(f"{out}_switches.png", db.DBox(210, -105, 420, 5), (900, 470), [])

# corner of one output capacitor with its straps, Metal4 and up hidden
# (Via3, Metal4, Via4, Metal5, MIM, TopVia1, TopMetal1, Vmim)
upper = (49, 50, 66, 67, 36, 125, 126, 129)
plot(f"{out}_output.png", db.DBox(400, -32, 476, 56), (780, 900), [], upper)
print(label)
