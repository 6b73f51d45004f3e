# Picture of the drawn Q array for the docs (doc/qarray_layout.png)
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py
import os

import pya

source = os.path.join("build", "gds", "gustel_qarray.gds")
target = os.path.join("doc", "qarray_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, False)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# wells, diffusion, poly and the three routing metals tell the floorplan; the rest is clutter
shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    info = view.cellview(node.cellview()).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    layer.next()

view.save_image_with_options(target, 1100, 950, 0, 1, 0, pya.DBox(), False)
print(f"wrote {target}")
