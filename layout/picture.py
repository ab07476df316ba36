# Makes doc/fulnar_core_layout.png from the built GDS (make picture), with the kit's layer colours.
import os
import pya

gds = globals().get("gds") or "build/layout/fulnar_core.gds"
png = globals().get("png") or "doc/fulnar_core_layout.png"
width = int(globals().get("width") or 1000)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, width, int(width * box.height() / box.width()))
