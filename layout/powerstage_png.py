"""Writes the layout plots of the power stage from its GDS (doc/powerstage_layout*.png)."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
props = "/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(path, window, size, rulers):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(props)
    view.max_hier()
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
print(label)
