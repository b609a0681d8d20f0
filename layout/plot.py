# Layout picture
import os
import pya

gds = os.environ["GDS"]
png = os.environ["PNG"]
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
if box.width() >= box.height():
    view.save_image(png, 1200, max(200, round(1200 * box.height() / box.width())))
else:
    view.save_image(png, round(600 * box.width() / box.height()), 600)
print(f"wrote {png}")
