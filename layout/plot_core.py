# renders the drawn core to a png; run as klayout -zz -r layout/plot_core.py -rd gds=... -rd png=...
import os

import pya

gds = globals().get("gds", "build/layout/lesvia_core.gds")
png = globals().get("png", "doc/lesvia_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 900, int(900 * box.height() / box.width()) + 20)
