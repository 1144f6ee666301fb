"""A PNG of the drawn core for doc/: klayout -zz -r flow/layout_png.py -rd gds=... -rd png=...

The kit's layer properties colour the layers; the view is the whole cell, 1600 px wide.
"""
import os
import pya

gds = globals().get("gds", "build/layout/tia_core.gds")
png = globals().get("png", "doc/tia_core_layout.png")
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
bbox = view.active_cellview().cell.dbbox()
width = 1600
height = max(200, int(width * bbox.height() / bbox.width()))
view.save_image(png, width, height)
print(f"wrote {png}: {width} x {height} px, cell {bbox.width():.1f} x {bbox.height():.1f} um")
