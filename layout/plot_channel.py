# renders the whole block with its leaves named; run as klayout -zz -r layout/plot_channel.py -rd gds=... -rd png=...
import os

import pya

gds = globals().get("gds", "build/layout/lesvia_channel.gds")
png = globals().get("png", "doc/lesvia_channel_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
names = {"lesvia_core": "core", "lesvia_testctl": "decoder", "lesvia_testsw": "test switches",
         "lesvia_sf": "follower", "lesvia_cload": "load"}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# leaf names as rulers' labels over each instance
top = view.active_cellview().cell
for instance in top.each_inst():
    name = instance.cell.name
    if name in names:
        box = instance.dbbox()
        ruler = pya.Annotation()
        ruler.p1 = pya.DPoint(box.left + 2, box.top - 4)
        ruler.p2 = pya.DPoint(box.left + 2, box.top - 4)
        ruler.fmt = names[name]
        ruler.style = pya.Annotation.StyleLine
        ruler.outline = pya.Annotation.OutlineDiag
        view.insert_annotation(ruler)
view.zoom_fit()
box = top.dbbox()
view.save_image(png, 900, int(900 * box.height() / box.width()) + 20)
