# Core layout picture
import os
import pya

gds = os.environ.get("GDS", "build/gds/core.gds")
png = os.environ.get("PNG", "doc/plots/core_layout.png")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 1200, 640)
print(f"wrote {png}")
